# deliberate test bug: every cell_rise entry of psg_fs_div2's CK->Q arc halved (tt Liberty)
# design: leaf psg_fs_div2
# caught by: independent Liberty bench (tests/test_liberty_indep.py, cell_rise within 30 % or 15 ps of the bench)
# test: tests/test_liberty_indep.py::test_fault_is_caught[liberty_indep_delay_halved]
# applied to a copy of lib/liberty/psg_typ_1p20V_25C.lib
BEGIN { CELL = "psg_fs_div2"; PIN = "Q"; REL = "CK"; TAB = "cell_rise" }
/^  cell \(/ { incell = index($0, "cell (" CELL ")") > 0 }
incell && /^    pin \(/ { inpin = index($0, "pin (" PIN ")") > 0 }
incell && inpin && /^      timing \(\) \{/ { intiming = 1; arc = 0 }
intiming && index($0, "related_pin : \"" REL "\";") { arc = 1 }
arc && index($0, TAB " (") { intab = 1 }
intab && /^ *"/ {
  q1 = index($0, "\""); rest = substr($0, q1 + 1); q2 = index(rest, "\"")
  n = split(substr(rest, 1, q2 - 1), v, ", ")
  s = sprintf("%.4f", v[1] / 2); for (i = 2; i <= n; i++) s = s ", " sprintf("%.4f", v[i] / 2)
  $0 = substr($0, 1, q1) s substr(rest, q2)
  done++
}
intab && /^        \}$/ { intab = 0 }
intiming && /^      \}$/ { intiming = 0; arc = 0 }
{ print }
END { if (!done) { print "no " TAB " rows of " CELL " " REL "->" PIN > "/dev/stderr"; exit 1 } }
