# deliberate test bug: both VSS rails cut over each fill of the sign-off row (Metal1, its pin shape and the Activ under it, 0.1 µm in from the fill's edges), so the probe's sources are cut off from the taps' ties
# design: leaf psg_fill_2
# caught by: kit LVS
# test: tests/test_cells.py::test_lvs_catches_broken_device_less_slice[fill_with_cut_rail]
# Run as: python FILE IN.gds OUT.gds TOPCELL HEIGHT X0:X1 [X0:X1 ...]: the flat row TOPCELL, its rail pitch HEIGHT
# and the spans (µm) of the fill slices in it; the layers are the kit's (psg.tech, from sg13g2.lyp).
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
    for y in (0.0, h):                               # the lower and the upper VSS rail
        cut.insert(db.DBox(x0 + 0.1, y - 0.5, x1 - 0.1, y + 0.5).to_itype(ly.dbu))
for name in ("Metal1", "Metal1.pin", "Activ"):
    li = ly.layer(*tech.layer(name))
    kept = db.Region(cell.shapes(li)) - cut
    cell.shapes(li).clear()
    cell.shapes(li).insert(kept)
ly.write(dst)
