# deliberate test bug: one device of the selective latch (MSTA of psg_sel_latch, instance SL) one grid step shorter in the schematic than drawn: L 0.13 -> 0.125 µm
# design: 8/9 block
# caught by: kit LVS
# test: tests/test_prescaler.py::test_block_lvs_fails[lvs_dmp8_9_l_down]
# The block's CDL (psg_dmp8_9.cdl, hierarchical) is patched; its flat layout is not.
/^\.SUBCKT psg_sel_latch /,/^\.ENDS/ s/^(MSTA .* L=)0\.13u /\10.125u /
