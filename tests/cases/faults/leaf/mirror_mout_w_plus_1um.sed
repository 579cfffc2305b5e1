# deliberate test bug: the bias mirror's output device MOUT 1 µm wider in the schematic (W=1u -> 2u)
# design: leaf psg_bias_mirror (its context row's CDL)
# caught by: kit LVS (device W differs)
# test: tests/test_cells.py::test_lvs_catches_changed_width
s/^(MOUT .* W=)1u /\12u /
