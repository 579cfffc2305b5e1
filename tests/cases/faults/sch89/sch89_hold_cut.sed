# deliberate test bug: the selective latch's hold pair gates on VSS instead of Q/QB (its feedback cut: nothing keeps L through a hold)
# design: 8/9 schematic (psg_dmp8_9, NAND window: psg/circuits/dmp.py, params/dmp8_9.yaml), netlist of the count bench
# caught by: the 8/9 count check (psg.circuits.sim.dmp_count + dmp_ok: |L - LB| >= diff_threshold through every hold; the count alone can still come out 9)
# test: tests/test_circuits.py::test_dmp_counts_8_then_9[tt-2]
# MHP and MHN are the cross-coupled hold pair of psg_sel_latch (drain, gate, source, bulk).
/^\.subckt psg_sel_latch /,/^\.ends/ s/^(XMH[PN] \S+) \S+ /\1 VSS /
