# deliberate test bug: the SIZE of psg_bias_mirror's LEF 0.48 µm (one site) wider than the drawn slice
# design: view LEF of psg_bias_mirror (a copy of the LEF written from the freshly drawn slice)
# caught by: LEF-vs-GDS check (psg.views.lefcheck: SIZE differs from the slice's boundary)
# test: tests/test_views.py::test_lefcheck_catches_size_and_missing_pin
$1 == "SIZE" && !done { $2 = sprintf("%g", $2 + 0.48); $0 = "  " $0; done = 1 }
{ print }
END { if (!done) { print "no SIZE line" > "/dev/stderr"; exit 1 } }
