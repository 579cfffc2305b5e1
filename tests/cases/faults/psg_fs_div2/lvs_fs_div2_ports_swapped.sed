# deliberate test bug: CK and CKB swapped in the top .SUBCKT line of the ÷2 (its port order; nets inside unchanged)
# design: leaf psg_fs_div2
# caught by: kit LVS
# test: tests/test_lvs.py::test_leaf_lvs_fails[lvs_fs_div2_ports_swapped]
# The CDL of the ÷2's sign-off row (psg_fs_div2_ctx: tap | ÷2 | tap) is patched; its layout is not.
s/^(\.SUBCKT psg_fs_div2_ctx) CK CKB /\1 CKB CK /
