# deliberate test bug: every tap of the sign-off row loses its p-ties (Activ and pSD in the bands of both VSS rails), so the probe's bulk is tied to nothing
# design: leaf psg_tap
# caught by: kit LVS
# test: tests/test_cells.py::test_lvs_catches_broken_device_less_slice[tap_without_substrate_ties]
# Run as: python FILE IN.gds OUT.gds TOPCELL HEIGHT X0:X1 [X0:X1 ...]: the flat row TOPCELL, its rail pitch HEIGHT
# and the spans (µm) of the tap slices in it; the layers are the kit's (psg.tech, from sg13g2.lyp).
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[4]))
import klayout.db as db  # noqa: E402

from psg import tech  # noqa: E402

src, dst, top, height, *spans = sys.argv[1:]
h = float(height)
ly = db.Layout()
ly.read(src)
cell = ly.cell(top)
cut = db.Region()
for span in spans:
    x0, x1 = (float(v) for v in span.split(":"))
    for y in (0.0, h):                               # the p-ties under the lower and the upper VSS rail
        cut.insert(db.DBox(x0, y - 0.5, x1, y + 0.5).to_itype(ly.dbu))
for name in ("Activ", "pSD"):
    li = ly.layer(*tech.layer(name))
    kept = db.Region(cell.shapes(li)) - cut
    cell.shapes(li).clear()
    cell.shapes(li).insert(kept)
ly.write(dst)
