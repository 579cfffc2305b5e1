"""GDS edits of one grid step for the QA decks' limit cases (tests/test_limits_qa.py): the planted faults of
tests/cases/faults/limits_qa/ call them through faults.edit_gds, and the test calls the same edits on both
halves of a pair at once (still an exact mirror, so at the deck's limit). Test code only; nothing in psg/
imports it. A pair half's device is found the way qa/pair_symmetry.lydrc finds it: from its net's label,
through the connect stack of psg/verify/qa.py. Every function exits with an error line when it finds nothing
to edit, so a fault never passes as a no-op."""
from __future__ import annotations

import sys

import klayout.db as db

from psg import tech
from psg.verify import qa

GRID = 0.005    # µm, the kit's grid: the least step of every edit here


def _li(ly: db.Layout, name: str) -> int:
    return ly.layer(*tech.layer(name))


def _um(ly: db.Layout, v: float) -> int:
    return round(v / ly.dbu)


class Nets:
    """The cell's connectivity as the pair deck extracts it (Activ, GatPoly, SD = Activ - GatPoly, Cont and
    the metal stack of qa._connect()), and the device islands of a pair half."""

    def __init__(self, cell: db.Cell):
        self.cell, self.ly = cell, cell.layout()
        layers = qa._layers()
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.ly, cell, []))
        names = {n for pair in qa._connect() for n in pair} | {"Activ", "GatPoly", "PolyRes"}
        self.reg = {}
        for n in sorted(names - {"SD"}):
            self.reg[n] = self.l2n.make_layer(self.ly.layer(*layers[n]), n)
        self.reg["SD"] = self.reg["Activ"] - self.reg["GatPoly"]
        self.l2n.register(self.reg["SD"], "SD")
        for r in self.reg.values():
            self.l2n.connect(r)
        for a, b in qa._connect():
            self.l2n.connect(self.reg[a], self.reg[b])
        self.l2n.extract_netlist()

    def net(self, name: str):
        """The net of the first label NAME on a metal text layer."""
        for m in qa.METALS:
            it = self.cell.begin_shapes_rec(_li(self.ly, f"{m}.text"))
            while not it.at_end():
                s = it.shape()
                if s.is_text() and s.text_string == name:
                    p = it.trans() * db.Point(s.text.x, s.text.y)
                    n = self.l2n.probe_net(self.reg[m], p)
                    if n is not None:
                        return n
                it.next()
        sys.exit(f"error: no label {name} on a metal shape of {self.cell.name}")

    def gate_island(self, name: str) -> db.Box:
        """The Activ island (one box) that carries a gate finger on net NAME."""
        gates = (self.reg["GatPoly"] & self.reg["Activ"]).merged()
        touch = gates.interacting(self.l2n.shapes_of_net(self.net(name), self.reg["GatPoly"], True))
        isl = list(self.reg["Activ"].merged().interacting(touch).each())
        if len(isl) != 1 or not isl[0].is_box():
            sys.exit(f"error: net {name} gates {len(isl)} Activ island(s) in {self.cell.name}, expected one box")
        return isl[0].bbox()

    def res_body(self, name: str) -> tuple[db.Box, db.Box]:
        """The PolyRes body of the one resistor with a head on net NAME, and that head (GatPoly)."""
        heads = self.l2n.shapes_of_net(self.net(name), self.reg["GatPoly"], True).merged() \
            .interacting(self.reg["PolyRes"])
        bodies = list(self.reg["PolyRes"].merged().interacting(heads).each())
        if len(bodies) != 1 or heads.count() != 1:
            sys.exit(f"error: net {name} has {heads.count()} resistor head(s) on {len(bodies)} bodies in "
                     f"{self.cell.name}, expected one")
        return bodies[0].bbox(), heads.bbox()


def _box_shapes(cell: db.Cell, layer: str, inside: db.Box):
    return [sh for sh in cell.shapes(_li(cell.layout(), layer)).each() if sh.is_box() and sh.box.inside(inside)]


def activ_top(cell: db.Cell, gate_net: str, d: float) -> None:
    """The Activ of the device gated by GATE_NET: its top edge D µm up (the generator grows a finger's width
    upward from the row's Activ bottom), so the finger width is D µm more."""
    isl = Nets(cell).gate_island(gate_net)
    hits = [sh for sh in cell.shapes(_li(cell.layout(), "Activ")).each() if sh.is_box() and sh.box == isl]
    if len(hits) != 1:
        sys.exit(f"error: no Activ box {isl} in {cell.name}")
    b = hits[0].box
    hits[0].box = db.Box(b.left, b.bottom, b.right, b.top + _um(cell.layout(), d))


def middle_contact(cell: db.Cell, gate_net: str) -> db.Shape:
    """The lowest Cont of the middle source/drain column of the two-finger device gated by GATE_NET."""
    isl = Nets(cell).gate_island(gate_net)
    conts = _box_shapes(cell, "Cont", isl)
    if not conts:
        sys.exit(f"error: no Cont inside the Activ gated by {gate_net} in {cell.name}")
    cols = sorted({sh.box.center().x for sh in conts})
    if len(cols) != 3:
        sys.exit(f"error: the device gated by {gate_net} has {len(cols)} contact columns, expected 3 (two fingers)")
    col = [sh for sh in conts if sh.box.center().x == cols[1]]
    return min(col, key=lambda sh: sh.box.bottom)


