# deliberate test bug: the feedback rhigh (RF) 0.5 µm longer in the schematic than drawn: l 7.5 -> 8 µm
# design: leaf psg_clk_rx_half
# caught by: kit LVS
# test: tests/test_clock_rx.py::test_lvs_fails_on_a_changed_schematic[lvs_clk_rx_rhigh_l_longer]
# The clock receiver half's CDL (psg_clk_rx_half.cdl, from the checked fixture) is patched; its layout is not.
s/^(RF .* l=)7\.5u /\18u /
