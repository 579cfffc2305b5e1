# deliberate test bug: a Metal1 shape moved closer than M1.b to its neighbour: the lower gate bar of the bias mirror moved 0.08 µm down, toward the source straps
# design: leaf psg_bias_mirror
# caught by: kit DRC (rule M1.b) of the slice's row
# test: tests/test_damage.py::test_damage_is_caught[5_metal1_spacing]
# Run as: python 5_metal1_spacing.py IN.gds OUT.gds psg_bias_mirror_ctx (the flat row). The gate bar's height is
# found as the project's MOS drawing places it for the mirror's parameters.
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import faults  # noqa: E402

from psg import tech  # noqa: E402
from psg.cells import bias_mirror  # noqa: E402
from psg.draw import mos, new_layout  # noqa: E402
from psg.template import load  # noqa: E402

DY = -0.08    # µm


def edit(cell):
    t, p = load(), bias_mirror.params()
    scratch = new_layout()
    probe = mos(scratch.create_cell("probe"), "nmos", 0, t.nmos_y0, p["wf"], p["l"], p["nf_ref"])
    gate_y0 = probe.gate_bar_y[0]
    m1 = cell.shapes(cell.layout().layer(*tech.layer("Metal1")))
    bars = [s for s in m1.each() if s.is_box() and abs(s.dbox.bottom - gate_y0) < 1e-6]
    if not bars:
        sys.exit("error: no gate bar found to move")
    for s in bars:
        m1.replace(s, s.dbox.moved(0, DY))


faults.edit_gds(edit)
