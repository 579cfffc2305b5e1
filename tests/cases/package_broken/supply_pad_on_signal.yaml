# A supply pad given a block signal: its bondpad is a rail of the ring.
set:
  package.sides.south:
    - {pin: IOVSS, cell: sg13g2_IOPadIOVss, net: MODE}
expect: "sg13g2_IOPadIOVss is a supply pad of the kit rail 'iovss'"
