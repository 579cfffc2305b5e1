"""One half of the tracking swallow path's clock receiver (issue 20): psg_clk_rx_half, ports CIN, K, KWX,
VDD, VSS (psg/circuits/clock_rx.py `half`; psg_clk_rx is two of them, A and B).

The transistors and the rhigh feedback resistor are placed and routed by the slice generator from
params/layout.yaml like every leaf. The coupling capacitor (cap_cmim, draw.mim_cap) lies over them:
its Metal5 bottom plate (net g, the first inverter's gate) sits above the block router's lowest Metal5
tracks and is joined to g's Metal3 track by a Via3/Metal4/Via4 column; its TopMetal1 top plate
(CIN) reaches a Metal5 landing beside the bottom plate through a TopVia1, and that landing goes down
through Via4/Metal4/Via3 to CIN's Metal3 pin, drawn here in a free stretch of a lower-row track.

Placement rules kept for the block (psg/assemble.py: Metal5 tracks at y = 0.52 + k*0.42, Metal4 stubs
from each slice's Metal3 pins):
- the bottom plate (and its Mn.e spacing: it is wider than Mn.e_w) stays above the lowest FREE_TRACKS
  block tracks over the whole slice width, so block nets pass over the receiver there;
- every signal pin keeps a Metal4 column, clear of the slice's own Metal4 by Mn.b, from the pin down
  to the lowest block track (checked after drawing: `stub_columns`);
- TopMetal1 keeps TM1.b/2 from every cell edge and Metal5 Mn.e/2, so the slice abuts itself (and its
  flipped image in the row above) DRC clean.
"""
from __future__ import annotations

import dataclasses

import klayout.db as db

from .. import tech
from ..circuits import clock_rx, swallow
from ..draw import Mim, box, label, mim_cap, mim_enclosure, new_layout, snap, snap_up
from ..netlist import Cap, Circuit
from ..params import ParamError
from ..slicegen import EDGE_M3, LANDING, MIN_TRACK, _tracks, _via3, _via4
from ..template import Template, load as load_template
from .base import Slice
from .leaf import leaf_slice

R = tech.rule
NAME = clock_rx.HALF
FREE_TRACKS = 6          # block Metal5 tracks kept free under the bottom plate: y = 0.52 .. 2.62
PIN_MIN = 1.0            # the top net's Metal3 pin: its riser at the outer end, a block stub Mn.a + Mn.b
PIN_MAX = 2.4            # inward (slicegen.PIN_GROW_MAX: room for block stubs, little extra C)
STUB_MARGIN = 0.05       # psg/assemble.py: a stub reaches 0.05 past its via landings, steps of 0.05


def block_tracks(t: Template) -> list[float]:
    """The block router's Metal5 track centres over a slice (psg/assemble.py)."""
    from ..assemble import M5_PITCH
    ys, y = [], M5_PITCH + 0.1
    while y < t.height - 0.3:
        ys.append(snap(y))
        y += M5_PITCH
    return ys


def plate_floor(t: Template) -> float:
    """Lowest y of the bottom plate: the FREE_TRACKS-th block track's top edge plus Mn.e (the plate
    is wider than Mn.e_w and runs parallel to the track for more than Mn.e_cr)."""
    return snap_up(block_tracks(t)[FREE_TRACKS - 1] + R("Mn_a") / 2 + R("Mn_e"))


def max_cap_l(t: Template) -> float:
    """The tallest MIM (l, along y) the slice holds above the free tracks, Metal5 Mn.e/2 from the top."""
    return snap(t.height - R("Mn_e") / 2 - mim_enclosure() - (plate_floor(t) + mim_enclosure()))


def _region(cell: db.Cell, layer: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.layer(layer)))).merged()


def _dbox(x0, y0, x1, y1) -> db.Box:
    return db.DBox(x0, y0, x1, y1).to_itype(0.001)


def _free(reg: db.Region, x0, y0, x1, y1, space: float) -> bool:
    """No shape of REG closer than SPACE to the box (exactly SPACE is clear)."""
    d = space - 0.001
    return reg.interacting(db.Region(_dbox(x0 - d, y0 - d, x1 + d, y1 + d))).is_empty()


