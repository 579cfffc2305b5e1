# deliberate test bug: the clock pins PCLK and PCLKB swapped in the package's LVS reference (the block's CLK port on PCLKB, CLKB on PCLK): the case a symmetric block could hide
# design: package psg_pkg8_9
# caught by: kit LVS (deep) of the package, kit IO cells reduced to their connectivity, judged by psg.block.judge
# test: tests/test_package.py::test_package_lvs_faults
# applied to <package>_lvs.cdl (psg.package.lvs_cdl)
/^XBLOCK / {
  s/ PCLK / @PCLK@ /
  s/ PCLKB / PCLK /
  s/ @PCLK@ / PCLKB /
}
