# deliberate test bug: the bias track merged onto VSS: a Metal2 riser from the VSS rail (Via1) up to the VBN track (Via2), in the first free column at the slice's left edge
# design: leaf psg_bdiv2_d2
# caught by: QA bias-track deck on the slice; kit LVS of the slice's context row (between taps when it has none of its own) against the original schematic
# test: tests/test_damage.py::test_damage_is_caught[3_bias_on_vss]
# Run as: python 3_bias_on_vss.py IN.gds OUT.gds TOPCELL (a slice, or a flat block: the riser goes in at its
# left edge). The track's height is the template's; the vias are drawn by the project's own via helpers.
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[4]))
from psg import tech  # noqa: E402
from psg.draw import box, via1, via2  # noqa: E402
from psg.template import load  # noqa: E402

src, dst, top = sys.argv[1], sys.argv[2], sys.argv[3]
ly = db.Layout()
ly.read(src)
cell = ly.cell(top)
y_track = load().bias_track_y("VBN")
m2 = db.Region(cell.begin_shapes_rec(ly.layer(*tech.layer("Metal2"))))
w = 0.2
for i in range(200):
    x = 0.3 + 0.05 * i
    riser = db.Region(db.DBox(x - w / 2 - 0.3, 0, x + w / 2 + 0.3, y_track + 0.5).to_itype(ly.dbu))
    if m2.interacting(riser).is_empty():
        box(cell, "Metal2", x - w / 2, 0, x + w / 2, y_track)
        via1(cell, x, 0)
        via2(cell, x, y_track)
        ly.write(dst)
        print(f"Metal2 riser at x={x:.2f} µm from the VSS rail to the VBN track")
        break
else:
    sys.exit(f"no free Metal2 column in {top}")
