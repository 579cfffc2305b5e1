# deliberate test bug: CLK and CLKB swapped in the top .SUBCKT line of the 8/9 block (its port order; nets inside unchanged)
# design: 8/9 block
# caught by: kit LVS
# test: tests/test_prescaler.py::test_block_lvs_fails[lvs_dmp8_9_ports_swapped]
# The block's CDL (psg_dmp8_9.cdl, hierarchical) is patched; its flat layout is not.
s/^(\.SUBCKT psg_dmp8_9) CLK CLKB /\1 CLKB CLK /
