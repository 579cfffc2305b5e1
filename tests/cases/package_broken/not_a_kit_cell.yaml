# A pad cell the kit's IO library does not have.
set:
  package.sides.north:
    - {pin: PMODE, cell: sg13g2_IOPadNone, net: MODE, core_pin: p2c}
    - {pin: VDD, cell: sg13g2_IOPadVdd, net: VDD}
    - {pin: IOVDD, cell: sg13g2_IOPadIOVdd, net: IOVDD}
expect: "'cell' sg13g2_IOPadNone is not a cell of the kit's sg13g2_io LEF"
