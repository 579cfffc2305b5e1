# deliberate test bug: the logic bench leaves VBN undriven (z), so every model that needs the bias outputs x
# design: bench of the 8/9 logic models (tb_dmp_count.v as psg.views.verilog.write_dmp_bench writes it)
# caught by: the 8/9 logic count (psg.views.verilog.count_dmp_bench: no x on Fout after settling, every period counted)
# test: tests/test_views.py::test_dmp_counts_8_and_9
s/^  wire vbn = 1'b1;/  wire vbn = 1'bz;/
