# deliberate test bug: drawn Metal3 of net Q in psg_sel_latch cut back 0.005 µm (one grid step) along the bottom edge of Q's pin shape, which stays: the LEF's rect for Q (unchanged) then lies off drawn metal
# design: leaf psg_sel_latch (a copy of the freshly drawn slice's GDS)
# caught by: LEF-vs-GDS check (psg.views.lefcheck: pin Q's rect is not covered by drawn Metal3 of net Q)
# test: tests/test_limits_views.py::test_lefcheck_drawn_metal_term_alone[bottom]
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import klayout.db as db  # noqa: E402

import faults  # noqa: E402
from psg import tech  # noqa: E402

NET, SIDE, STEP = "Q", "bottom", 0.005    # µm: the kit's grid


def cut(cell: db.Cell) -> None:
    ly = cell.layout()
    pin_li, text_li, draw_li = (ly.layer(*tech.layer(n)) for n in ("Metal3.pin", "Metal3.text", "Metal3"))
    labels = [db.Point(s.text.x, s.text.y) for s in cell.shapes(text_li).each()
              if s.is_text() and s.text_string == NET]
    pins = [p for p in db.Region(cell.shapes(pin_li)).merged().each() if any(p.inside(pt) for pt in labels)]
    if len(pins) != 1 or not pins[0].is_box():
        sys.exit(f"error: {len(pins)} Metal3 pin shapes of {NET} in {cell.name} (one box expected)")
    b, s = pins[0].bbox(), round(STEP / ly.dbu)
    strip = {"left": db.Box(b.left, b.bottom, b.left + s, b.top),
             "right": db.Box(b.right - s, b.bottom, b.right, b.top),
             "bottom": db.Box(b.left, b.bottom, b.right, b.bottom + s),
             "top": db.Box(b.left, b.top - s, b.right, b.top)}[SIDE]
    drawn = db.Region(cell.shapes(draw_li))
    if (drawn & db.Region(strip)).area() != strip.area():
        sys.exit(f"error: the {SIDE} strip of {NET}'s pin is not all drawn Metal3 of {cell.name}'s own shapes")
    cell.shapes(draw_li).clear()
    cell.shapes(draw_li).insert(drawn - db.Region(strip))


faults.edit_gds(cut)
