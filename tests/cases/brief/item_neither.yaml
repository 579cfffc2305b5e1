set:
  release_ecl: {what: ECL, rows: []}
