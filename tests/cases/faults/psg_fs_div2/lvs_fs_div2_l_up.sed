# deliberate test bug: one device of the ÷2's latch (MTP of psg_fs_div2_latch, used as MASTER and SLAVE) one grid step longer in the schematic than drawn: L 0.13 -> 0.135 µm
# design: leaf psg_fs_div2
# caught by: kit LVS
# test: tests/test_lvs.py::test_leaf_lvs_fails[lvs_fs_div2_l_up]
# The CDL of the ÷2's sign-off row (psg_fs_div2_ctx: tap | ÷2 | tap) is patched; its layout is not.
/^\.SUBCKT psg_fs_div2_latch /,/^\.ENDS/ s/^(MTP .* L=)0\.13u /\10.135u /
