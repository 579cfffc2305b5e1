# deliberate test bug: the block SDC's max transition 2.5074 ns written as 2.6 ns
# design: ORFS block psg_blk
# caught by: the comparison of the generated SDC and STA scripts with params/block.yaml constraints (tests/test_block_constraints.py)
# test: tests/test_block_constraints.py::test_one_value_changed_fails_the_comparison[sdc_max_transition]
s/^(set_max_transition )2\.5074 /\12.6 /
