# deliberate test bug: ON and ONB crossed at the selective latch instance of the generated 8/9 Verilog netlist
# design: bench of the 8/9 logic models (models/psg_dmp8_9.v as psg.views.verilog.write_dmp_bench writes it)
# caught by: the 8/9 logic count (psg.views.verilog.count_dmp_bench: 8 then 9 Clk cycles per Fout period, no x)
# test: tests/test_views.py::test_dmp_counts_8_and_9
s/^(  psg_sel_latch SL \(.*)\.ON\(ON\), \.ONB\(ONB\)/\1.ON(ONB), .ONB(ON)/