def _net_pieces(cell: db.Cell, net: str) -> list[db.DBox]:
    """Bounding boxes of the merged Metal3 shapes that carry NET's label (the slice generator labels
    each net once, on one of its track pieces)."""
    ly = cell.layout()
    m3 = _region(cell, "Metal3")
    out = []
    for s in cell.shapes(ly.layer(*tech.layer("Metal3.text"))).each():
        if s.is_text() and s.text.string == net:
            p = db.Region(db.Box(s.text.x - 1, s.text.y - 1, s.text.x + 1, s.text.y + 1))
            out += [poly.bbox().to_dtype(ly.dbu) for poly in m3.interacting(p).each()]
    return out


def _pins(cell: db.Cell) -> dict[str, list[db.DBox]]:
    from ..assemble import slice_pins
    return slice_pins(cell.layout(), cell)


def stub_columns(cell: db.Cell, t: Template, pins: tuple[str, ...]) -> dict[str, float | None]:
    """For each signal pin: an x along its Metal3 pin where a Metal4 stub from the pin down to the
    lowest block track clears every Metal4 of the slice by Mn.b (psg/assemble.py's test), else None."""
    m4 = _region(cell, "Metal4")
    y_track = block_tracks(t)[0]
    out: dict[str, float | None] = {}
    for net, boxes in _pins(cell).items():
        if net not in pins:
            continue
        out[net] = None
        for b in boxes:
            yp = b.center().y
            lo = min(yp, y_track) - LANDING - STUB_MARGIN
            hi = max(yp, y_track) + LANDING + STUB_MARGIN
            x = b.left + 0.25
            while x <= b.right - 0.25 + 1e-9:
                if _free(m4, x - 0.1, lo, x + 0.1, hi, R("Mn_b")):
                    out[net] = snap(x)
                    break
                x += 0.05
            if out[net] is not None:
                break
    return out


@dataclasses.dataclass
class CapPlan:
    """Where the capacitor and its connections go (µm)."""
    side: str                 # 'L' or 'R': the side of the top-plate landing
    pin: tuple[float, float, float]   # top net's Metal3 pin: x0, x1, y
    riser_x: float            # Metal4 column from the pin up to the landing
    via_x: float              # TopVia1 on the Metal5 landing (joined to the riser's Via4 in Metal5)
    land_y: float             # Metal5 landing / TopVia1 centre
    mim_x0: float
    mim_y0: float
    g: tuple[float, float]    # bottom net's Via3/Metal4/Via4 column: x, track y


def _landing_half() -> float:
    """Half side of the Metal5 landing around a TopVia1 (TV1.a, TV1.c)."""
    return R("TV1_a") / 2 + R("TV1_c")


def _find_pin(cell: db.Cell, t: Template, width: float, side: str, land_y: float) -> tuple | None:
    """A free stretch of a lower-row Metal3 track at the SIDE end for the top net's pin: its riser (a
    Metal4 column free up to LAND_Y) at the outer end, the pin run inward as far as the track is free
    (PIN_MIN..PIN_MAX), so the block router's stub finds room beside the riser and beside another
    pin's stub at that pin's end. Lowest tracks first: the router takes the Metal5 track nearest the
    pin, and the lowest ones are those the capacitor leaves free."""
    m3, m4 = _region(cell, "Metal3"), _region(cell, "Metal4")
    lo_edge = EDGE_M3 - LANDING                # the generator's own tracks end there too
    step = 0.05
    for y in [v for v in _tracks(t) if abs(v - t.bias_y) > 0.2]:
        u0 = lo_edge
        while u0 + PIN_MIN < width / 2:
            ur = snap(u0 + LANDING)
            xr = ur if side == "L" else snap(width - ur)
            if _free(m4, xr - 0.1, y - LANDING, xr + 0.1, land_y + LANDING, R("Mn_b")):
                n = 0
                while n * step + PIN_MIN <= PIN_MAX + 1e-9:
                    u1 = u0 + PIN_MIN + n * step
                    a, b = (u0, u1) if side == "L" else (width - u1, width - u0)
                    if not _free(m3, a, y - 0.1, b, y + 0.1, R("Mn_b")):
                        break
                    n += 1
                if n:
                    u1 = u0 + PIN_MIN + (n - 1) * step
                    a, b = (u0, u1) if side == "L" else (width - u1, width - u0)
                    return (snap(a), snap(b), y), xr
            u0 = snap(u0 + step)
    return None


