# deliberate test bug: inputs A and MODE of the control gate swapped: the pin labels A and MODE trade places, the wires stay (two pins connected the wrong way round)
# design: leaf psg_ctrl_gate
# caught by: kit LVS of the slice's context row (between taps when it has none of its own) against the original schematic
# test: tests/test_damage.py::test_damage_is_caught[7_ctrl_inputs_swapped]
# Run as: python 7_ctrl_inputs_swapped.py IN.gds OUT.gds psg_ctrl_gate
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import faults  # noqa: E402
import gds_edits  # noqa: E402

faults.edit_gds(lambda cell: gds_edits.swap_labels(cell, "A", "MODE"))
