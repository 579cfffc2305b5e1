# deliberate test bug: the bias mirror's output device (MOUT) 1 µm wider in the schematic than drawn: W 1 -> 2 µm
# design: leaf psg_bias_mirror
# caught by: kit LVS
# test: tests/test_cells.py::test_lvs_catches_changed_width
# The CDL of the mirror's sign-off row (psg_bias_mirror_ctx: tap | mirror | tap) is patched; its layout is not.
s/^(MOUT .* W=)1u /\12u /