def move_contact(cell: db.Cell, gate_net: str, dx: float, dy: float) -> None:
    """middle_contact() of the device gated by GATE_NET moved (DX, DY) µm."""
    ly = cell.layout()
    middle_contact(cell, gate_net).transform(db.Trans(_um(ly, dx), _um(ly, dy)))


RES_LAYERS = ("PolyRes", "SalBlock", "EXTBlock", "pSD", "nSD", "GatPoly", "Cont", "Metal1")


def res_far_end(cell: db.Cell, net: str, d: float) -> None:
    """The resistor with a head on NET made D µm longer at its other end: that head, its contacts and its
    Metal1 pad move D µm away from the body (shapes wholly inside the resistor's EXTBlock), the body, its
    SalBlock, EXTBlock and implants stretch with it. Shapes that leave the EXTBlock (the wire from the pad
    on) stay."""
    ly = cell.layout()
    body, head = Nets(cell).res_body(net)
    ext = [sh.box for sh in cell.shapes(_li(ly, "EXTBlock")).each() if sh.is_box() and body.inside(sh.box)]
    if len(ext) != 1:
        sys.exit(f"error: {len(ext)} EXTBlock boxes around the resistor on {net} in {cell.name}")
    region = ext[0]
    along_y = head.top <= body.bottom or head.bottom >= body.top
    sign = 1 if (head.center().y < body.center().y if along_y else head.center().x < body.center().x) else -1
    cut = body.center().y if along_y else body.center().x
    step = sign * _um(ly, d)
    n = 0
    for name in RES_LAYERS:
        for sh in _box_shapes(cell, name, region):
            b = sh.box
            lo, hi = (b.bottom, b.top) if along_y else (b.left, b.right)
            if sign > 0 and lo >= cut or sign < 0 and hi <= cut:
                lo, hi = lo + step, hi + step           # beyond the body's middle: moved
            elif lo < cut < hi:
                lo, hi = (lo, hi + step) if sign > 0 else (lo + step, hi)      # across it: stretched
            else:
                continue
            sh.box = db.Box(b.left, lo, b.right, hi) if along_y else db.Box(lo, b.bottom, hi, b.top)
            n += 1
    if n == 0:
        sys.exit(f"error: nothing of the resistor on {net} to stretch in {cell.name}")


def track_edge(cell: db.Cell, edge: str, d: float) -> None:
    """The full-width Metal3 bias track (drawing and pin): its EDGE ('top' or 'bottom') D µm up."""
    ly, n = cell.layout(), 0
    for name in ("Metal3", "Metal3.pin"):
        for sh in list(cell.shapes(_li(ly, name)).each()):
            if sh.is_box() and sh.box.left == 0:
                b = sh.box
                dy = _um(ly, d)
                sh.box = db.Box(b.left, b.bottom + (dy if edge == "bottom" else 0),
                                b.right, b.top + (dy if edge == "top" else 0))
                n += 1
    if edge not in ("top", "bottom") or n == 0:
        sys.exit(f"error: no full-width Metal3 track in {cell.name} (edge {edge!r})")


STRAY = 0.2     # µm, side of the square stray_box() draws


def stray_box(cell: db.Cell, gate_net: str, side: str, gap: float, layer: str = "SalBlock") -> None:
    """A STRAY µm square of LAYER, GAP µm beside the Activ island gated by GATE_NET on its SIDE ('left',
    'right', 'top', 'bottom'), centred on that side; the other half of the pair gets none."""
    ly = cell.layout()
    isl = Nets(cell).gate_island(gate_net)
    g, s = _um(ly, gap), _um(ly, STRAY)
    cx, cy = isl.center().x, isl.center().y
    boxes = {"left": db.Box(isl.left - g - s, cy - s // 2, isl.left - g, cy + s // 2),
             "right": db.Box(isl.right + g, cy - s // 2, isl.right + g + s, cy + s // 2),
             "top": db.Box(cx - s // 2, isl.top + g, cx + s // 2, isl.top + g + s),
             "bottom": db.Box(cx - s // 2, isl.bottom - g - s, cx + s // 2, isl.bottom - g)}
    if side not in boxes:
        sys.exit(f"error: side {side!r} is none of {sorted(boxes)}")
    li = _li(ly, layer)
    if not db.Region(cell.begin_shapes_rec(li)).interacting(db.Region(boxes[side].enlarged(s, s))).is_empty():
        sys.exit(f"error: {layer} already drawn near the {side} of the device gated by {gate_net} in {cell.name}")
    cell.shapes(li).insert(boxes[side])


def wire_end(cell: db.Cell, net: str, layer: str, end: str, d: float) -> None:
    """The longest box of NET on LAYER (drawing; a route wire) made D µm longer at its END ('left' or 'right')."""
    ly = cell.layout()
    nets = Nets(cell)
    boxes = [p.bbox() for p in nets.l2n.shapes_of_net(nets.net(net), nets.reg[layer], True).each() if p.is_box()]
    if not boxes or end not in ("left", "right"):
        sys.exit(f"error: no {layer} box on {net} in {cell.name} (end {end!r})")
    wire = max(boxes, key=lambda b: b.width())
    hits = [sh for sh in cell.shapes(_li(ly, layer)).each() if sh.is_box() and sh.box == wire]
    if len(hits) != 1:
        sys.exit(f"error: the {layer} wire {wire} of {net} is not one drawn box in {cell.name}")
    step = _um(ly, d)
    hits[0].box = db.Box(wire.left - (step if end == "left" else 0), wire.bottom,
                         wire.right + (step if end == "right" else 0), wire.top)
