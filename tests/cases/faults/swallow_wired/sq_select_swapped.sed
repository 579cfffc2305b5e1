# deliberate test bug: SEL and SELB crossed at the selective latch of the tracking 8/9 (it holds except during the select pulse)
# design: tracking block schematic (psg_dmp8_9_sq: params/swallow.yaml, psg/circuits/swallow.py), the wired count bench's flat netlist
# caught by: the 8/9 count check with wiring (psg.circuits.wired.count + sim.dmp_checks: exactly 8 then 9)
# test: tests/test_swallow.py::test_damaged_swallow_path_fails
# SL_ST (track path select, gate SELB) and SL_SH (hold path select, gate SEL) of the selective latch.
s/^(XMSL_ST \S+) SELB /\1 SEL /
s/^(XMSL_SH \S+) SEL /\1 SELB /
