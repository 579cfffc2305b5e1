# deliberate test bug: one cell_fall entry of psg_fs_latch's arc CK->QB (row 2, column 0) moved up by the least 4-decimal step past the regeneration tolerance for times (relative branch); every other number as committed
# design: view lib/liberty/psg_slow_1p08V_125C.lib (a copy of the committed ss library)
# caught by: the regenerated-vs-committed comparison (psg.views.libcheck.compare_text, params/liberty.yaml regen_tolerance), ss, of the damaged copy against the committed library
# test: tests/test_limits_liberty.py::test_regen_reports_only_the_number_past_tolerance[liberty_ss_regen_time_up]
# applied to lib/liberty/psg_slow_1p08V_125C.lib; params/liberty.yaml regen_tolerance: rel 0.005 of the committed value or abs 0.2 ps, whichever is larger; DEC: decimals written, ABSU: abs in steps of the last digit
BEGIN { CELL = "psg_fs_latch"; ARC = 2; QTY = "cell_fall"; SI = 2; LI = 0; MODE = "regen_up"; DEC = 4; ABSU = 2 }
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
