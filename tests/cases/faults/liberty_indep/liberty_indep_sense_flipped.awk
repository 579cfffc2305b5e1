# deliberate test bug: psg_c2c_diff's IN->OUT arc declared negative_unate (the bench measures OUT rising after IN rising)
# design: leaf psg_c2c_diff
# caught by: independent Liberty bench (tests/test_liberty_indep.py, timing_sense against the measured edge directions)
# test: tests/test_liberty_indep.py::test_fault_is_caught[liberty_indep_sense_flipped]
# applied to a copy of lib/liberty/psg_typ_1p20V_25C.lib
BEGIN { CELL = "psg_c2c_diff"; PIN = "OUT"; REL = "IN" }
/^  cell \(/ { incell = index($0, "cell (" CELL ")") > 0 }
incell && /^    pin \(/ { inpin = index($0, "pin (" PIN ")") > 0 }
incell && inpin && /^      timing \(\) \{/ { intiming = 1; arc = 0 }
intiming && index($0, "related_pin : \"" REL "\";") { arc = 1 }
arc && /timing_sense : positive_unate;/ { sub(/positive_unate/, "negative_unate"); done++ }
intiming && /^      \}$/ { intiming = 0; arc = 0 }
{ print }
END { if (!done) { print "no positive_unate sense in " CELL " " REL "->" PIN > "/dev/stderr"; exit 1 } }
