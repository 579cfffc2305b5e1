# deliberate test bug: every gate on VBN of psg_b_latch_d2 tied to VSS (its tail devices off)
# design: leaf psg_b_latch_d2 (Magic RC extraction of its context row)
# caught by: the operating point of the extracted latch bench (psg.benches.tail_devices and op_result: a tail device found, static supply current drawn)
# test: tests/test_function.py::test_tail_gate_on_vss_reports_no_tail_current
# A device line of Magic's netlist: name, drain, gate, source, bulk, model; a gate node VBN or VBN.tN.
s/^(X\S* \S+) VBN(\.t[0-9]+)? (\S+ \S+ sg13_lv_[np]mos)/\1 VSS \3/
