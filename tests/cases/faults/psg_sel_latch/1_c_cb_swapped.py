# deliberate test bug: c and cb (ON/ONB) swapped on the selective latch: the pin labels ON and ONB trade places, the wires stay (two pins connected the wrong way round)
# design: leaf psg_sel_latch
# caught by: kit LVS of the slice's context row (between taps when it has none of its own) against the original schematic; extracted simulation (selective-latch bench, tt)
# test: tests/test_damage.py::test_damage_is_caught[1_c_cb_swapped]
# Run as: python 1_c_cb_swapped.py IN.gds OUT.gds psg_sel_latch
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import faults  # noqa: E402
import gds_edits  # noqa: E402

faults.edit_gds(lambda cell: gds_edits.swap_labels(cell, "ON", "ONB"))
