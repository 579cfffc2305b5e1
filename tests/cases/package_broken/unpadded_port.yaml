# A block port with neither a pad nor a reason (as when the block gains a port): the build stops.
set:
  package.unconnected: {}
expect: "block port 'FOUTB' has no pad and is not listed under 'unconnected'"
