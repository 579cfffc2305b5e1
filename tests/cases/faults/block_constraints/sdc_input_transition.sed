# deliberate test bug: the block SDC's input transition 0.15 ns written as 0.015 ns
# design: ORFS block psg_blk
# caught by: the comparison of the generated SDC and STA scripts with params/block.yaml constraints (tests/test_block_constraints.py)
# test: tests/test_block_constraints.py::test_one_value_changed_fails_the_comparison[sdc_input_transition]
s/^(set_input_transition )0\.15 /\10.015 /
