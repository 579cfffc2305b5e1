# deliberate test bug: CK and CKB crossed in the flip-flop bench of psg_win_ff (each clock source drives the other pin)
# design: bench of leaf psg_win_ff (its extracted flip-flop bench, psg.verify.function.ff_bench)
# caught by: the flip-flop check on the extracted netlist (psg.verify.function.ff_result: Q takes D at the CK rise), at tt
# test: tests/test_function.py::test_latch_and_ff_fail_with_clock_swapped[psg_win_ff]
# Applied to both decks of the bench (operating point and transient).
s/^VCK ck 0 /VCK ckb 0 /
s/^VCKB ckb 0 /VCKB ck 0 /
