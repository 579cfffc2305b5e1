# deliberate test bug: the selective latch's hold pair gates on VSS instead of L/LB in the tracking 8/9 (nothing keeps L through a hold)
# design: tracking block schematic (psg_dmp8_9_sq: params/swallow.yaml, psg/circuits/swallow.py), the wired count bench's flat netlist
# caught by: the 8/9 count check with wiring (psg.circuits.wired.count + sim.dmp_checks: |L - LB| >= diff_threshold through every hold; the count alone may still come out right)
# test: tests/test_swallow.py::test_damaged_swallow_path_fails
# SL_HP and SL_HN are the selective latch's cross-coupled hold pair (drain, gate, source, bulk).
s/^(XMSL_H[PN] \S+) \S+ /\1 VSS /
