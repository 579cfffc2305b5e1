# A ring whose sides cannot hold their pads.
set:
  package.ring.side: 560
expect: "leaves 200 µm between the corners"
