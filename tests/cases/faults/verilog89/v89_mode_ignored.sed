# deliberate test bug: the control gate's MODE input tied to VDD in the generated 8/9 Verilog netlist (always 9)
# design: bench of the 8/9 logic models (models/psg_dmp8_9.v as psg.views.verilog.write_dmp_bench writes it)
# caught by: the 8/9 logic count (psg.views.verilog.count_dmp_bench: 8 Clk cycles per Fout period with MODE 0)
# test: tests/test_views.py::test_dmp_counts_8_and_9
s/^(  psg_ctrl_gate CG \(.*\.MODE\()MODE\)/\1VDD)/
