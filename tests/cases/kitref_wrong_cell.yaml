# params/kitref.yaml with a flip-flop the kit's sg13g2_stdcell library does not have (tests/test_kitref.py).
set:
  kitref.cells.ff2: sg13g2_dfrbp_9
expect: "kitref.cells: 'ff2' sg13g2_dfrbp_9 is not a cell of the kit's sg13g2_stdcell LEF"
