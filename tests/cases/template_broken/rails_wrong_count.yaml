set: {rails.nets: [VSS, VDD]}
expect: "'rails.nets' needs 3 entries"
