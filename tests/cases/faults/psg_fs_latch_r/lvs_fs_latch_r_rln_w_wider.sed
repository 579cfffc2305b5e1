# deliberate test bug: one rppd load (RLN) 0.1 µm wider in the schematic than drawn: w 0.5 -> 0.6 µm
# design: leaf psg_fs_latch_r
# caught by: kit LVS
# test: tests/test_rppd.py::test_lvs_compares_resistor_w_and_l[lvs_fs_latch_r_rln_w_wider]
# The CDL of the latch's sign-off row (psg_fs_latch_r_ctx: tap | latch | tap) is patched; its layout is not.
s/^(RLN .* w=)0\.5u /\10.6u /
