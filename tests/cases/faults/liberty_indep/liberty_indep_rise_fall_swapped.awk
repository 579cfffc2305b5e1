# deliberate test bug: psg_ctrl_gate's A->CTL arc with cell_rise and cell_fall swapped, and rise_transition and fall_transition swapped (tt Liberty)
# design: leaf psg_ctrl_gate
# caught by: independent Liberty bench (tests/test_liberty_indep.py, each table within 30 % or 15 ps of the bench)
# test: tests/test_liberty_indep.py::test_fault_is_caught[liberty_indep_rise_fall_swapped]
# applied to a copy of lib/liberty/psg_typ_1p20V_25C.lib; this arc's fall is 3-4x its rise (the weak pull-up of
# the gate's NAND), so the swap moves every entry far beyond the tolerance
BEGIN { CELL = "psg_ctrl_gate"; PIN = "CTL"; REL = "A" }
/^  cell \(/ { incell = index($0, "cell (" CELL ")") > 0 }
incell && /^    pin \(/ { inpin = index($0, "pin (" PIN ")") > 0 }
incell && inpin && /^      timing \(\) \{/ { intiming = 1; arc = 0 }
intiming && index($0, "related_pin : \"" REL "\";") { arc = 1 }
arc && /^        cell_rise \(/ { sub(/cell_rise/, "cell_fall"); done++ ; print; next }
arc && /^        cell_fall \(/ { sub(/cell_fall/, "cell_rise"); done++ ; print; next }
arc && /^        rise_transition \(/ { sub(/rise_transition/, "fall_transition"); done++ ; print; next }
arc && /^        fall_transition \(/ { sub(/fall_transition/, "rise_transition"); done++ ; print; next }
intiming && /^      \}$/ { intiming = 0; arc = 0 }
{ print }
END { if (done != 4) { print "expected 4 tables in " CELL " " REL "->" PIN ", found " done > "/dev/stderr"; exit 1 } }
