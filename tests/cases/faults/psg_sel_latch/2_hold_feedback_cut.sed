# deliberate test bug: the selective latch's hold feedback to a/ab cut: the hold pair's gates (HP, HN) moved off Q/QB onto nets of their own, in a copy of the slice's schematic that the generator then draws
# design: leaf psg_sel_latch
# caught by: kit LVS of the drawn slice's context row against the original schematic; extracted simulation (selective-latch bench, tt)
# test: tests/test_damage.py::test_damage_is_caught[2_hold_feedback_cut]
# applied to psg_sel_latch.cdl (psg.netlist.render); the generator draws the damaged slice from the copy
/^\.SUBCKT psg_sel_latch /,/^\.ENDS/ {
  s/^(MHP \S+) Q (\S+)/\1 CUT_HP \2/
  s/^(MHN \S+) QB (\S+)/\1 CUT_HN \2/
}
