"""Assemble a block from abutted slices: one row, taps by the tap policy, the bias track continuous,
signal nets routed over the cells (Metal4 stubs from each slice's Metal3 pin up to Metal5 tracks).

Inside a slice Metal1–Metal3 (and Metal4 bridges) are the slice's own; between slices the block uses
Metal4 vertical stubs and Metal5 horizontal tracks, so no slice has to know its neighbours.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from . import tech
from .cells.base import Slice
from .draw import box, label, new_layout, snap
from .layout import slice_cell
from .params import ParamError
from .template import Template

R = tech.rule
M5_PITCH = 0.42          # Mn.a + Mn.b on the 5 nm grid
STUB_PITCH = 0.42        # Metal4 stubs: Mn.a + Mn.b
RAILS = ("VDD", "VSS")


@dataclass
class Placement:
    inst: str            # instance name in the block schematic
    slice: Slice
    nets: dict[str, str]  # slice port -> block net
    x: float = 0.0
    mirrored: bool = False


def slice_pins(ly: db.Layout, cell: db.Cell) -> dict[str, list[db.DBox]]:
    """Signal pins of a slice: Metal3.pin boxes holding a Metal3.text label."""
    pin_li = ly.layer(*tech.layer("Metal3.pin"))
    txt_li = ly.layer(*tech.layer("Metal3.text"))
    boxes = [s.dbox for s in cell.shapes(pin_li).each() if s.is_box()]
    out: dict[str, list[db.DBox]] = {}
    for s in cell.shapes(txt_li).each():
        if not s.is_text():
            continue
        p = db.DPoint(s.dtext.x, s.dtext.y)
        for b in boxes:
            if b.contains(p):
                out.setdefault(s.dtext.string, []).append(b)
    return out


def _obstacles(ly: db.Layout, cell: db.Cell, trans: db.DCplxTrans, layer: str) -> list[db.DBox]:
    li = ly.layer(*tech.layer(layer))
    return [trans * s.dbox for s in cell.shapes(li).each() if s.is_box()]


def assemble(name: str, t: Template, row: list[Placement], ports: list[str], taps: Slice,
             bias_nets: tuple[str, ...] = ("VBN",), port_clearance: int = 0) -> tuple[db.Layout, db.Cell, float]:
    """Place ROW left to right (taps inserted by the tap policy), route block nets, label PORTS.

    PORT_CLEARANCE: Metal5 tracks kept free on each side of a port's track where it surely runs (the
    end, nearer the row's nearer end, of the stretch between its outermost pins, or around a lone pin),
    so a TopVia1 landing (wider than the track pitch allows) fits there: the package lands its routes
    from the pads on it."""
    ly = new_layout()
    top = ly.create_cell(name)
    # a row with slices of the CML template (no bias track, VBN a Metal3 pin like a signal): the bias nets
    # are routed like signals, to those pins and to every piece of the slice template's track
    routed_bias: tuple[str, ...] = ()
    if any(p.slice.template is not None and not p.slice.template.bias_nets for p in row):
        bias_nets, routed_bias = (), tuple(bias_nets)
    # tap policy over the row
    seq: list[Placement] = [Placement("TAP0", taps, {})]
    run = 0.0
    k = 1
    for p in row:
        if p.slice.tapless and run + p.slice.width > t.max_tapless_run + 1e-9:
            seq.append(Placement(f"TAP{k}", taps, {}))
            k += 1
            run = 0.0
        seq.append(p)
        run = run + p.slice.width if p.slice.tapless else 0.0
    seq.append(Placement(f"TAP{k}", taps, {}, mirrored=True))
    x = 0.0
    pins: dict[str, list[tuple[db.DBox, str]]] = {}
    obstacles: list[db.DBox] = []
    m5_cells: list[db.DBox] = []
    for p in seq:
        c = slice_cell(ly, p.slice, t)
        tr = db.DCplxTrans(1, 0, False, x, 0)
        if p.mirrored:
            tr = db.DCplxTrans(1, 0, False, x + p.slice.width, 0) * db.DCplxTrans(1, 180, True, 0, 0)
        top.insert(db.DCellInstArray(c.cell_index(), tr))
        p.x = x
        obstacles += _obstacles(ly, c, tr, "Metal4")
        m5_cells += _obstacles(ly, c, tr, "Metal5")
        for port, boxes in slice_pins(ly, c).items():
            if port in bias_nets or port in RAILS:
                continue
            if port not in p.nets and port not in routed_bias:
                raise ParamError(f"{name}: instance {p.inst} ({p.slice.name}) pin {port} is not connected")
            for b in boxes:      # a piece of a routed bias net's track in a slice without that port: the net
                pins.setdefault(p.nets.get(port, port), []).append((tr * b, p.inst))
        x = snap(x + p.slice.width)
    width = x
    routed = {n: v for n, v in pins.items() if len(v) > 1 or n in ports}
    # Metal5 tracks: left-edge packing over each net's x span
    ys = []
    y = M5_PITCH + 0.1
    while y < t.height - 0.3:
        ys.append(snap(y))
        y += M5_PITCH
    # a net's Metal5 runs between its outermost stubs, and a stub may sit anywhere along its pin
    # (0.25 in from either end), plus the 0.36 track end beyond the stub: reserve all of that.
    # (Reserving only the pin centres ± 0.6 let two nets share a track and short: CW_ONSB / OFF.)
    spans = {}
    for n, v in routed.items():
        spans[n] = (min(b.left for b, _ in v) + 0.25 - 0.36, max(b.right for b, _ in v) - 0.25 + 0.36)
    occ = {y: [(b.left, b.right) for b in m5_cells if abs(b.center().y - y) < 0.2 + R("Mn_b")] for y in ys}
    track = {}

    def free(span, y):
        return all(span[1] + R("Mn_b") <= a or b + R("Mn_b") <= span[0] for a, b in occ[y])

    def access(n):
        """Where a TopVia1 landing surely sits on port N's track, widened by its reach onto the
        neighbouring tracks: the track runs from a stub in the first pin (0.25 from its ends) 0.36
        beyond, to a stub in the last pin."""
        half = R("TV1_a") / 2 + R("TV1_c")            # the landing's half side
        reach = half + R("Mn_b")
        v = sorted((b for b, _ in routed[n]), key=lambda b: b.left)
        first, last = min(v, key=lambda b: b.right), max(v, key=lambda b: b.left)
        if first.right < last.left:
            g0, g1 = first.right - 0.25 - 0.36, last.left + 0.25 + 0.36
            if g0 <= width - g1:       # the end of the stretch nearer an end of the row
                return [(g0 + half - reach, g0 + half + reach)]
            return [(g1 - half - reach, g1 - half + reach)]
        return [(b.left + 0.25 - reach, b.right - 0.25 + reach) for b in v]
    jogs: dict[str, float] = {}                 # net -> x of its Metal4 jog between two tracks
    used: list[db.DBox] = list(obstacles)

    def jog_span(ya, yb):
        """The jog's Metal4 from track to track, padded to Mn.d like a short stub."""
        lo, hi = min(ya, yb) - 0.145, max(ya, yb) + 0.145
        pad = max(0.0, (R("Mn_d") / 0.2 - (hi - lo)) / 2 + 0.005)
        return snap(lo - pad), snap(hi + pad)

    def jog_box(x, ya, yb):
        lo, hi = jog_span(ya, yb)
        return db.DBox(x - 0.1, lo - 0.05, x + 0.1, hi + 0.05)

    def dogleg(n, mid):
        """When no one track is free over the net's whole span: the track left of a jog x and another
        right of it, joined by a Metal4 column at x (clear of the slices' Metal4 and of other jogs),
        x outside every pin of the net so each stub lands on one of the two. Nearest tracks first."""
        x0, x1 = spans[n]
        pins_x = [(b.left - 0.6, b.right + 0.6) for b, _ in routed[n]]
        near = sorted(ys, key=lambda y: abs(y - mid))
        x = snap(x0 + 1.0)
        while x < x1 - 1.0:
            if all(not (a <= x <= b) for a, b in pins_x):
                left, right = (x0, x + 0.36), (x - 0.36, x1)
                for ya in (y for y in near if free(left, y)):
                    for yb in (y for y in near if y != ya and free(right, y)):
                        jb = jog_box(x, ya, yb)
                        if all(not _too_close(jb, u) for u in used):
                            return x, ya, yb, left, right
            x = snap(x + 0.24)
        return None

    for n in sorted(routed, key=lambda n: spans[n][0]):
        mid = sum(b.center().y for b, _ in routed[n]) / len(routed[n])
        clear = port_clearance if n in ports else 0
        wins = access(n) if clear else []
        for y in sorted(ys, key=lambda y: abs(y - mid)):      # near its pins: short stubs
            k = ys.index(y)
            rows = [ys[j] for j in range(k - clear, k + clear + 1) if 0 <= j < len(ys) and j != k]
            if free(spans[n], y) and all(free(w, r) for r in rows for w in wins):
                track[n] = y
                occ[y].append(spans[n])
                for r in rows:
                    occ[r] += wins
                break
        else:
            found = None if clear else dogleg(n, mid)
            if found is None:
                raise ParamError(f"{name}: out of Metal5 tracks for net {n}"
                                 + (f" (a port: {clear} free track(s) each side)" if clear else ""))
            xj, ya, yb, left, right = found
            track[n] = (ya, yb)
            jogs[n] = xj
            occ[ya].append(left)
            occ[yb].append(right)
            used.append(jog_box(xj, ya, yb))
            _via(top, "Via4", "Metal4", "Metal5", xj, ya)
            _via(top, "Via4", "Metal4", "Metal5", xj, yb)
            lo, hi = jog_span(ya, yb)
            box(top, "Metal4", xj - 0.1, lo, xj + 0.1, hi)

    def track_at(n, x):
        """The Metal5 track of net N at x (left or right of its jog)."""
        t_ = track[n]
        if n not in jogs:
            return t_
        return t_[0] if x < jogs[n] else t_[1]
    # Metal4 stubs from each pin to its net's track, at an x clear of other Metal4
    stub_x: dict[str, list[tuple[float, float]]] = {}
    for n, v in routed.items():
        for b, inst in v:
            yt = track_at(n, b.center().x)
            yp = b.center().y
            lo, hi = min(yp, yt) - 0.145, max(yp, yt) + 0.145
            pad = max(0.0, (R("Mn_d") / 0.2 - (hi - lo)) / 2 + 0.005)   # a short stub still meets Mn.d
            lo, hi = snap(lo - pad), snap(hi + pad)
            y0, y1 = lo - 0.05, hi + 0.05
            cands = []
            xx = b.left + 0.25
            while xx <= b.right - 0.25 + 1e-9:
                cands.append(snap(xx))
                xx += 0.05
            cands.sort(key=lambda c: min(c - b.left, b.right - c))   # the piece's free ends first
            # then every grid column along the pin: a slice with Metal4 bridges between its rows (the CML
            # template's two-row slices) may leave a gap narrower than the 0.05 µm steps find
            fine = [snap(b.left + 0.25 + k * tech.grid()) for k in range(int((b.right - b.left - 0.5) / tech.grid()) + 1)]
            cands += sorted((c for c in fine if c not in cands), key=lambda c: min(c - b.left, b.right - c))
            for cx in cands:
                stub = db.DBox(cx - 0.1, y0, cx + 0.1, y1)
                if all(not _too_close(stub, u) for u in used):
                    break
            else:
                raise ParamError(f"{name}: no free Metal4 column for {n} at {inst}")
            used.append(stub)
            _via(top, "Via3", "Metal3", "Metal4", cx, yp)
            _via(top, "Via4", "Metal4", "Metal5", cx, yt)
            box(top, "Metal4", cx - 0.1, lo, cx + 0.1, hi)
            stub_x.setdefault(n, []).append((cx, yt))
    for n, pts in stub_x.items():
        if n in jogs:                       # each track runs from its stubs to the jog
            pts = pts + [(jogs[n], y) for y in track[n]]
        for yt in sorted({y for _, y in pts}):
            xs = [x for x, y in pts if y == yt]
            box(top, "Metal5", min(xs) - 0.36, yt - 0.1, max(xs) + 0.36, yt + 0.1)
            if n in ports:
                box(top, "Metal5.pin", min(xs) - 0.36, yt - 0.1, max(xs) + 0.36, yt + 0.1)
        x_lab, y_lab = min(pts)
        label(top, "Metal5", n, x_lab, y_lab)
    missing = [p for p in ports if p not in RAILS and p not in bias_nets and p not in stub_x]
    if missing:
        raise ParamError(f"{name}: block ports with no pin in any slice: {missing}")
    return ly, top, width


def _too_close(a: db.DBox, b: db.DBox) -> bool:
    s = R("Mn_b")
    return not (a.right + s <= b.left or b.right + s <= a.left or a.top + s <= b.bottom or b.top + s <= a.bottom)


def _via(cell, via, lower, upper, x, y):
    """A cut with endcap landings: LOWER (horizontal) along x, UPPER (vertical) along y."""
    h = R("Vn_a") / 2
    box(cell, via, x - h, y - h, x + h, y + h)
    c, c1 = R("Vn_c"), R("Vn_c1")
    if lower == "Metal3":        # pin segment on Metal3 (horizontal)
        box(cell, lower, x - h - c1, y - 0.1, x + h + c1, y + 0.1)
    else:                        # Metal4 stub (vertical)
        box(cell, lower, x - 0.1, y - h - c1, x + 0.1, y + h + c1)
    if upper == "Metal4":
        box(cell, upper, x - 0.1, y - h - c1, x + 0.1, y + h + c1)
    else:                        # Metal5 track (horizontal)
        box(cell, upper, x - h - c1, y - 0.1, x + h + c1, y + 0.1)
    del c
