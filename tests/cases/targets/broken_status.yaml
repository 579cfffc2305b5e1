targets:
  - id: bad_status
    figure: a figure
    target: {op: ">=", value: 6, unit: GHz}
    how: test case
    origin: tests/cases/targets/broken_status.yaml
    status: almost
    measure: []
