# A row marked met whose measurement (written by the test into build/measured/case_fmax.json) misses it,
# beside a met row that its measurement meets and an open row with no measurement.
targets:
  - id: case_fmax_missed
    figure: extracted max input frequency, tt
    target: {op: ">=", value: 6, unit: GHz}
    how: test case
    origin: tests/cases/targets/met_missed.yaml
    status: met
    measure:
      - {file: build/measured/case_fmax.json, key: count, extract: max_pass_ghz, args: {filter: {corner: tt}}}
  - id: case_fmax_kept
    figure: extracted max input frequency, ss
    target: {op: ">=", value: 0.5, unit: GHz}
    how: test case
    origin: tests/cases/targets/met_missed.yaml
    status: met
    measure:
      - {file: build/measured/case_fmax.json, key: count, extract: max_pass_ghz, args: {filter: {corner: ss}}}
  - id: case_not_measured
    figure: a figure nothing measures
    target: {op: "<=", value: 20, unit: fF}
    how: test case
    origin: tests/cases/targets/met_missed.yaml
    status: open
    measure: []
