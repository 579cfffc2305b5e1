# deliberate test bug: A and AB swapped in the .SUBCKT line of the CML control gate (psg_cml_and2)
# design: leaf psg_cml_and2
# caught by: kit LVS
# test: tests/test_cml89_cells.py::test_lvs_fails_on_a_changed_schematic[lvs_cml_and2_ports_swapped]
# The signed-off gate's CDL (psg_cml_and2.cdl, from psg.build.check_cell) is patched; its layout is not.
s/^(\.SUBCKT psg_cml_and2) A AB /\1 AB A /
