# deliberate test bug: the block SDC's hold uncertainty 0.25 ns written as 0.0 ns
# design: ORFS block psg_blk
# caught by: the comparison of the generated SDC and STA scripts with params/block.yaml constraints (tests/test_block_constraints.py)
# test: tests/test_block_constraints.py::test_one_value_changed_fails_the_comparison[sdc_uncertainty_hold]
s/^(set_clock_uncertainty -hold )0\.25 /\10.0 /
