# The clock pad wired from a pin that is not on its core side.
set:
  package.sides.west:
    - {pin: PCLKB, cell: sg13g2_IOPadAnalog, net: CLKB, core_pin: padres}
    - {pin: PCLK, cell: sg13g2_IOPadAnalog, net: CLK, core_pin: iovdd}
    - {pin: VSS, cell: sg13g2_IOPadVss, net: VSS}
expect: "'core_pin' iovdd is not a core-side pin of sg13g2_IOPadAnalog"
