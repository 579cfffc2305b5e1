# deliberate test bug: pin IOUT's port in psg_bias_mirror's LEF replaced by the first rect of the VSS rail (real drawn Metal1, of net VSS)
# design: view LEF of psg_bias_mirror (a copy of the LEF written from the freshly drawn slice)
# caught by: LEF-vs-GDS check (psg.views.lefcheck: IOUT's rect is not covered by drawn Metal1 of net IOUT)
# test: tests/test_views.py::test_lefcheck_catches_pin_on_other_net
# the whole file is read first: VSS comes after IOUT
{ line[NR] = $0 }
/^ *PIN VSS$/ { invss = 1 }
/^ *END VSS$/ { invss = 0 }
invss && vss == "" && $1 == "RECT" { vss = $0 }
END {
  if (vss == "") { print "no RECT in PIN VSS" > "/dev/stderr"; exit 1 }
  for (i = 1; i <= NR; i++) {
    l = line[i]
    if (l ~ /^ *PIN IOUT$/) iniout = 1
    if (iniout && l ~ /^ *PORT$/) { print l; print "      LAYER Metal1 ;"; print vss; skip = 1; done = 1; continue }
    if (skip && l ~ /^ *END$/) skip = 0
    if (l ~ /^ *END IOUT$/) iniout = 0
    if (!skip) print l
  }
  if (!done) { print "no PORT in PIN IOUT" > "/dev/stderr"; exit 1 }
}
