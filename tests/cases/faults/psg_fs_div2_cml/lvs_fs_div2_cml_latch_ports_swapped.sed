# deliberate test bug: D and DB swapped in the .SUBCKT line of the CML latch (psg_fs_latch_cml, instantiated twice by position)
# design: leaf psg_fs_div2_cml
# caught by: kit LVS
# test: tests/test_cml_pair.py::test_lvs_fails_on_a_changed_schematic[lvs_fs_div2_cml_latch_ports_swapped]
# The signed-off ÷2's CDL (psg_fs_div2_cml.cdl, from the cml_pair measurement) is patched; its layout is not.
s/^(\.SUBCKT psg_fs_latch_cml) D DB /\1 DB D /
