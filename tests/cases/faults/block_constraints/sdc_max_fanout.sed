# deliberate test bug: the block SDC's max fanout 8 written as 9
# design: ORFS block psg_blk
# caught by: the comparison of the generated SDC and STA scripts with params/block.yaml constraints (tests/test_block_constraints.py)
# test: tests/test_block_constraints.py::test_one_value_changed_fails_the_comparison[sdc_max_fanout]
s/^(set_max_fanout )8 /\19 /
