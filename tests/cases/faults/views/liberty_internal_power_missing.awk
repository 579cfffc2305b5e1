# deliberate test bug: the internal_power group of output OUTB of psg_c2c_diff (related pin IN) deleted, its timing arc kept
# design: view lib/liberty/psg_typ_1p20V_25C.lib (a copy of the committed tt library)
# caught by: the Liberty capacitance and power check (psg.views.libcheck.power_check, one internal_power group per related pin of an output's timing arcs)
# test: tests/test_liberty.py::test_power_check_catches_each_fault[liberty_internal_power_missing]
/^  cell \(/ { incell = ($0 ~ /^  cell \(psg_c2c_diff\) \{/) }
incell && /^    pin \(/ { inpin = ($0 ~ /^    pin \(OUTB\) \{/) }
incell && inpin && !done && /^      internal_power \(\) \{/ { skip = 1 }
skip { if ($0 ~ /^      \}$/) { skip = 0; done = 1 }; next }
{ print }
END { if (!done) { print "no internal_power group in pin OUTB of psg_c2c_diff" > "/dev/stderr"; exit 1 } }
