# deliberate test bug: one tail-switch half (STB) of the selective latch 20 % wider (W 2 -> 2.4 µm), in a copy of the slice's schematic that the generator then draws
# design: leaf psg_sel_latch
# caught by: QA pair symmetry deck; kit LVS of the drawn slice's context row against the original schematic
# test: tests/test_damage.py::test_damage_is_caught[4a_tail_half_width]
# applied to psg_sel_latch.cdl (psg.netlist.render); the two tail halves STA/STB share one parameter
# (params/leaves.yaml sel_latch.sw_track), so the one wider half is a schematic edit, not a parameter
/^\.SUBCKT psg_sel_latch /,/^\.ENDS/ s/^(MSTB .* )W=2u /\1W=2.4u /
