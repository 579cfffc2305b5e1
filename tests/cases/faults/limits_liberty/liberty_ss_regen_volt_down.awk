# deliberate test bug: the vol of output_voltage (psg_b_latch_d2_Q) moved down by the least step of its last digit past the regeneration tolerance for voltages (absolute branch); every other number as committed
# design: view lib/liberty/psg_slow_1p08V_125C.lib (a copy of the committed ss library)
# caught by: the regenerated-vs-committed comparison (psg.views.libcheck.compare_text, params/liberty.yaml regen_tolerance), ss, of the damaged copy against the committed library
# test: tests/test_limits_liberty.py::test_regen_reports_only_the_number_past_tolerance[liberty_ss_regen_volt_down]
# applied to lib/liberty/psg_slow_1p08V_125C.lib; params/liberty.yaml regen_tolerance: rel 0.005 of the committed value or abs 1 mV, whichever is larger; DEC: decimals written, ABSU: abs in steps of the last digit
BEGIN { G1 = "^ *output_voltage \\(psg_b_latch_d2_Q\\) \\{"; G2 = ""; ATTR = "vol"; MODE = "regen_down"; DEC = 4; ABSU = 10 }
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
/^ *(cell|output_voltage|input_voltage) \(/ { in1 = ($0 ~ G1); in2 = 0 }
in1 && /^ *pin \(/ { in2 = ($0 ~ G2) }
in1 && (G2 == "" || in2) && !changed && $0 ~ ("^ *" ATTR " : [-0-9.]+;") {
  match($0, /[-0-9.]+;/)
  $0 = substr($0, 1, RSTART - 1) moved(substr($0, RSTART, RLENGTH - 1) + 0) ";"
  changed = 1
}
{ print }
END { if (!changed) { print "no " ATTR " in " G1 " " G2 > "/dev/stderr"; exit 1 } }
