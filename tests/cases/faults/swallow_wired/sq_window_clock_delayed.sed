# deliberate test bug: the window's clock KW/KWB reaches the window's gates through an ideal 100 ps delay, so the select and the hold come later
# design: tracking block schematic (psg_dmp8_9_sq: params/swallow.yaml, psg/circuits/swallow.py), the wired count bench's flat netlist
# caught by: the 8/9 count check with wiring (psg.circuits.wired.count: the hold walks into L's next crossing, counts 8 and 10, release margin < 0)
# test: tests/test_swallow.py::test_select_delayed_into_ls_next_crossing_fails
# The delay is bench.select_delay_case.fail_ps of params/swallow.yaml (the test checks that it is the same).
# Every gate on KW or KWB inside the window (devices CW_*) moves to KW_DLY / KWB_DLY; KW and KWB keep
# their own wiring capacitance. Each delay: a unity voltage buffer, a matched lossless 50 ohm line of
# TD, a second buffer, so the gates' own load stays on the delayed node.
s/^(XMCW_\S* \S+) KW /\1 KW_DLY /
s/^(XMCW_\S* \S+) KWB /\1 KWB_DLY /
/^\.ends \S+_wired$/i\
* ideal delay of 100 ps from KW to the gates it drives in CW_* (deliberate test bug)\
E_KW_IN KW_DIN 0 KW 0 1\
T_KW KW_DIN 0 KW_DLINE 0 Z0=50 TD=100p\
R_KW_END KW_DLINE 0 50\
E_KW_OUT KW_DLY 0 KW_DLINE 0 1\
* ideal delay of 100 ps from KWB to the gates it drives in CW_* (deliberate test bug)\
E_KWB_IN KWB_DIN 0 KWB 0 1\
T_KWB KWB_DIN 0 KWB_DLINE 0 Z0=50 TD=100p\
R_KWB_END KWB_DLINE 0 50\
E_KWB_OUT KWB_DLY 0 KWB_DLINE 0 1
