# deliberate test bug: psg_win_ff's CK input capacitance doubled (tt Liberty)
# design: leaf psg_win_ff
# caught by: independent Liberty bench (tests/test_liberty_indep.py, input capacitance within 35 % of the driver's charge over the edge)
# test: tests/test_liberty_indep.py::test_fault_is_caught[liberty_indep_cap_doubled]
# applied to a copy of lib/liberty/psg_typ_1p20V_25C.lib
BEGIN { CELL = "psg_win_ff"; PIN = "CK" }
/^  cell \(/ { incell = index($0, "cell (" CELL ")") > 0 }
incell && /^    pin \(/ { inpin = index($0, "pin (" PIN ")") > 0 }
incell && inpin && /^      capacitance : / {
  split($0, a, ": "); sub(/;$/, "", a[2])
  $0 = "      capacitance : " sprintf("%.5f", 2 * a[2]) ";"
  done++
}
{ print }
END { if (!done) { print "no capacitance of " CELL "/" PIN > "/dev/stderr"; exit 1 } }
