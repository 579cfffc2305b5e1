targets:
  - id: bad_source
    figure: a figure
    target: {op: "==", value: 0, unit: errors}
    how: test case
    origin: tests/cases/targets/broken_source_key.yaml
    status: open
    measure:
      - {file: build/measured/x.json, kee: drc_errors}
