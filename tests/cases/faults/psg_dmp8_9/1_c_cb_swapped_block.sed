# deliberate test bug: c and cb (ON/ONB) swapped at the selective latch of the 8/9 block: the block schematic's XSL instance takes ONB on its ON pin and ON on its ONB pin, and the generator assembles and routes the block from that copy
# design: 8/9 block psg_dmp8_9
# caught by: kit LVS of the flat block against the original block schematic; extracted 8/9 count (Magic RC, tt 0.5 GHz)
# test: tests/test_damage.py::test_damage_is_caught[1_c_cb_swapped_block]
# applied to psg_dmp8_9.cdl (make prescaler); psg_sel_latch's pins: CLK CLKB ON ONB OFF OFFB Q QB VDD VSS
s/^(XSL \S+ \S+) (\S+) (\S+) /\1 \3 \2 /
