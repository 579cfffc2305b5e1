# deliberate test bug: the slow corner's STA script reads the typ corner's SPEF instead of its own
# design: ORFS block psg_blk
# caught by: the comparison of the generated SDC and STA scripts with params/block.yaml constraints (tests/test_block_constraints.py)
# test: tests/test_block_constraints.py::test_one_value_changed_fails_the_comparison[sta_slow_reads_typ_spef]
s/^(read_spef .*_)slow\.spef$/\1typ.spef/
