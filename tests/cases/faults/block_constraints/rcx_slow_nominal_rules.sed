# deliberate test bug: the slow corner's OpenRCX script extracts with the nominal rules file instead of max.magic
# design: ORFS block psg_blk
# caught by: the comparison of the generated SDC and STA scripts with params/block.yaml constraints (tests/test_block_constraints.py)
# test: tests/test_block_constraints.py::test_one_value_changed_fails_the_comparison[rcx_slow_nominal_rules]
s/^(extract_parasitics -ext_model_file .*\/)ihp-sg13g2\.max\.magic\.rules$/\1IHP_rcx_patterns.rules/
