# deliberate test bug: a LEF pin rect moved 1 µm up, off its shape: the first RECT of pin Q
# design: leaf psg_sel_latch
# caught by: LEF-vs-GDS check (psg.views.lefcheck) against the freshly drawn slice
# test: tests/test_damage.py::test_damage_is_caught[8_lef_pin_moved]
# applied to lib/lef/psg_sel_latch.lef (written by make views)
/^ *PIN Q$/ { inpin = 1 }
/^ *END Q$/ { inpin = 0 }
inpin && !done && $1 == "RECT" {
  indent = substr($0, 1, match($0, /[^ ]/) - 1)
  $3 = sprintf("%.3f", $3 + 1); $5 = sprintf("%.3f", $5 + 1)
  $0 = indent $0
  done = 1
}
{ print }
END { if (!done) { print "no RECT in PIN Q" > "/dev/stderr"; exit 1 } }
