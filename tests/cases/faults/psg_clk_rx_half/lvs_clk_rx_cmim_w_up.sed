# deliberate test bug: the coupling MIM (CC, cap_cmim) one grid step wider in the schematic than drawn: w 40.32 -> 40.325 µm
# design: leaf psg_clk_rx_half
# caught by: kit LVS
# test: tests/test_clock_rx.py::test_lvs_fails_on_a_changed_schematic[lvs_clk_rx_cmim_w_up]
# The clock receiver half's CDL (psg_clk_rx_half.cdl, from the checked fixture) is patched; its layout is not.
s/^(CC .* w=)40\.32u /\140.325u /
