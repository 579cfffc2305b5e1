# deliberate test bug: ON and ONB crossed at the selective latch of the schematic 8/9 (its hold is selected outside the control pulse)
# design: 8/9 schematic (psg_dmp8_9, NAND window: psg/circuits/dmp.py, params/dmp8_9.yaml), netlist of the count bench
# caught by: the 8/9 count check (psg.circuits.sim.dmp_count + dmp_ok: exactly 8 then 9 Clk periods per Fout period)
# test: tests/test_circuits.py::test_dmp_counts_8_then_9[tt-4]
# The instance line of the selective latch: ports CLK CLKB ON ONB OFF OFFB Q QB VDD VSS.
s/^(XSL CLK CLKB) ON ONB /\1 ONB ON /
