"""Place and route a device-level circuit on the slice template (one generator for every CML leaf).

Scheme (see docs/template.md):
- Each device sits in a row (0 = lower, 1 = upper, the mirror image in y) and in that row's NMOS or
  PMOS zone. Within a row every device owns its own x range, so Metal2 risers never collide.
- The left half of a row is listed outward-in; the right half is the mirror image about the slice's
  vertical centre line (partners drawn as exact x-mirrors); self-symmetric devices sit in the middle.
- Every source/drain column and every gate gets a Via1 + Metal2 riser to a horizontal Metal3 track of
  its net in its row's half; tracks are packed left-edge style. VSS/VDD go straight to the Metal1
  rails; the bias net uses the template's bias track. A net used in both rows gets a track in each half
  joined by a Metal2 bridge in an end channel where no device is.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from . import tech
from .draw import STRAP_W, box, frame, label, mos, mos_width, snap, via2
from .netlist import Circuit, Instance, Mos
from .params import ParamError
from .template import Template

R = tech.rule
RAILS = ("VDD", "VSS")
GATE_COL = 0.285      # Activ edge to gate-via column: strap + M1.b + half the Via1 landing
TRACK_PITCH = 0.42    # Metal3 tracks inside a slice: Mn.a + Mn.b (0.41) on the 5 nm grid, rounded up
END_CHANNEL_PITCH = 0.48
LANDING = 0.36       # half length of a Via2's Metal3 landing (Mn.d area at Mn.a width)
BRIDGE_PITCH = 0.48  # Metal4 bridges: Mn.a + Mn.b, on the 0.48 grid
PIN_ACCESS = 0.96    # a port's Metal3 track runs this much past its last via, for block routing
EDGE_M3 = 0.6        # first end-channel column: landing + Mn.b/2 from the cell edge


def flatten(top: Circuit, library: dict[str, Circuit], prefix: str = "") -> list[Mos]:
    """Devices of TOP with subcircuits expanded; names 'INST.DEV', internal nets 'INST.net'."""
    out = []
    for d in top.devices:
        out.append(d if not prefix else Mos(prefix + d.name, d.kind, *[_n(n, prefix, top) for n in (d.d, d.g, d.s, d.b)],
                                            d.w, d.l, d.ng, d.m))
    for inst in top.instances:
        sub = library[inst.subckt]
        mapping = dict(zip(sub.ports, inst.nets))
        if prefix:
            mapping = {k: _n(v, prefix, top) for k, v in mapping.items()}
        for d in flatten(sub, library):
            nets = [mapping.get(n, f"{prefix}{inst.name}.{n}") for n in (d.d, d.g, d.s, d.b)]
            out.append(Mos(f"{prefix}{inst.name}.{d.name}", d.kind, *nets, d.w, d.l, d.ng, d.m))
    return out


def _n(net, prefix, top):
    return net if net in top.ports else f"{prefix}{net}"


@dataclass
class Terminal:
    net: str
    x: float
    y: float          # lower-row coordinates
    kind: str         # 'sd' or 'gate'
    row: int


@dataclass
class Placed:
    dev: Mos
    row: int
    x0: float
    mirrored: bool
    terms: list[Terminal] = field(default_factory=list)


def slot_width(d: Mos) -> float:
    return snap(mos_width(d.ng, d.l) + 2 * GATE_COL)


def generate(cell: db.Cell, t: Template, devices: list[Mos], rows: list[dict], pins: list[str],
             partners: dict[str, str], bias_nets: tuple[str, ...] = ()) -> float:
    """Draw DEVICES placed by ROWS into CELL; returns the slice width.

    rows: [{'left': [dev, ...], 'middle': [dev, ...]}, ...] per row (0 lower, 1 upper); 'left' lists
    the left half from the outer edge toward the centre; each left device's partner (PARTNERS) is drawn
    as its mirror image on the right."""
    by_name = {d.name: d for d in devices}
    placed_names = set()
    for r in rows:
        for n in r.get("left", []) + r.get("middle", []):
            if n not in by_name:
                raise ParamError(f"placement names device '{n}' that the schematic of {cell.name} lacks")
            placed_names.add(n)
            if n in r.get("left", []):
                if n not in partners:
                    raise ParamError(f"{cell.name}: left-half device '{n}' has no partner")
                placed_names.add(partners[n])
    missing = set(by_name) - placed_names
    if missing:
        raise ParamError(f"{cell.name}: devices not placed: {sorted(missing)}")
    for d in devices:
        zone = (t.nmos_y0, t.nmos_y1) if d.kind == "nmos" else (t.pmos_y0, t.pmos_y1)
        if d.w / d.ng > zone[1] - zone[0] + 1e-9:
            raise ParamError(f"{cell.name}: device {d.name} finger width {d.w / d.ng:g} µm exceeds the "
                             f"{d.kind} zone height {zone[1] - zone[0]:g} µm; raise its ng")
    # nets needing a track in both halves get a bridge in an end channel
    row_of = {}
    for i, r in enumerate(rows):
        for n in r.get("left", []) + r.get("middle", []):
            row_of[n] = i
            if n in r.get("left", []):
                row_of[partners[n]] = i
    nets_rows: dict[str, set] = {}
    for d in devices:
        for n in {d.d, d.g, d.s}:
            nets_rows.setdefault(n, set()).add(row_of[d.name])
    for p in pins:
        nets_rows.setdefault(p, set())
    routed = [n for n in nets_rows if n not in RAILS]
    bridged = sorted(n for n in routed if len(nets_rows[n]) > 1 or
                     (n in bias_nets and nets_rows[n] == {1}))
    n_left = 0
    channel = EDGE_M3 - t.edge_keepout
    # row widths (left half = outer edge ... centre)
    half = []
    for r in rows:
        lw = sum(slot_width(by_name[n]) for n in r.get("left", []))
        mw = sum(slot_width(by_name[n]) for n in r.get("middle", []))
        half.append(lw + mw / 2)
    raw = 2 * (max(half) + channel + t.edge_keepout)
    width = snap(-(-raw // t.pitch) * t.pitch)
    axis = width / 2
    frame(cell, t, width)

    placed: list[Placed] = []
    for i, r in enumerate(rows):
        mw = sum(slot_width(by_name[n]) for n in r.get("middle", []))
        x = axis - mw / 2
        for n in reversed(r.get("left", [])):     # from the centre outward
            sw = slot_width(by_name[n])
            placed.append(Placed(by_name[n], i, snap(x - sw), False))
            placed.append(Placed(by_name[partners[n]], i, snap(2 * axis - x), True))
            x -= sw
        x = axis - mw / 2
        for n in r.get("middle", []):
            placed.append(Placed(by_name[n], i, snap(x), False))
            x += slot_width(by_name[n])
    for p in placed:
        _draw_device(cell, t, p)
    _close_implant_gaps(cell)
    _route(cell, t, placed, width, axis, bridged, pins, bias_nets, n_left)
    return width


def _draw_device(cell: db.Cell, t: Template, p: Placed) -> None:
    """Draw one device in its slot (lower-row coordinates, then mirrored as needed)."""
    d = p.dev
    ly = cell.layout()
    tmp = ly.create_cell(f"{cell.name}$dev")
    wf = snap(d.w / d.ng)
    if d.kind == "nmos":
        y0 = t.nmos_y0
    else:   # PMOS top-aligned under the VDD rail; drawn gate-bar-up then flipped about its Activ centre
        y0 = snap(t.pmos_y1 - wf)
    m = mos(tmp, d.kind, 0.0, y0, wf, d.l, d.ng)
    flip_y = d.kind == "pmos"
    yc = y0 + wf / 2

    def fy(y):
        return snap(2 * yc - y) if flip_y else y
    ax0, ay0, ax1, ay1 = m.activ
    sw = slot_width(d)
    gcol = snap(ax1 + GATE_COL)            # gate-via column right of the device (before mirroring)
    gy = snap((m.gate_bar_y[0] + m.gate_bar_y[1]) / 2)
    box(tmp, "Metal1", (m.gates[-1][0] + m.gates[-1][1]) / 2, m.gate_bar_y[0], gcol + 0.145, m.gate_bar_y[1])
    terms = []
    rail_y = 0.0 if d.kind == "nmos" else t.row_h
    for i, c in enumerate(m.cols):
        net = d.s if i % 2 == 0 else d.d
        if net in RAILS:
            if (net == "VSS") != (d.kind == "nmos"):
                raise ParamError(f"device {d.name}: {net} on a {d.kind} source/drain is not supported")
            ytop = m.strap_y[1]
            box(tmp, "Metal1", c - STRAP_W / 2, min(0.0, m.strap_y[0]) if not flip_y else m.strap_y[0], c + STRAP_W / 2,
                ytop if not flip_y else snap(2 * yc - rail_y))
        else:
            terms.append(Terminal(net, c, snap((m.strap_y[0] + m.strap_y[1]) / 2), "sd", p.row))
    terms.append(Terminal(d.g, gcol, gy, "gate", p.row))
    # place: optional x-mirror within the slot, then flip in y for PMOS, then row
    tr = db.DCplxTrans(1, 0, False, p.x0, 0)
    if p.mirrored:
        tr = db.DCplxTrans(1, 0, False, p.x0 + sw, 0) * db.DCplxTrans(1, 180, True, 0, 0)
    if flip_y:
        tr = tr * db.DCplxTrans(1, 0, True, 0, 2 * yc)
    if p.row == 1:
        tr = db.DCplxTrans(1, 0, True, 0, t.height) * tr
    inst = cell.insert(db.DCellInstArray(tmp.cell_index(), tr))
    inst.flatten()
    ly.delete_cell(tmp.cell_index())
    # terminals in lower-row coordinates (the row flip is applied when routing)
    base = db.DCplxTrans(1, 0, False, p.x0, 0)
    if p.mirrored:
        base = db.DCplxTrans(1, 0, False, p.x0 + sw, 0) * db.DCplxTrans(1, 180, True, 0, 0)
    if flip_y:
        base = base * db.DCplxTrans(1, 0, True, 0, 2 * yc)
    for term in terms:
        pt = base * db.DPoint(term.x, term.y)
        term.x, term.y = snap(pt.x), snap(pt.y)
    p.terms = terms


def _close_implant_gaps(cell: db.Cell) -> None:
    """Merge pSD of neighbouring PMOS devices whose gap is below pSD.b (a closing by pSD.b/2)."""
    ly = cell.layout()
    li = ly.layer(*tech.layer("pSD"))
    d = int(round((R("pSD_b") / 2 + 0.005) / ly.dbu))
    region = db.Region(cell.shapes(li)).merged()
    closed = region.sized(d).sized(-d)
    cell.shapes(li).clear()
    cell.shapes(li).insert(closed)


def _tracks(t: Template) -> list[float]:
    """Metal3 track y positions in the lower half (the upper half mirrors them): TRACK_PITCH apart,
    Mn.b clear of the bias track, and Mn.b/2 clear of the top/bottom edge so flipped rows never meet."""
    lo = R("Mn_b") / 2 + 0.1 + 0.2          # keep-off from y = 0 (the neighbour row mirrors us)
    hi = t.row_h - R("Mn_b") / 2 - 0.1      # keep-off from the mirror line y = row_h
    clear = t.bias_w / 2 + R("Mn_b") + 0.1
    out = []
    y = t.bias_y - clear
    while y >= lo:
        out.append(snap(y))
        y -= TRACK_PITCH
    y = t.bias_y + clear
    while y <= hi:
        out.append(snap(y))
        y += TRACK_PITCH
    return sorted(out)


def _route(cell, t, placed, width, axis, bridged, pins, bias_nets, n_left):
    lower = _tracks(t)
    halves = {0: [y for y in lower], 1: sorted(snap(t.height - y) for y in lower + [t.bias_y])}
    # terminals per (net, row)
    groups: dict[tuple[str, int], list[Terminal]] = {}
    for p in placed:
        for term in p.terms:
            if term.net in RAILS:
                if term.kind == "gate":     # a gate tied to a rail: Metal2 riser onto the rail
                    rail = 0.0 if term.net == "VSS" else t.row_h
                    yg = term.y
                    if term.row == 1:
                        yg, rail = snap(t.height - yg), snap(t.height - rail)
                    _via1_only(cell, term.x, yg, "gate")
                    h = R("V1_a") / 2
                    box(cell, "Via1", term.x - h, rail - h, term.x + h, rail + h)
                    box(cell, "Metal2", term.x - 0.1, min(yg, rail) - 0.145, term.x + 0.1, max(yg, rail) + 0.145)
                continue
            groups.setdefault((term.net, term.row), []).append(term)
    # bridges: a Metal4 column joining the net's lower and upper tracks, at an x both rows reach
    bridge_x: dict[str, float] = {}
    taken: list[float] = []
    for n in bridged:
        lo_xs = sorted(tm.x for tm in groups.get((n, 0), []))
        hi_xs = sorted(tm.x for tm in groups.get((n, 1), []))
        pool = lo_xs + hi_xs or [axis]
        both = [x for x in pool if (not lo_xs or lo_xs[0] - 1e-6 <= x <= lo_xs[-1] + 1e-6) and
                (not hi_xs or hi_xs[0] - 1e-6 <= x <= hi_xs[-1] + 1e-6)]
        cands = sorted(both or pool, key=lambda x: abs(x - axis))
        for x in cands:
            if all(abs(x - o) >= BRIDGE_PITCH for o in taken):
                break
        else:
            x = cands[0]
            while any(abs(x - o) < BRIDGE_PITCH for o in taken):
                x = snap(x + BRIDGE_PITCH)
        bridge_x[n] = x
        taken.append(x)
    for n in bridged:
        for r in (0, 1):
            groups.setdefault((n, r), [])
    # left-edge track packing per row half
    spans = {}
    for (net, row), terms in groups.items():
        xs = [tm.x for tm in terms] + ([bridge_x[net]] if net in bridge_x else [])
        if net in pins and not xs:
            xs = [axis]
        extra = PIN_ACCESS if net in pins else 0.0   # room for the block router's Metal4 stub
        spans[(net, row)] = (max(EDGE_M3 - LANDING, min(xs) - LANDING - extra),
                             min(width - EDGE_M3 + LANDING, max(xs) + LANDING + extra))
    assign: dict[tuple[str, int], float] = {}
    for row in (0, 1):
        keys = sorted([k for k in spans if k[1] == row], key=lambda k: spans[k][0])
        free_after = {y: -1e9 for y in halves[row]}
        for k in keys:
            net = k[0]
            if row == 0 and net in bias_nets:
                assign[k] = t.bias_track_y(net)
                continue
            x0, x1 = spans[k]
            for y in halves[row]:
                if free_after[y] + R("Mn_b") <= x0:
                    assign[k] = y
                    free_after[y] = x1
                    break
            else:
                raise ParamError(f"{cell.name}: out of Metal3 tracks in row {row} for net {net}")
    # draw risers, tracks, bridges
    for (net, row), terms in groups.items():
        y_t = assign[(net, row)]
        x0, x1 = spans[(net, row)]
        if not (row == 0 and net in bias_nets):
            box(cell, "Metal3", x0, y_t - 0.1, x1, y_t + 0.1)
        for tm in terms:
            ys = tm.y if row == 0 else snap(t.height - tm.y)
            _via1_only(cell, tm.x, ys, tm.kind)
            box(cell, "Metal2", tm.x - 0.1, min(ys, y_t) - 0.145, tm.x + 0.1, max(ys, y_t) + 0.145)
            via2(cell, tm.x, y_t)
    for net, x in bridge_x.items():
        y0, y1 = assign[(net, 0)], assign[(net, 1)]
        for y in (y0, y1):
            _via3(cell, x, y)
        box(cell, "Metal4", x - 0.1, min(y0, y1) - 0.145, x + 0.1, max(y0, y1) + 0.145)
    # pins: label the lower-row track (or the upper one if the net lives only there)
    for net in pins:
        if net in RAILS or net in bias_nets:
            continue
        key = (net, 0) if (net, 0) in assign else (net, 1)
        if key not in assign:
            raise ParamError(f"{cell.name}: pin {net} has no track")
        y_t = assign[key]
        x0, x1 = spans[key]
        box(cell, "Metal3.pin", x0, y_t - 0.1, x1, y_t + 0.1)
        label(cell, "Metal3", net, (x0 + x1) / 2, y_t)
    # internal nets are labelled too, so both pair halves cross-reference in LVS
    for (net, row), terms in groups.items():
        if net not in pins and row == min(r for (n, r) in groups if n == net):
            y_t = assign[(net, row)]
            x0, x1 = spans[(net, row)]
            label(cell, "Metal3", net.replace(".", "_"), (x0 + x1) / 2, y_t)


def _via3(cell, x, y):
    """Via3 from a Metal3 track (endcap along x) up to a Metal4 bridge (endcap along y)."""
    h = R("Vn_a") / 2
    box(cell, "Via3", x - h, y - h, x + h, y + h)
    box(cell, "Metal3", x - h - R("Vn_c1"), y - 0.1, x + h + R("Vn_c1"), y + 0.1)
    box(cell, "Metal4", x - 0.1, y - h - R("Vn_c1"), x + 0.1, y + h + R("Vn_c1"))


def _via1_only(cell, x, y, kind):
    """Via1 onto an existing Metal1 strap (vertical, 0.22 wide) or gate column; Metal2 landing."""
    h = R("V1_a") / 2
    box(cell, "Via1", x - h, y - h, x + h, y + h)
    box(cell, "Metal1", x - h - R("V1_c"), y - h - R("V1_c1"), x + h + R("V1_c"), y + h + R("V1_c1"))
    box(cell, "Metal2", x - 0.1, y - h - R("Vn_c1"), x + 0.1, y + h + R("Vn_c1"))
