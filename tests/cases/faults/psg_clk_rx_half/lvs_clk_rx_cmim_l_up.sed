# deliberate test bug: the coupling MIM (CC, cap_cmim) one grid step longer in the schematic than drawn: l 3.28 -> 3.285 µm
# design: leaf psg_clk_rx_half
# caught by: kit LVS
# test: tests/test_clock_rx.py::test_lvs_fails_on_a_changed_schematic[lvs_clk_rx_cmim_l_up]
# The clock receiver half's CDL (psg_clk_rx_half.cdl, from the checked fixture) is patched; its layout is not.
s/^(CC .* l=)3\.28u /\13.285u /
