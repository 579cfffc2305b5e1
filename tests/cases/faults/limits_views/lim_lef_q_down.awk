# deliberate test bug: the RECT of pin Q in psg_sel_latch's LEF moved 0.005 µm (one grid step) down, off its pin shape
# design: view LEF of psg_sel_latch (a copy of the LEF written from the freshly drawn slice)
# caught by: LEF-vs-GDS check (psg.views.lefcheck: pin Q's rect is not covered by its drawn Metal3 and Metal3.pin shape)
# test: tests/test_limits_views.py::test_lefcheck_pin_moved_one_step[down]
# d[2..5]: added to RECT x1 y1 x2 y2 of the pin's first rect (µm; 0.005 µm is the kit's grid)
BEGIN { pin = "Q"; d[2] = 0; d[3] = -0.005; d[4] = 0; d[5] = -0.005 }
function fmt(x,  s) { s = sprintf("%.4f", x); sub(/0+$/, "", s); sub(/\.$/, "", s); return s }
$1 == "PIN" && $2 == pin { inpin = 1 }
$1 == "END" && $2 == pin { inpin = 0 }
inpin && !done && $1 == "RECT" {
  indent = substr($0, 1, match($0, /[^ ]/) - 1)
  for (i = 2; i <= 5; i++) $i = fmt($i + d[i])
  $0 = indent $0
  done = 1
}
{ print }
END { if (!done) { print "no RECT in PIN " pin > "/dev/stderr"; exit 1 } }
