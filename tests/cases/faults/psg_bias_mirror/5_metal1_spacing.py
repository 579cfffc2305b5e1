# deliberate test bug: a Metal1 shape moved closer than M1.b to its neighbour: the lower gate bar of the bias mirror moved 0.08 µm down, toward the source straps
# design: leaf psg_bias_mirror
# caught by: kit DRC (rule M1.b) of the slice's row
# test: tests/test_damage.py::test_damage_is_caught[5_metal1_spacing]
# Run as: python 5_metal1_spacing.py IN.gds OUT.gds psg_bias_mirror_ctx (the flat row). The gate bar's height is
# found as the project's MOS drawing places it for the mirror's parameters.
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[4]))
from psg import tech  # noqa: E402
from psg.cells import bias_mirror  # noqa: E402
from psg.draw import mos, new_layout  # noqa: E402
from psg.template import load  # noqa: E402

src, dst, top = sys.argv[1], sys.argv[2], sys.argv[3]
t, p = load(), bias_mirror.params()
scratch = new_layout()
probe = mos(scratch.create_cell("probe"), "nmos", 0, t.nmos_y0, p["wf"], p["l"], p["nf_ref"])
gate_y0 = probe.gate_bar_y[0]
ly = db.Layout()
ly.read(src)
m1 = ly.cell(top).shapes(ly.layer(*tech.layer("Metal1")))
bars = [s for s in m1.each() if s.is_box() and abs(s.dbox.bottom - gate_y0) < 1e-6]
if not bars:
    sys.exit("no gate bar found to move")
for s in bars:
    m1.replace(s, s.dbox.moved(0, -0.08))
ly.write(dst)
print(f"{len(bars)} gate bar(s) at y={gate_y0:.3f} µm moved 0.08 µm down")
