# deliberate test bug: one port connection of psg_fs_div2's model names Q_typo, a net the module never declares
# design: view lib/verilog/psg_fs_div2.v (a copy of the generated model)
# caught by: the model compile check (iverilog -Wall warns of the implicit net)
# test: tests/test_views.py::test_compile_check_sees_a_warning
0,/\.DB\(Q\)/s//.DB(Q_typo)/
