# deliberate test bug: inputs A and MODE of the control gate swapped: the pin labels A and MODE trade places, the wires stay (two pins connected the wrong way round)
# design: leaf psg_ctrl_gate
# caught by: kit LVS of the slice's context row (between taps when it has none of its own) against the original schematic
# test: tests/test_damage.py::test_damage_is_caught[7_ctrl_inputs_swapped]
# Run as: python 7_ctrl_inputs_swapped.py IN.gds OUT.gds psg_ctrl_gate
import sys

import klayout.db as db

A, B = "A", "MODE"
src, dst, top = sys.argv[1], sys.argv[2], sys.argv[3]
ly = db.Layout()
ly.read(src)
cell = ly.cell(top)
n = 0
for li in ly.layer_indexes():
    for sh in cell.shapes(li).each():
        if sh.is_text() and sh.text_string in (A, B):
            sh.text_string = B if sh.text_string == A else A
            n += 1
if n == 0:
    sys.exit(f"no label {A} or {B} in {top}")
ly.write(dst)
print(f"{n} labels renamed")
