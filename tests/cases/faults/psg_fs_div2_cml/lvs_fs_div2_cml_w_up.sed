# deliberate test bug: one device of the CML latch (MTP of psg_fs_latch_cml, used as MASTER and SLAVE) one grid step wider in the schematic than drawn: W 5 -> 5.005 µm
# design: leaf psg_fs_div2_cml
# caught by: kit LVS
# test: tests/test_cml_pair.py::test_lvs_fails_on_a_changed_schematic[lvs_fs_div2_cml_w_up]
# The signed-off ÷2's CDL (psg_fs_div2_cml.cdl, from the cml_pair measurement) is patched; its layout is not.
/^\.SUBCKT psg_fs_latch_cml /,/^\.ENDS/ s/^(MTP .* W=)5u /\15.005u /
