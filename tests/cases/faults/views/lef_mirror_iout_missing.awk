# deliberate test bug: pin IOUT left out of psg_bias_mirror's LEF (its whole PIN ... END IOUT block)
# design: view LEF of psg_bias_mirror (a copy of the LEF written from the freshly drawn slice)
# caught by: LEF-vs-GDS check (psg.views.lefcheck: a pin of the slice is missing from the LEF)
# test: tests/test_views.py::test_lefcheck_catches_size_and_missing_pin
/^ *PIN IOUT$/ { skip = 1; done = 1 }
!skip { print }
/^ *END IOUT$/ { skip = 0 }
END { if (!done) { print "no PIN IOUT" > "/dev/stderr"; exit 1 } }
