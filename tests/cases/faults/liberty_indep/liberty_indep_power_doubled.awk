# deliberate test bug: psg_c2c's IN->OUT internal_power tables (rise_power and fall_power) doubled (tt Liberty)
# design: leaf psg_c2c
# caught by: independent Liberty bench (tests/test_liberty_indep.py, supply energy above static within 30 % of the summed internal_power entries)
# test: tests/test_liberty_indep.py::test_fault_is_caught[liberty_indep_power_doubled]
# applied to a copy of lib/liberty/psg_typ_1p20V_25C.lib (a library that has internal_power groups)
BEGIN { CELL = "psg_c2c"; PIN = "OUT"; REL = "IN" }
/^  cell \(/ { incell = index($0, "cell (" CELL ")") > 0 }
incell && /^    pin \(/ { inpin = index($0, "pin (" PIN ")") > 0 }
incell && inpin && /^      internal_power \(\) \{/ { ingrp = 1; arc = 0 }
ingrp && index($0, "related_pin : \"" REL "\";") { arc = 1 }
arc && /^ *"/ {
  q1 = index($0, "\""); rest = substr($0, q1 + 1); q2 = index(rest, "\"")
  n = split(substr(rest, 1, q2 - 1), v, ", ")
  s = sprintf("%.5f", 2 * v[1]); for (i = 2; i <= n; i++) s = s ", " sprintf("%.5f", 2 * v[i])
  $0 = substr($0, 1, q1) s substr(rest, q2)
  done++
}
ingrp && /^      \}$/ { ingrp = 0; arc = 0 }
{ print }
END { if (!done) { print "no internal_power rows of " CELL " " REL "->" PIN > "/dev/stderr"; exit 1 } }
