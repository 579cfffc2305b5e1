# deliberate test bug: the first RECT of pin VDD in psg_bias_mirror's LEF moved 1 µm up, off its drawn shape
# design: view LEF of psg_bias_mirror (a copy of the LEF written from the freshly drawn slice)
# caught by: LEF-vs-GDS check (psg.views.lefcheck: the pin's rect is not on drawn metal of its net)
# test: tests/test_views.py::test_lefcheck_catches_moved_pin[lef_mirror_vdd_moved]
/^ *PIN VDD$/ { inpin = 1 }
/^ *END VDD$/ { inpin = 0 }
inpin && !done && $1 == "RECT" {
  indent = substr($0, 1, match($0, /[^ ]/) - 1)
  $3 = sprintf("%g", $3 + 1); $5 = sprintf("%g", $5 + 1)
  $0 = indent $0
  done = 1
}
{ print }
END { if (!done) { print "no RECT in PIN VDD" > "/dev/stderr"; exit 1 } }
