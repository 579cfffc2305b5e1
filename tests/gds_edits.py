"""GDS edits that more than one planted fault makes (tests/cases/faults/*/*.py): each fault file keeps its own
header and constants and calls one of these through faults.edit_gds. Test code only; nothing in psg/ imports it.
Every function exits with an error line when it finds nothing to edit, so a fault never passes as a no-op."""
from __future__ import annotations

import sys

import klayout.db as db

from psg import tech


def _layer(ly: db.Layout, name: str) -> int:
    return ly.layer(*tech.layer(name))


def swap_labels(cell: db.Cell, a: str, b: str) -> None:
    """Pin labels A and B trade places on every layer; the wires stay (two pins connected the wrong way round)."""
    ly, n = cell.layout(), 0
    for li in ly.layer_indexes():
        for sh in cell.shapes(li).each():
            if sh.is_text() and sh.text_string in (a, b):
                sh.text_string = b if sh.text_string == a else a
                n += 1
    if n == 0:
        sys.exit(f"error: no label {a} or {b} in {cell.name}")


def bias_riser_to_vss(cell: db.Cell, net: str = "VBN", width: float = 0.2) -> None:
    """A Metal2 riser from the VSS rail (Via1) up to the bias track NET (Via2) at the template's height, in the
    first free Metal2 column from the cell's left edge (µm); the vias are the project's own helpers."""
    from psg.draw import box, via1, via2
    from psg.template import load
    y_track = load().bias_track_y(net)
    m2 = db.Region(cell.begin_shapes_rec(_layer(cell.layout(), "Metal2")))
    for i in range(200):
        x = 0.3 + 0.05 * i
        clear = db.DBox(x - width / 2 - 0.3, 0, x + width / 2 + 0.3, y_track + 0.5).to_itype(cell.layout().dbu)
        if m2.interacting(db.Region(clear)).is_empty():
            box(cell, "Metal2", x - width / 2, 0, x + width / 2, y_track)
            via1(cell, x, 0)
            via2(cell, x, y_track)
            return
    sys.exit(f"error: no free Metal2 column in {cell.name}")


def pin_riser_to_vss(cell: db.Cell, net: str = "VBN", width: float = 0.2) -> None:
    """A Metal2 riser from the VSS rail (Via1) up to the Metal3 pin of NET (Via2), in the first column inside the
    pin whose Metal2 is free from the rail up: a slice of the CML template has no bias track, its VBN is a pin."""
    from psg.draw import box, via1, via2
    ly = cell.layout()
    pins = [sh.dbox for sh in cell.shapes(_layer(ly, "Metal3.pin")).each() if sh.is_box()]
    labels = [db.DPoint(sh.dtext.x, sh.dtext.y) for sh in cell.shapes(_layer(ly, "Metal3.text")).each()
              if sh.is_text() and sh.text_string == net]
    boxes = [b for b in pins if any(b.contains(p) for p in labels)]
    if not boxes:
        sys.exit(f"error: no Metal3 pin {net} in {cell.name}")
    m2 = db.Region(cell.begin_shapes_rec(_layer(ly, "Metal2")))
    b = boxes[0]
    y = b.center().y
    x = b.left + 0.3
    while x < b.right - 0.3:
        clear = db.DBox(x - width / 2 - 0.3, 0, x + width / 2 + 0.3, y + 0.3).to_itype(ly.dbu)
        if m2.interacting(db.Region(clear)).is_empty():
            box(cell, "Metal2", x - width / 2, 0, x + width / 2, y)
            via1(cell, x, 0)
            via2(cell, x, y)
            return
        x += 0.05
    sys.exit(f"error: no free Metal2 column under the {net} pin of {cell.name}")


def move_first_signal_pad(cell: db.Cell, shift: float) -> None:
    """The package's first signal pad instance (params/package.yaml) moved SHIFT µm along its side."""
    from psg import package
    signal = {p.cell for p in package.load().pads if p.core_pin}
    for inst in cell.each_inst():
        if inst.cell.name in signal:
            t = inst.dcplx_trans
            inst.dcplx_trans = db.DCplxTrans((t * db.DVector(1, 0)) * shift) * t
            return
    sys.exit(f"error: no signal pad instance in {cell.name}")


def _full_width_track(sh: db.Shape) -> bool:
    return sh.is_box() and sh.box.left == 0


def move_bias_track(cell: db.Cell, dy: float) -> None:
    """The cell's one full-width Metal3 bias track, its pin shape and its label moved DY µm in y."""
    ly = cell.layout()
    full = [sh for sh in cell.shapes(_layer(ly, "Metal3")).each() if _full_width_track(sh)]
    if len(full) != 1:
        sys.exit(f"error: {len(full)} full-width Metal3 tracks in {cell.name}, expected 1")
    for name in ("Metal3", "Metal3.pin", "Metal3.text"):
        for sh in list(cell.shapes(_layer(ly, name)).each()):
            if sh.is_text() or _full_width_track(sh):
                sh.transform(db.Trans(0, round(dy / ly.dbu)))


def start_bias_track_at(cell: db.Cell, x0: float) -> None:
    """The full-width Metal3 bias track and its pin shape start at X0 µm instead of the cell's left edge."""
    ly, n = cell.layout(), 0
    for name in ("Metal3", "Metal3.pin"):
        for sh in list(cell.shapes(_layer(ly, name)).each()):
            if _full_width_track(sh):
                b = sh.box
                sh.box = db.Box(round(x0 / ly.dbu), b.bottom, b.right, b.top)
                n += 1
    if n == 0:
        sys.exit(f"error: no full-width Metal3 track in {cell.name}")


def cut_rail_bands(cell: db.Cell, height: float, spans: list[str], layers: tuple[str, ...],
                   inset: float = 0.0) -> None:
    """LAYERS removed in the bands of both VSS rails (y = 0 and HEIGHT, ±0.5 µm) over each span "X0:X1" (µm)
    of a flat row, INSET µm in from the span's ends."""
    ly = cell.layout()
    cut = db.Region()
    for span in spans:
        x0, x1 = (float(v) for v in span.split(":"))
        for y in (0.0, height):
            cut.insert(db.DBox(x0 + inset, y - 0.5, x1 - inset, y + 0.5).to_itype(ly.dbu))
    if not spans:
        sys.exit("error: no span X0:X1 given")
    for name in layers:
        li = _layer(ly, name)
        kept = db.Region(cell.shapes(li)) - cut
        cell.shapes(li).clear()
        cell.shapes(li).insert(kept)
