# deliberate test bug: the package's first signal pad moved 0.5 µm along its side (off the 1 µm pad grid)
# design: package psg_pkg8_9
# caught by: ring check (psg.package.ring_check: tiling, pad grid, pad order)
# test: tests/test_package.py::test_ring_check_catches_a_moved_pad
# Run as: python pad_moved_off_grid.py PACKAGE.gds OUT.gds TOPCELL; the signal pads are those of params/package.yaml
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import faults  # noqa: E402
import gds_edits  # noqa: E402

SHIFT = 0.5    # µm, off the 1 µm pad grid

faults.edit_gds(lambda cell: gds_edits.move_first_signal_pad(cell, SHIFT))
