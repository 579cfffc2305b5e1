# deliberate test bug: one cell_rise entry of a Liberty arc halved: psg_c2c_diff's first arc, at the entry the re-simulation checks
# design: leaf psg_c2c_diff
# caught by: Liberty arc re-simulation (psg.views.libcheck, 10 % tolerance), tt
# test: tests/test_damage.py::test_damage_is_caught[9_liberty_delay_halved]
# applied to lib/liberty/psg_typ_1p20V_25C.lib (written by make liberty); SI, LI: the re-simulated entry,
# params/liberty.yaml check_point [1, 1] (row: input slew, column: load); the test asserts they agree
BEGIN { SI = 1; LI = 1 }
/^ *cell \(psg_c2c_diff\) \{/ { incell = 1 }
incell && !done && /cell_rise \(/ { inarc = 1; row = 0 }
inarc && /^ *"/ {
  if (row == SI) {
    q1 = index($0, "\""); rest = substr($0, q1 + 1); q2 = index(rest, "\"")
    n = split(substr(rest, 1, q2 - 1), v, ", ")
    v[LI + 1] = sprintf("%.4f", v[LI + 1] / 2)
    s = v[1]; for (i = 2; i <= n; i++) s = s ", " v[i]
    $0 = substr($0, 1, q1) s substr(rest, q2)
    halved = 1
  }
  row++
}
inarc && /\);/ { inarc = 0; done = 1 }
{ print }
END { if (!halved) { print "no cell_rise row " SI " in psg_c2c_diff" > "/dev/stderr"; exit 1 } }
