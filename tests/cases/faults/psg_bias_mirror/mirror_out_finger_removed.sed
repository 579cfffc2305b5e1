# deliberate test bug: the first device card with a drain or source on IOUT commented out of the extracted netlist
# design: leaf psg_bias_mirror (Magic's RC-extracted netlist of its context row)
# caught by: the bias mirror's extracted DC test (output current off by more than 15 %)
# test: tests/test_cells.py::test_dc_test_catches_missing_output_fingers
0,/^X[^ ]* (IOUT[^ ]*|[^ ]+ [^ ]+ IOUT[^ ]*) /{//s/^/* deliberately removed: /}
