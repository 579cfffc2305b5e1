# deliberate test bug: psg_fs_div2's CK->Q arc declared rising_edge (the bench measures Q moving after CK falls)
# design: leaf psg_fs_div2
# caught by: independent Liberty bench (tests/test_liberty_indep.py, timing_type against the measured clock edge)
# test: tests/test_liberty_indep.py::test_fault_is_caught[liberty_indep_edge_flipped]
# applied to a copy of lib/liberty/psg_typ_1p20V_25C.lib
BEGIN { CELL = "psg_fs_div2"; PIN = "Q"; REL = "CK" }
/^  cell \(/ { incell = index($0, "cell (" CELL ")") > 0 }
incell && /^    pin \(/ { inpin = index($0, "pin (" PIN ")") > 0 }
incell && inpin && /^      timing \(\) \{/ { intiming = 1; arc = 0 }
intiming && index($0, "related_pin : \"" REL "\";") { arc = 1 }
arc && /timing_type : falling_edge;/ { sub(/falling_edge/, "rising_edge"); done++ }
intiming && /^      \}$/ { intiming = 0; arc = 0 }
{ print }
END { if (!done) { print "no falling_edge type in " CELL " " REL "->" PIN > "/dev/stderr"; exit 1 } }
