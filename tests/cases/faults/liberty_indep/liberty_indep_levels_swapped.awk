# deliberate test bug: psg_c2c's OUT output levels written min for max (vol <-> voh, vomin <-> vomax; tt Liberty)
# design: leaf psg_c2c
# caught by: independent Liberty bench (tests/test_liberty_indep.py, vol/voh within 80 mV of the bench's extremes)
# test: tests/test_liberty_indep.py::test_fault_is_caught[liberty_indep_levels_swapped]
# applied to a copy of lib/liberty/psg_typ_1p20V_25C.lib
/^  output_voltage \(psg_c2c_OUT\) \{/ { ingrp = 1 }
ingrp && /^    vo(l|h|min|max) :/ {
  split($0, a, " : "); key = a[1]; sub(/^ +/, "", key)
  val[key] = a[2]; order[++n] = key; next
}
ingrp && /^  \}$/ {
  swap["vol"] = "voh"; swap["voh"] = "vol"; swap["vomin"] = "vomax"; swap["vomax"] = "vomin"
  for (i = 1; i <= n; i++) print "    " order[i] " : " val[swap[order[i]]]
  ingrp = 0; done = n
}
{ print }
END { if (done != 4) { print "no output_voltage (psg_c2c_OUT) with vol, voh, vomin, vomax" > "/dev/stderr"; exit 1 } }
