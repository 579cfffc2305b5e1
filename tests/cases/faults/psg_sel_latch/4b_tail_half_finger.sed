# deliberate test bug: one tail-switch half (STB) of the selective latch with one finger more (4 -> 5) at the same total W, in a copy of the slice's schematic that the generator then draws
# design: leaf psg_sel_latch
# caught by: QA pair symmetry deck (total W is equal: the kit LVS is not required to see it; it is run and reported)
# test: tests/test_damage.py::test_damage_is_caught[4b_tail_half_finger]
# applied to psg_sel_latch.cdl (psg.netlist.render)
/^\.SUBCKT psg_sel_latch /,/^\.ENDS/ s/^(MSTB .* )ng=4 /\1ng=5 /
