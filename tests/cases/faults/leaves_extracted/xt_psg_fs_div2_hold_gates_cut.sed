# deliberate test bug: the gates of every hold-pair device of both latches of psg_fs_div2 left floating (each on a node of its own)
# design: leaf psg_fs_div2 (Magic RC extraction of its context row)
# caught by: the ÷2 toggle check on the extracted netlist (psg.verify.function.check: every output period spans 2 clock periods), at tt and ss
# test: tests/test_function.py::test_div2_fails_with_hold_gate_cut[psg_fs_div2]
# A hold device: an NMOS with drain or source on a latch's hold node (MASTER.nh, SLAVE.nh, any Magic
# tap suffix .tN) whose gate is not a clock or a supply (the clock switch on the same node keeps its gate).
# Measured (tests/test_function.py): one floating hold device alone still lets the extracted ÷2s divide
# at the check frequency, so every hold device is cut.
/^X\S* ((MASTER|SLAVE)\.nh(\.t[0-9]+)? \S+ \S+|\S+ \S+ (MASTER|SLAVE)\.nh(\.t[0-9]+)?) \S+ sg13_lv_nmos /{
  /^X\S* \S+ (CK|CKB|VSS|VDD)(\.t[0-9]+)? /!s/^(X\S*) (\S+) \S+ /\1 \2 cut_float_\1 /
}
