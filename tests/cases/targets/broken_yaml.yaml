targets:
  - id: [unclosed
