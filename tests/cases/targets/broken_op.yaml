targets:
  - id: bad_op
    figure: a figure
    target: {op: ">>", value: 6, unit: GHz}
    how: test case
    origin: tests/cases/targets/broken_op.yaml
    status: open
    measure: []
