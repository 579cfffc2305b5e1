# deliberate test bug: the slow corner's STA script sets the early derate 0.95 as 1.0
# design: ORFS block psg_blk
# caught by: the comparison of the generated SDC and STA scripts with params/block.yaml constraints (tests/test_block_constraints.py)
# test: tests/test_block_constraints.py::test_one_value_changed_fails_the_comparison[sta_slow_derate_early]
s/^(set_timing_derate -early )0\.95$/\11.0/
