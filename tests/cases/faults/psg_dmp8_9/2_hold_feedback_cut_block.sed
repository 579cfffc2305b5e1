# deliberate test bug: the selective latch's hold feedback to a/ab cut inside the 8/9 block: in the block schematic's psg_sel_latch the hold pair's gates (HP, HN) move off Q/QB onto nets of their own; the generator draws that slice from the copy and assembles the block
# design: 8/9 block psg_dmp8_9
# caught by: kit LVS of the flat block against the original block schematic; extracted 8/9 count (Magic RC, tt 0.5 GHz)
# test: tests/test_damage.py::test_damage_is_caught[2_hold_feedback_cut_block]
# applied to psg_dmp8_9.cdl (make prescaler)
/^\.SUBCKT psg_sel_latch /,/^\.ENDS/ {
  s/^(MHP \S+) Q (\S+)/\1 CUT_HP \2/
  s/^(MHN \S+) QB (\S+)/\1 CUT_HN \2/
}