def plan(cell: db.Cell, t: Template, width: float, cap: Cap) -> CapPlan:
    """Place the capacitor over the drawn devices: the landing side with a free pin, the MIM beside the
    landing, the bottom net's column under the plate."""
    l_max = max_cap_l(t)
    if cap.l > l_max + 1e-9:
        raise ParamError(f"{cell.name}: capacitor {cap.name} l={cap.l:g} µm (along y) exceeds the {l_max:g} µm the "
                         f"slice holds above the block's lowest {FREE_TRACKS} Metal5 tracks; keep w*l, lower l")
    mim_y0 = snap(plate_floor(t) + mim_enclosure())
    half_tm1 = R("TM1_a") / 2
    land_y = snap(mim_y0 + half_tm1)              # the landing's TopMetal1 meets the top plate's bottom edge
    via_min = R("TM1_b") / 2 + half_tm1           # the landing's TopMetal1 stays TM1.b/2 off the cell edge
    problems = []
    for side in ("L", "R"):
        found = _find_pin(cell, t, width, side, land_y)
        if found is None:
            problems.append(f"{side}: no free lower-row Metal3 stretch with a Metal4 column to the landing")
            continue
        pin, xr = found
        xv = max(xr, via_min) if side == "L" else min(xr, snap(width - via_min))
        gap = _landing_half() + R("Mn_e") + mim_enclosure()
        mim_x0 = snap_up(max(xr, xv) + gap) if side == "L" else snap(min(xr, xv) - gap - cap.w)
        lim = R("Mn_e") / 2 + mim_enclosure()
        if mim_x0 < lim - 1e-9 or mim_x0 + cap.w > width - lim + 1e-9:
            problems.append(f"{side}: the MIM ({cap.w:g} µm) does not fit beside the landing at x {xv:g}")
            continue
        g = _g_column(cell, t, cap, mim_x0, mim_y0)
        if g is None:
            problems.append(f"{side}: no free Via3/Metal4/Via4 column from {cap.b}'s track into the bottom plate")
            continue
        return CapPlan(side, pin, xr, xv, land_y, mim_x0, mim_y0, g)
    raise ParamError(f"{cell.name}: capacitor {cap.name} cannot be connected: {'; '.join(problems)}")


def _g_column(cell: db.Cell, t: Template, cap: Cap, mim_x0: float, mim_y0: float) -> tuple[float, float] | None:
    """A column on the bottom net's Metal3 track, under the bottom plate, whose Metal4 clears the
    slice's Metal4 and whose top Via4 lands inside the plate."""
    m4 = _region(cell, "Metal4")
    v3 = _region(cell, "Via3")
    c = mim_enclosure()
    px0, px1 = mim_x0 - c + 0.3, mim_x0 + cap.w + c - 0.3
    y_via4_min = mim_y0 - c + 0.3
    for b in _net_pieces(cell, cap.b):
        y = snap(b.center().y)
        yv = max(y, y_via4_min)
        lo, hi = min(y, yv) - LANDING, max(y, yv) + LANDING
        if hi - lo < MIN_TRACK:
            lo, hi = (lo + hi) / 2 - MIN_TRACK / 2, (lo + hi) / 2 + MIN_TRACK / 2
        x = max(b.left + LANDING, px0)
        while x <= min(b.right - LANDING, px1) + 1e-9:
            if _free(m4, x - 0.1, lo, x + 0.1, hi, R("Mn_b")) and \
                    _free(v3, x - 0.1, y - 0.1, x + 0.1, y + 0.1, R("Vn_b")):
                return snap(x), y
            x += 0.05
    return None


def track_marks(cell: db.Cell, t: Template, x0: float, y0: float, x1: float, y1: float) -> int:
    """Metal5 box X0..X1 x Y0..Y1 drawn again as pieces the block router reads right.

    psg/assemble.py counts a slice's Metal5 shape as taking the block tracks within Mn.a + Mn.b of its
    centre only: enough for the slices' 0.2 µm crossovers, not for a 5.7 µm plate or a 0.62 µm via
    landing, which it would let a block track cross (a short) or pass closer than the spacing. So each
    block track that the box overlaps, or comes closer to than the spacing (Mn.e for a box wider than
    Mn.e_w, else Mn.b), gets a piece of the box (the same metal, drawn twice) centred near it: the
    router then sees that track taken there. Returns the number of pieces."""
    wide = min(x1 - x0, y1 - y0) > R("Mn_e_w") + 1e-9
    space = R("Mn_e") if wide else R("Mn_b")
    hw, reach = R("Mn_a") / 2, 0.2
    n = 0
    for y in block_tracks(t):
        if y + hw + space <= y0 + 1e-9 or y - hw - space >= y1 - 1e-9:
            continue
        a, b = max(y0, y - reach / 2), min(y1, y + reach / 2)
        if b - a < reach / 2:                    # the track lies beyond the box: its nearest edge
            a, b = (y0, min(y1, y0 + reach)) if y < y0 + reach / 2 else (max(y0, y1 - reach), y1)
        box(cell, "Metal5", x0, a, x1, b)
        n += 1
    return n


