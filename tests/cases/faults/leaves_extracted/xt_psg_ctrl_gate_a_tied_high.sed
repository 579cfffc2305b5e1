# deliberate test bug: every gate on input A of psg_ctrl_gate tied to VDD (the pin disconnected from its devices)
# design: leaf psg_ctrl_gate (Magic RC extraction of its context row)
# caught by: the control gate truth table on the extracted netlist (psg.verify.function.gate_run: CTL = A and MODE), at tt
# test: tests/test_function.py::test_ctrl_gate_fails_with_input_a_tied_high
# A device line of Magic's netlist: name, drain, gate, source, bulk, model; a gate node A or A.tN.
s/^(X\S* \S+) A(\.t[0-9]+)? (\S+ \S+ sg13_lv_[np]mos)/\1 VDD \3/
