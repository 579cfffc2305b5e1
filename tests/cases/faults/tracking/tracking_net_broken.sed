# deliberate test bug: one net broken in the tracking block's schematic: instance XC2's first pin (net X2) moved onto a net of its own
# design: tracking block psg_dmp8_9_sq
# caught by: kit LVS of the signed-off flat block against the copy of its schematic
# test: tests/test_tracking.py::test_tracking_block_faults[tracking_net_broken]
# applied to psg_dmp8_9_sq.cdl (make prescaler PARAMS=params/dmp8_9_sq.yaml)
/^\.SUBCKT psg_dmp8_9_sq /,/^\.ENDS/ s/^(XC2) X2 /\1 X2_broken /