def draw_cap(cell: db.Cell, t: Template, width: float, cap: Cap) -> Mim:
    """The capacitor and its two connections over a drawn slice (see the module doc)."""
    p = plan(cell, t, width, cap)
    tm = R("TM1_b") / 2
    top = (max(p.mim_x0, tm), p.mim_y0, min(p.mim_x0 + cap.w, width - tm), min(p.mim_y0 + cap.l, t.height - tm))
    g = mim_cap(cell, p.mim_x0, p.mim_y0, cap.w, cap.l, top=top)
    track_marks(cell, t, *g.plate)
    # bottom net: Via3 on its track, Metal4 up into the plate, Via4
    gx, gy = p.g
    yv = max(gy, snap(g.plate[1] + 0.3))
    _via3(cell, gx, gy)
    _via4(cell, gx, yv)
    lo, hi = min(gy, yv) - LANDING, max(gy, yv) + LANDING
    if hi - lo < MIN_TRACK:
        lo, hi = (lo + hi) / 2 - MIN_TRACK / 2, (lo + hi) / 2 + MIN_TRACK / 2
    box(cell, "Metal4", gx - 0.1, lo, gx + 0.1, hi)
    # top net: Metal3 pin, Via3, Metal4 riser, Via4 + TopVia1 on a Metal5 landing, TopMetal1 to the top plate
    x0, x1, y = p.pin
    xr, yl = p.riser_x, p.land_y
    box(cell, "Metal3", x0, y - 0.1, x1, y + 0.1)
    box(cell, "Metal3.pin", x0, y - 0.1, x1, y + 0.1)
    label(cell, "Metal3", cap.a, (x0 + x1) / 2, y)
    _via3(cell, xr, y)
    _via4(cell, xr, yl)
    box(cell, "Metal4", xr - 0.1, min(y, yl) - LANDING, xr + 0.1, max(y, yl) + LANDING)
    xv, h, e = p.via_x, R("TV1_a") / 2, _landing_half()
    box(cell, "TopVia1", xv - h, yl - h, xv + h, yl + h)
    box(cell, "Metal5", min(xr, xv) - e, yl - e, max(xr, xv) + e, yl + e)
    track_marks(cell, t, min(xr, xv) - e, yl - e, max(xr, xv) + e, yl + e)
    ht = R("TM1_a") / 2
    if p.side == "L":
        box(cell, "TopMetal1", xv - ht, yl - ht, top[0] + R("TM1_a"), yl + ht)
    else:
        box(cell, "TopMetal1", top[2] - R("TM1_a"), yl - ht, xv + ht, yl + ht)
    return g


def slices(t: Template | None = None) -> dict[str, Slice]:
    t = t or load_template()

    def full() -> Circuit:
        return clock_rx.half(swallow.load().clock_rx)

    c = full()
    if len(c.capacitors) != 1:
        raise ParamError(f"{NAME}: expected one coupling capacitor, got {len(c.capacitors)}")
    cap = c.capacitors[0]
    if cap.a not in c.ports or any(cap.a in (d.d, d.g, d.s) for d in c.devices) or \
            any(cap.a in (r.a, r.b) for r in c.resistors):
        raise ParamError(f"{NAME}: the capacitor's top net {cap.a} must be a port with no other device")
    # the generator places and routes everything but the capacitor; its top net gets its pin here
    bare = dataclasses.replace(c, ports=[p for p in c.ports if p != cap.a], capacitors=[])
    base = leaf_slice(t, lambda: [bare], NAME)
    signal = tuple(p for p in c.ports if p not in ("VDD", "VSS"))

    def draw(cell: db.Cell, t: Template) -> float:
        width = base.draw(cell, t)
        draw_cap(cell, t, width, full().capacitors[0])
        stubs = stub_columns(cell, t, signal)
        blocked = [n for n, x in stubs.items() if x is None] + [n for n in signal if n not in stubs]
        if blocked:
            raise ParamError(f"{NAME}: pins {blocked} have no Metal4 column down to the block's "
                             f"lowest Metal5 track")
        return width

    scratch = new_layout()
    draw(scratch.create_cell(NAME), t)           # refuse at load what cannot be drawn
    return {NAME: Slice(NAME, base.width, base.tapless, draw, circuit=full, pairs=base.pairs)}
