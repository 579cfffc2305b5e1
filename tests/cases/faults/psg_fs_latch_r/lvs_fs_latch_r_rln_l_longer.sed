# deliberate test bug: one rppd load (RLN) 0.2 µm longer in the schematic than drawn: l 6 -> 6.2 µm
# design: leaf psg_fs_latch_r
# caught by: kit LVS
# test: tests/test_rppd.py::test_lvs_compares_resistor_w_and_l[lvs_fs_latch_r_rln_l_longer]
# The CDL of the latch's sign-off row (psg_fs_latch_r_ctx: tap | latch | tap) is patched; its layout is not.
s/^(RLN .* l=)6u /\16.2u /
