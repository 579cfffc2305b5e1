# The ring's side dropped.
drop: package.ring.side
expect: "package.ring: missing key 'side'"
