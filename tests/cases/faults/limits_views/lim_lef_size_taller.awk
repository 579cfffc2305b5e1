# deliberate test bug: the SIZE of psg_sel_latch's LEF 0.005 µm (one grid step) taller than the drawn slice's prBoundary
# design: view LEF of psg_sel_latch (a copy of the LEF written from the freshly drawn slice)
# caught by: LEF-vs-GDS check (psg.views.lefcheck: SIZE differs from the slice's prBoundary)
# test: tests/test_limits_views.py::test_lefcheck_size_one_step[taller]
# dw, dh: added to SIZE's width and height (µm; 0.005 µm is the kit's grid)
BEGIN { dw = 0; dh = 0.005 }
function fmt(x,  s) { s = sprintf("%.4f", x); sub(/0+$/, "", s); sub(/\.$/, "", s); return s }
$1 == "SIZE" && $3 == "BY" && !done { $2 = fmt($2 + dw); $4 = fmt($4 + dh); $0 = "  " $0; done = 1 }
{ print }
END { if (!done) { print "no SIZE line" > "/dev/stderr"; exit 1 } }
