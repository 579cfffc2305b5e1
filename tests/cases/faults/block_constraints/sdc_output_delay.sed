# deliberate test bug: the block SDC's output delay 0.8 ns written as 0.9 ns
# design: ORFS block psg_blk
# caught by: the comparison of the generated SDC and STA scripts with params/block.yaml constraints (tests/test_block_constraints.py)
# test: tests/test_block_constraints.py::test_one_value_changed_fails_the_comparison[sdc_output_delay]
s/^(set_output_delay )0\.8 /\10.9 /
