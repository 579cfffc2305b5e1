targets:
  - id: met_without_measure
    figure: a figure
    target: {op: ">=", value: 6, unit: GHz}
    how: test case
    origin: tests/cases/targets/broken_met_unmeasured.yaml
    status: met
    measure: []
