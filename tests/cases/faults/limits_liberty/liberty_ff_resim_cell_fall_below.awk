# deliberate test bug: one cell_fall entry of psg_bdiv2_d2's first arc (CK->Q) at the check point moved below its committed value, to the least 4-decimal value past check_tolerance; every other entry as committed
# design: view lib/liberty/psg_fast_1p32V_m40C.lib (a copy of the committed ff library)
# caught by: the Liberty re-simulation comparison (psg.views.libcheck.resim_compare, params/liberty.yaml check_tolerance 0.10), ff, against the committed numbers as the re-simulated ones
# test: tests/test_limits_liberty.py::test_resim_reports_only_the_entry_past_tolerance[liberty_ff_resim_cell_fall_below]
# applied to lib/liberty/psg_fast_1p32V_m40C.lib; SI, LI: the re-simulated entry, params/liberty.yaml check_point [1, 1]
# (row: input slew, column: load); 0.10 below is params/liberty.yaml check_tolerance, relative to the table
# entry as libcheck.arc_rows computes it: the test asserts both still hold
BEGIN { CELL = "psg_bdiv2_d2"; ARC = 1; QTY = "cell_fall"; SI = 1; LI = 1; MODE = "resim_below" }
function moved(v,   s, u, a, lim, n) {
  s = int(v * 1e4 + 0.5)
  if (MODE == "resim_above") return sprintf("%.4f", (int(10 * s / 9) + 1) / 1e4)     # least l: (l - s) / l > 0.10
  if (MODE == "resim_below") return sprintf("%.4f", int((10 * s - 1) / 11) / 1e4)    # greatest l: (s - l) / l > 0.10
  u = (v < 0) ? -int(-v * 10 ^ DEC + 0.5) : int(v * 10 ^ DEC + 0.5)                 # in steps of the last digit
  a = (u < 0) ? -u : u
  lim = a / 200                                                                      # rel 0.005
  if (lim < ABSU) lim = ABSU
  n = int(lim) + 1                                                                   # least whole step past
  return sprintf("%." DEC "f", ((MODE == "regen_up") ? u + n : u - n) / 10 ^ DEC)
}
/^ *cell \(/ { incell = ($0 ~ ("^ *cell \\(" CELL "\\) \\{")); narc = 0 }
incell && /^ *timing \(\) \{/ { narc++ }
incell && narc == ARC && !done && $0 ~ ("^ *" QTY " \\(") { intab = 1; row = 0 }
intab && /^ *"/ {
  if (row == SI) {
    q1 = index($0, "\""); rest = substr($0, q1 + 1); q2 = index(rest, "\"")
    n = split(substr(rest, 1, q2 - 1), v, ", ")
    old = v[LI + 1]; v[LI + 1] = moved(v[LI + 1] + 0)
    s = v[1]; for (i = 2; i <= n; i++) s = s ", " v[i]
    $0 = substr($0, 1, q1) s substr(rest, q2)
    changed = 1
  }
  row++
}
intab && /\);/ { intab = 0; done = 1 }
{ print }
END { if (!changed) { print "no " QTY " row " SI " in timing group " ARC " of " CELL > "/dev/stderr"; exit 1 } }
