# deliberate test bug: one device of the CML control gate (MSB, the B switch of psg_cml_and2) one grid step (5 nm) wider in the schematic than drawn, whatever its size in params/cml89.yaml
# design: leaf psg_cml_and2
# caught by: kit LVS
# test: tests/test_cml89_cells.py::test_lvs_fails_on_a_changed_schematic[lvs_cml_and2_w_up]
# The signed-off gate's CDL (psg_cml_and2.cdl, from psg.build.check_cell) is patched; its layout is not.
$1 == "MSB" {
    for (i = 2; i <= NF; i++)
        if ($i ~ /^W=[0-9.]+u$/) $i = sprintf("W=%.3fu", substr($i, 3, length($i) - 3) + 0.005)
}
{ print }
