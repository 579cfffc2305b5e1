"""Test-only differential slice for the pair-symmetry deck (qa/pair_symmetry.lydrc).

Not a product cell: geometry only, on the slice template. The left half is drawn once and placed
mirrored about the vertical centre line for the right half, so an undamaged cell is a mirror
image by construction. Per half (lower-row coordinates, left half):

    lower row  input NMOS  M{A,B}: gate D / DB (Metal1 label on the gate bar), drain Q / QB,
               sources down to the VSS rail
    upper row  load NMOS   L{A,B}: gate on the bias track (gate bars meet on the centre line,
               Via1 + Metal2 riser + Via2 down to VBN), drain Q / QB, sources to the upper VSS rail
    Metal2     drain riser joining M and L drains, label Q / QB

Pairs for the deck: {"in": D/DB by gate, "load": Q/QB by drain}. `half_b` overrides the right
half's drawing parameters to make damaged copies (one finger fewer, another finger width ...).
"""
from __future__ import annotations

import klayout.db as db

from psg.cells.base import Slice
from psg.draw import box, frame, label, mos, snap, upper_row, upper_y, via1, via2
from psg.netlist import Circuit, Mos
from psg.template import Template, check_width

NAME = "qa_sym_pair"
WIDTH = 4.8                  # 10 sites
X0 = 0.48                    # Activ left edge of the left half
HALF = dict(nf=2, wf=0.5, l=0.13, load_nf=2, load_wf=0.5)
PAIRS = [{"name": "in", "nets": ["D", "DB"], "by": "gate"},
         {"name": "load", "nets": ["Q", "QB"], "by": "drain"}]


def _draw_half(cell: db.Cell, t: Template, width: float, p: dict, gate: str, drain: str) -> None:
    """Left half in lower-row coordinates; x < width/2."""
    axis = width / 2
    m = mos(cell, "nmos", X0, t.nmos_y0, p["wf"], p["l"], p["nf"])
    for c in m.sources():
        box(cell, "Metal1", c - 0.11, 0, c + 0.11, m.strap_y[1])
    gx = (m.gates[0][0] + m.gates[-1][1]) / 2
    label(cell, "Metal1", gate, gx, sum(m.gate_bar_y) / 2)
    with upper_row(cell, t) as up:
        ld = mos(up, "nmos", X0, t.nmos_y0, p["load_wf"], p["l"], p["load_nf"])
        for c in ld.sources():
            box(up, "Metal1", c - 0.11, 0, c + 0.11, ld.strap_y[1])
        gy0, gy1 = ld.gate_bar_y
        box(up, "Metal1", (ld.gates[-1][0] + ld.gates[-1][1]) / 2, gy0, axis, gy1)
    # drains: Via1 on each drain strap, Metal2 riser from the input drain up to the load drain
    yd = snap(sum(m.strap_y) / 2)
    yl = upper_y(t, snap(sum(ld.strap_y) / 2))
    xm, xl = m.drains()[0], ld.drains()[0]
    for c in m.drains():
        via1(cell, c, yd)
    for c in ld.drains():
        via1(cell, c, yl)
    if len(m.drains()) > 1:
        box(cell, "Metal2", m.drains()[0] - 0.1, yd - 0.1, m.drains()[-1] + 0.1, yd + 0.1)
    if len(ld.drains()) > 1:
        box(cell, "Metal2", ld.drains()[0] - 0.1, yl - 0.1, ld.drains()[-1] + 0.1, yl + 0.1)
    ym = t.row_h
    box(cell, "Metal2", xm - 0.1, yd, xm + 0.1, ym + 0.1)
    box(cell, "Metal2", min(xm, xl) - 0.1, ym - 0.1, max(xm, xl) + 0.1, ym + 0.1)
    box(cell, "Metal2", xl - 0.1, ym - 0.1, xl + 0.1, yl)
    label(cell, "Metal2", drain, xm, ym)


def make(half_b: dict | None = None, name: str = NAME, t: Template | None = None) -> Slice:
    from psg.template import load as load_template
    t = t or load_template()
    width = check_width(t, WIDTH, name)
    pa = dict(HALF)
    pb = dict(HALF, **(half_b or {}))
    bias = t.bias_nets[0]

    def draw(cell: db.Cell, t: Template) -> None:
        frame(cell, t, width)
        ly = cell.layout()
        for p, gate, drain, flip in ((pa, "D", "Q", False), (pb, "DB", "QB", True)):
            tmp = ly.create_cell(f"{cell.name}$half")
            _draw_half(tmp, t, width, p, gate, drain)
            tr = db.DCplxTrans(1, 180, True, width, 0) if flip else db.DCplxTrans()
            cell.insert(db.DCellInstArray(tmp.cell_index(), tr)).flatten()
            ly.delete_cell(tmp.cell_index())
        # load gates: the two gate bars meet on the centre line; riser down to the bias track
        probe = ly.create_cell("probe")
        g = mos(probe, "nmos", X0, t.nmos_y0, pa["load_wf"], pa["l"], pa["load_nf"]).gate_bar_y
        ly.delete_cell(probe.cell_index())
        axis, gy = width / 2, upper_y(t, snap(sum(g) / 2))
        via1(cell, axis, gy)
        by = t.bias_track_y(bias)
        box(cell, "Metal2", axis - 0.1, by, axis + 0.1, gy)
        via2(cell, axis, by)

    def circuit() -> Circuit:
        def dev(n, d, g, p, nf, wf):
            return Mos(n, "nmos", d, g, "VSS", "VSS", round(p[nf] * p[wf], 4), p["l"], p[nf])
        return Circuit(name, ["D", "DB", "Q", "QB", bias, "VDD", "VSS"], devices=[
            dev("MA", "Q", "D", pa, "nf", "wf"), dev("MB", "QB", "DB", pb, "nf", "wf"),
            dev("LA", "Q", bias, pa, "load_nf", "load_wf"), dev("LB", "QB", bias, pb, "load_nf", "load_wf"),
        ], comment="test-only mirror-image pair (tests/cases/sym_pair_cell.py)")

    return Slice(name, width, tapless=True, draw=draw, circuit=circuit)
