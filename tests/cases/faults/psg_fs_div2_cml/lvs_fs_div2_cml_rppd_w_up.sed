# deliberate test bug: one rppd load of the CML latch (RLP of psg_fs_latch_cml, used as MASTER and SLAVE) one grid step wider in the schematic than drawn: w 0.5 -> 0.505 µm
# design: leaf psg_fs_div2_cml
# caught by: kit LVS
# test: tests/test_cml_pair.py::test_lvs_fails_on_a_changed_schematic[lvs_fs_div2_cml_rppd_w_up]
# The signed-off ÷2's CDL (psg_fs_div2_cml.cdl, from the cml_pair measurement) is patched; its layout is not.
/^\.SUBCKT psg_fs_latch_cml /,/^\.ENDS/ s/^(RLP .* w=)0\.5u /\10.505u /
