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
- A poly resistor (netlist.Res: rppd or rhigh, drawn by draw.poly_res) sits in its row's PMOS zone
  (inside the NWell band, so its bulk is VDD), body along x, one per slot: its terminal B at the
  slot's outer end, A at the inner one. A terminal on VDD goes straight up to the VDD rail in
  Metal1; any other gets the same Via1/Metal2 riser to a Metal3 track as a device terminal. Its
  implants keep EXTB.c from a neighbour's pSD across the slot edge (a PMOS's pSD reaches pSD.c past
  its slot).
- Overlay (a row's 'resistors' key, docs/resistors.md): in a row without PMOS the resistors take
  their own x sequence in the PMOS zone, independent of the NMOS slots below them, so the row is
  max(NMOS, resistors) wide instead of the sum. Their slots keep only the resistor-to-resistor
  implant spacing; each resistor is pushed outward (or its terminal order swapped) until every
  Metal2 riser column of its terminals keeps Mn.a + Mn.b from every NMOS riser column of the row
  (risers climb past the resistor in Metal2), and its Metal1 pads keep M1.b from any NMOS gate
  strap to VDD.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from . import tech
from .draw import (POLY_RES_RULES, STRAP_W, box, frame, label, mos, mos_width, new_layout, poly_res, res_implant_y,
                   res_length, res_rules, rule_label, snap, snap_up, via2)
from .netlist import Cap, Circuit, Device, Instance, Mos, Res, split
from .params import ParamError
from .template import Template

R = tech.rule
RAILS = ("VDD", "VSS")
GATE_COL = 0.285      # Activ edge to gate-via column: strap + M1.b + half the Via1 landing
TRACK_PITCH = 0.42    # Metal3 tracks inside a slice: Mn.a + Mn.b (0.41) on the 5 nm grid, rounded up
END_CHANNEL_PITCH = 0.48
LANDING = 0.145      # half length of a Via2's Metal3 landing on a track: Vn.a/2 + Vn.c1
MIN_TRACK = 0.725    # shortest Metal3 piece: Mn.d / Mn.a, on the grid
BRIDGE_PITCH = 0.48  # Metal4 bridges: Mn.a + Mn.b, on the 0.48 grid
PIN_GROW_MAX = 2.4   # a port's piece grows at most this far: enough for a block stub, little extra C
PIN_ACCESS = 0.96    # a port's Metal3 track runs this much past its last via, for block routing
EDGE_M3 = 0.6        # first end-channel column: landing + Mn.b/2 from the cell edge
RES_MODELS_DRAWN = tuple(POLY_RES_RULES)   # rppd, rhigh (draw.poly_res)


def res_margin() -> float:
    """Resistor implants to the slot edge: EXTB.c beyond a neighbour's pSD, which reaches pSD.c past
    its slot edge (a PMOS Activ starts at the edge)."""
    return R("EXTB_c") + R("pSD_c")


def res_margin_overlay() -> float:
    """Resistor implants to the slot edge in an overlay row (no PMOS in its zone): the neighbour is
    another resistor (or the slice's end channel), so half of the largest of EXTB.b (EXTBlock
    space), EXTB.c (EXTBlock to pSD) and pSD.b (pSD space), on the grid."""
    return snap_up(max(R("EXTB_b"), R("EXTB_c"), R("pSD_b")) / 2)


def res_margin_vertical() -> float:
    """Resistor implants to the slot edge when the body stands along y in the NMOS zone (the CML
    template): an NMOS Activ may start at the slot edge, so the larger of pSD.d (pSD to N+ Activ) and
    Sal.d (SalBlock to Activ or GatPoly)."""
    return snap_up(max(R("pSD_d"), R("Sal_d")))


def m2_clear() -> float:
    """Centre-to-centre distance two Metal2 riser columns (Mn.a wide) keep: Mn.a + Mn.b."""
    return snap_up(R("Mn_a") + R("Mn_b"))


def m1_strap_hw() -> float:
    """Half width of the Metal1 strap that ties a gate to a rail (slicegen._route)."""
    return R("Cnt_a") / 2 + R("M1_c1")


def renamed(d: Device | Cap, name: str, net) -> Device | Cap:
    """D named NAME with every net (terminals and bulk) mapped through NET."""
    if isinstance(d, Res):
        return Res(name, d.model, net(d.a), net(d.b), net(d.bulk), d.w, d.l, d.m)
    if isinstance(d, Cap):
        return Cap(name, d.model, net(d.a), net(d.b), d.w, d.l, d.m)
    return Mos(name, d.kind, net(d.d), net(d.g), net(d.s), net(d.b), d.w, d.l, d.ng, d.m)


def flatten(top: Circuit, library: dict[str, Circuit], prefix: str = "",
            capacitors: bool = False) -> list[Device | Cap]:
    """Transistors, then resistors (then, with CAPACITORS, capacitors) of TOP with subcircuits
    expanded; names 'INST.DEV', internal nets 'INST.net'. The slice generator places transistors and
    resistors; a slice's capacitors are drawn by its own module."""
    out: list[Device | Cap] = []
    for d in [*top.devices, *top.resistors, *(top.capacitors if capacitors else ())]:
        out.append(d if not prefix else renamed(d, prefix + d.name, lambda n: _n(n, prefix, top)))
    for inst in top.instances:
        sub = library[inst.subckt]
        mapping = dict(zip(sub.ports, inst.nets))
        if prefix:
            mapping = {k: _n(v, prefix, top) for k, v in mapping.items()}
        for d in flatten(sub, library, capacitors=capacitors):
            out.append(renamed(d, f"{prefix}{inst.name}.{d.name}",
                               lambda n: mapping.get(n, f"{prefix}{inst.name}.{n}")))
    return out


def flat_circuit(s) -> Circuit:
    """The schematic of slice S (a psg.cells.base.Slice) with subcircuits expanded: what the QA decks
    and the extraction's resistor and capacitor comparison count against."""
    top = s.circuit()
    lib = {c.name: c for c in s.schematic()}
    flat = flatten(top, lib, capacitors=True)
    mos, res = split(flat)
    return Circuit(top.name, list(top.ports), mos, resistors=res, capacitors=[c for c in flat if isinstance(c, Cap)])


def terminals(d: Device) -> tuple[str, ...]:
    """The nets a device's drawn terminals carry (not its bulk)."""
    return (d.a, d.b) if isinstance(d, Res) else (d.d, d.g, d.s)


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
    dev: Device
    row: int
    x0: float
    mirrored: bool
    middle: bool = False
    terms: list[Terminal] = field(default_factory=list)
    margin: float | None = None   # a resistor's implants to its slot edge (None: res_margin())
    flip: bool = False            # a resistor with A at the slot's outer end, B at the inner one
    vertical: bool = False        # a resistor standing along y in its slot (the CML template)


def slot_width(d: Device, middle: bool = False, margin: float | None = None, vertical: bool = False) -> float:
    """Left/right slots: Activ then one gate column. Middle slots: Activ centred between two gate
    columns, so a lone middle device (a tail) is its own mirror image. A resistor: its implants with
    MARGIN (default res_margin()) on both sides (its own mirror image wherever it sits); VERTICAL (body
    along y): its implants' width w + 2 res_implant_y with res_margin_vertical() on both sides."""
    if isinstance(d, Res) and vertical:
        return snap(d.w + 2 * res_implant_y(d.model) + 2 * res_margin_vertical())
    if isinstance(d, Res):
        return snap(res_length(d.l, d.model) + 2 * (res_margin() if margin is None else margin))
    return snap(mos_width(d.ng, d.l) + (4 if middle else 2) * GATE_COL)


def _row_names(r: dict) -> tuple[list, list, list, list]:
    """A row's device lists 'left', 'middle' and its overlay resistors 'resistors: {left, middle}'."""
    ov = r.get("resistors") or {}
    return list(r.get("left", [])), list(r.get("middle", [])), list(ov.get("left", [])), list(ov.get("middle", []))


def _sequence(r_left, r_middle, by_name, partners, row, axis, width_of, mk) -> list[Placed]:
    """The slot sequence of one row: LEFT from the centre outward with partners mirrored, MIDDLE
    centred in order. WIDTH_OF(dev, middle) is a slot's width, MK(dev, row, x0, mirrored, middle) a
    Placed."""
    out = []
    mw = sum(width_of(by_name[n], True) for n in r_middle)
    x = axis - mw / 2
    for n in reversed(r_left):     # from the centre outward
        sw = width_of(by_name[n], False)
        out.append(mk(by_name[n], row, snap(x - sw), False, False))
        out.append(mk(by_name[partners[n]], row, snap(2 * axis - x), True, False))
        x -= sw
    x = axis - mw / 2
    for n in r_middle:
        out.append(mk(by_name[n], row, snap(x), False, True))
        x += width_of(by_name[n], True)
    return out


def generate(cell: db.Cell, t: Template, devices: list[Mos], rows: list[dict], pins: list[str],
             partners: dict[str, str], bias_nets: tuple[str, ...] = ()) -> float:
    """Draw DEVICES placed by ROWS into CELL; returns the slice width.

    rows: [{'left': [dev, ...], 'middle': [dev, ...]}, ...] per row (0 lower, 1 upper); 'left' lists
    the left half from the outer edge toward the centre; each left device's partner (PARTNERS) is drawn
    as its mirror image on the right. A row may add 'resistors': {'left': [...], 'middle': [...]}:
    those resistors take their own x sequence in the row's PMOS zone over its NMOS devices (overlay;
    the row then holds no PMOS and no resistor in 'left'/'middle')."""
    by_name = {d.name: d for d in devices}
    placed_names = set()
    for i, r in enumerate(rows):
        left, middle, r_left, r_middle = _row_names(r)
        for n in left + middle + r_left + r_middle:
            if n not in by_name:
                raise ParamError(f"placement names device '{n}' that the schematic of {cell.name} lacks")
            placed_names.add(n)
            if n in left or n in r_left:
                if n not in partners:
                    raise ParamError(f"{cell.name}: left-half device '{n}' has no partner")
                placed_names.add(partners[n])
        if r_left or r_middle:
            for n in r_left + r_middle:
                if not isinstance(by_name[n], Res):
                    raise ParamError(f"{cell.name}: row {i} lists {n} under 'resistors' but it is not a resistor")
            for n in left + middle:
                d = by_name[n]
                if isinstance(d, Res) or d.kind != "nmos" or \
                        (n in left and by_name[partners[n]].kind != "nmos"):
                    raise ParamError(f"{cell.name}: row {i} overlays resistors on its NMOS devices, so it holds "
                                     f"no PMOS and no resistor slot: {n} (list the resistors in 'left'/"
                                     f"'middle' instead for sequential slots)")
    if t.res_vertical and any(_row_names(r)[2] or _row_names(r)[3] for r in rows):
        raise ParamError(f"{cell.name}: the template stands resistors in slots of their own: list them in "
                         f"'left'/'middle', not under 'resistors'")
    if partners:
        for r in rows:
            for n in _row_names(r)[1]:
                if isinstance(by_name[n], Mos) and by_name[n].ng % 2:
                    raise ParamError(f"{cell.name}: centre device {n} has {by_name[n].ng} fingers; a centre "
                                     f"device of a differential slice needs an even count to be its own mirror")
    missing = set(by_name) - placed_names
    if missing:
        raise ParamError(f"{cell.name}: devices not placed: {sorted(missing)}")
    for d in devices:
        if isinstance(d, Res):
            _check_res(cell.name, t, d)
            continue
        if abs(snap(d.w / d.ng) * d.ng - d.w) > 1e-9:
            raise ParamError(f"{cell.name}: device {d.name} W={d.w:g} µm in {d.ng} fingers is off the "
                             f"{tech.grid()} µm grid; choose ng so that W/ng is on it")
        if d.kind == "pmos" and t.pmos_y0 is None:
            raise ParamError(f"{cell.name}: device {d.name} is a PMOS; the template {t.source} has no PMOS zone")
        zone = (t.nmos_y0, t.nmos_y1) if d.kind == "nmos" else (t.pmos_y0, t.pmos_y1)
        if d.w / d.ng > zone[1] - zone[0] + 1e-9:
            raise ParamError(f"{cell.name}: device {d.name} finger width {d.w / d.ng:g} µm exceeds the "
                             f"{d.kind} zone height {zone[1] - zone[0]:g} µm; raise its ng")
    # nets needing a track in both halves get a bridge in an end channel
    row_of = {}
    for i, r in enumerate(rows):
        left, middle, r_left, r_middle = _row_names(r)
        for n in left + middle + r_left + r_middle:
            row_of[n] = i
            if n in left or n in r_left:
                row_of[partners[n]] = i
    nets_rows: dict[str, set] = {}
    for d in devices:
        for n in set(terminals(d)):
            nets_rows.setdefault(n, set()).add(row_of[d.name])
    for p in pins:
        nets_rows.setdefault(p, set())
    routed = [n for n in nets_rows if n not in RAILS]
    bridged = sorted(n for n in routed if len(nets_rows[n]) > 1 or
                     (n in bias_nets and nets_rows[n] == {1}))
    n_left = 0
    channel = EDGE_M3 - t.edge_keepout

    def mk_dev(d, row, x0, mirrored, middle):
        vertical = isinstance(d, Res) and t.res_vertical
        return Placed(d, row, x0, mirrored, middle=middle, vertical=vertical,
                      margin=res_margin_vertical() if vertical else None)

    def width_of(d, middle=False):
        return slot_width(d, middle, vertical=t.res_vertical)

    # overlay rows: the resistors' own sequence, relative to the axis (u = x - axis), fitted around
    # the NMOS riser columns of a dry run of the row's devices about axis 0
    overlay: dict[int, tuple[list[tuple], float]] = {}
    for i, r in enumerate(rows):
        left, middle, r_left, r_middle = _row_names(r)
        if r_left or r_middle:
            dry = _sequence(left, middle, by_name, partners, 0, 0.0, slot_width, mk_dev)   # lower-row coordinates
            overlay[i] = _overlay_res(cell.name, t, r_left, r_middle, by_name, partners, dry)
    # row widths (left half = outer edge ... centre)
    half = []
    for i, r in enumerate(rows):
        left, middle, _, _ = _row_names(r)
        lw = sum(width_of(by_name[n]) for n in left)
        mw = sum(width_of(by_name[n], True) for n in middle)
        half.append(max(lw + mw / 2, overlay[i][1] if i in overlay else 0.0))
    raw = 2 * (max(half) + channel + t.edge_keepout)
    width = snap(-(-raw // t.pitch) * t.pitch)
    axis = width / 2
    frame(cell, t, width)

    placed: list[Placed] = []
    for i, r in enumerate(rows):
        left, middle, _, _ = _row_names(r)
        placed += _sequence(left, middle, by_name, partners, i, axis, width_of, mk_dev)
        for name, u0, mirrored, middle_, flip, margin in overlay.get(i, ([], 0))[0]:
            placed.append(Placed(by_name[name], i, snap(axis + u0), mirrored, middle=middle_, margin=margin,
                                 flip=flip))
    for p in placed:
        _draw_device(cell, t, p)
    for i in overlay:                        # the drawn columns keep what the fit promised
        bad = _overlay_collisions([p for p in placed if p.row == i])
        if bad:
            raise ParamError(f"{cell.name}: row {i}: {bad[0]}")
    _close_implant_gaps(cell)
    _route(cell, t, placed, width, axis, bridged, pins, bias_nets, n_left, partners)
    return width


MAX_RES_SHIFT = 4.0     # how far (µm) an overlay resistor is pushed outward looking for clear columns


def _columns(placed: list[Placed]) -> tuple[list, list]:
    """NMOS columns of drawn (dry-run) devices: (Metal2 riser x, Metal1 gate-to-VDD strap x)."""
    m2, m1 = [], []
    for p in placed:
        if isinstance(p.dev, Res):
            continue
        for tm in p.terms:
            if tm.net not in RAILS:
                m2.append((tm.x, f"{p.dev.name} {tm.net}"))
            elif tm.kind == "gate" and tm.net == "VDD":
                m1.append((tm.x, f"{p.dev.name} gate strap to VDD"))
    return m2, m1


def _res_columns(r: Res, x0: float, margin: float, mirrored: bool, flip: bool, sw: float, g) -> list:
    """(x, net) of a resistor's two head columns in a slot at X0 (G: its geometry at implant x 0)."""
    ends = [snap(x0 + margin + e) for e in g.ends]
    nets = [r.b, r.a] if not flip else [r.a, r.b]
    if mirrored:
        ends = [snap(2 * x0 + sw - e) for e in ends]
    return list(zip(ends, nets))


def _clash(cols: list, m2: list, m1: list, pad_hx: float) -> str | None:
    """First collision of resistor head columns COLS with NMOS Metal2 riser columns M2 (a head off
    the rails has a riser) or Metal1 gate straps M1 (every head has a pad, a VDD one a strap up)."""
    for x, net in cols:
        if net not in RAILS:
            for xn, what in m2:
                if abs(x - xn) < m2_clear() - 1e-9:
                    return (f"the riser of resistor terminal {net} at x {x:g} is {abs(x - xn):.3f} µm from the "
                            f"riser of {what} (Metal2 needs {m2_clear():g})")
        for xn, what in m1:
            need = m1_strap_hw() + pad_hx + R("M1_b")
            if abs(x - xn) < need - 1e-9:
                return (f"the Metal1 pad of resistor terminal {net} at x {x:g} is {abs(x - xn):.3f} µm from "
                        f"the {what} (Metal1 needs {need:g})")
    return None


def _overlay_collisions(row: list[Placed]) -> list[str]:
    """Collisions between a drawn overlay row's resistor heads and its NMOS columns."""
    m2, m1 = _columns(row)
    out = []
    for p in row:
        if isinstance(p.dev, Res):
            g = _res_geom(p.dev)
            cols = _res_columns(p.dev, p.x0, p.margin, p.mirrored, p.flip, slot_width(p.dev, margin=p.margin), g)
            c = _clash(cols, m2, m1, g.pad[0])
            if c:
                out.append(f"resistor {p.dev.name}: {c}")
    return out


def _res_geom(r: Res):
    """A resistor's drawn geometry with its implants starting at x 0 (scratch drawing)."""
    ly = new_layout()
    return poly_res(ly.create_cell("g"), 0.0, 0.0, r.w, r.l, r.model)


def _overlay_res(cell_name: str, t: Template, r_left: list, r_middle: list, by_name: dict, partners: dict,
                 dry: list[Placed]) -> tuple[list[tuple], float]:
    """Positions (name, u0, mirrored, middle, flip, margin) relative to the axis of an overlay row's
    resistors, and the half width they take. DRY: the row's devices placed about axis 0."""
    ly = new_layout()
    scratch = ly.create_cell(f"{cell_name}$dry")
    for p in dry:
        _draw_device(scratch, t, p)
    m2, m1 = _columns(dry)
    # the NMOS Metal1 stays M1.b below the resistor pads; their GatPoly Sal.d below the SalBlock
    yc = snap((t.pmos_y0 + t.pmos_y1) / 2)
    m1_top = db.Region(scratch.shapes(ly.layer(*tech.layer("Metal1")))).bbox().to_dtype(ly.dbu).top if dry else 0.0
    for p in dry:               # the Via1 landings _route adds on the terminals
        for tm in p.terms:
            m1_top = max(m1_top, tm.y + R("V1_a") / 2 + R("V1_c1"))
    gp_top = db.Region(scratch.shapes(ly.layer(*tech.layer("GatPoly")))).bbox().to_dtype(ly.dbu).top if dry else 0.0
    m = res_margin_overlay()
    out = []
    for n in r_left + r_middle:
        rr, g = by_name[n], _res_geom(by_name[n])
        if dry and m1_top + R("M1_b") > yc - g.pad[1] + 1e-9:
            raise ParamError(f"{cell_name}: resistor {n}'s Metal1 pads (from y {yc - g.pad[1]:g}) are closer than "
                             f"M1.b to the NMOS Metal1 below (to y {m1_top:g})")
        if dry and gp_top + R("Sal_d") > yc - rr.w / 2 - R("Sal_c") + 1e-9:
            raise ParamError(f"{cell_name}: resistor {n}'s SalBlock is closer than Sal.d to the NMOS GatPoly below")
    sw = {n: slot_width(by_name[n], margin=m) for n in r_left + r_middle}
    mw = sum(sw[n] for n in r_middle)
    u = -mw / 2
    for n in r_middle:            # centred, in order: no room to move
        g = _res_geom(by_name[n])
        c = _clash(_res_columns(by_name[n], u, m, False, False, sw[n], g), m2, m1, g.pad[0])
        if c:
            raise ParamError(f"{cell_name}: centre resistor {n}: {c}; reorder the row's devices or place the "
                             f"resistor as a left/right pair")
        out.append((n, snap(u), False, True, False, m))
        u += sw[n]
    inner = -mw / 2
    step = tech.grid()
    for n in reversed(r_left):     # from the centre outward: the first clear shift, normal order first
        rr, mate, g = by_name[n], by_name[partners[n]], _res_geom(by_name[n])
        found = None
        for k in range(int(round(MAX_RES_SHIFT / step)) + 1):
            s = snap(k * step)
            x0 = snap(inner - s - sw[n])
            for flip in (False, True):
                cols = _res_columns(rr, x0, m, False, flip, sw[n], g) + \
                    _res_columns(mate, snap(-inner + s), m, True, flip, sw[n], g)
                if _clash(cols, m2, m1, g.pad[0]) is None:
                    found = (s, flip, x0)
                    break
            if found:
                break
        if found is None:
            raise ParamError(f"{cell_name}: resistor {n}: no position within {MAX_RES_SHIFT:g} µm of its place "
                             f"clears the NMOS riser columns below it; reorder the row")
        s, flip, x0 = found
        out.append((n, x0, False, False, flip, m))
        out.append((partners[n], snap(-inner + s), True, False, flip, m))
        inner = x0
    return out, -inner


def _check_res(cell_name: str, t: Template, r: Res) -> None:
    """What the generator can draw: a poly resistor of a drawn model (rppd, rhigh) in a PMOS zone
    (bulk = the NWell band, VDD), no terminal on VSS (the VSS rails are beyond the NMOS zones),
    implants inside the zone."""
    if r.model not in RES_MODELS_DRAWN:
        raise ParamError(f"{cell_name}: resistor {r.name} model {r.model} is not drawn (only {RES_MODELS_DRAWN})")
    if r.bulk != t.res_bulk:
        where = "in the NWell band" if t.res_bulk == "VDD" else "over the substrate"
        raise ParamError(f"{cell_name}: resistor {r.name} bulk {r.bulk}: resistors sit {where}, "
                         f"their bulk is {t.res_bulk}")
    if "VSS" in (r.a, r.b):
        raise ParamError(f"{cell_name}: resistor {r.name} on VSS is not supported (it sits in the PMOS zone)")
    if r.m != 1:
        raise ParamError(f"{cell_name}: resistor {r.name} m={r.m}: one resistor per slot (m=1)")
    if snap(r.w) != round(r.w, 4) or snap(r.l) != round(r.l, 4):
        raise ParamError(f"{cell_name}: resistor {r.name} w={r.w:g} l={r.l:g} µm is off the {tech.grid()} µm grid")
    k = res_rules(r.model)
    if r.w < R(k.width) - 1e-9 or r.l < R(k.length) - 1e-9:
        raise ParamError(f"{cell_name}: resistor {r.name} w={r.w:g} l={r.l:g} µm below "
                         f"{rule_label(k.width)}/{rule_label(k.length)} ({R(k.width)}/{R(k.length)} µm)")
    if t.res_vertical:
        h = res_length(r.l, r.model)
        if h > t.res_y1 - t.res_y0 + 1e-9:
            raise ParamError(f"{cell_name}: resistor {r.name} l={r.l:g} µm: standing, its implants ({h:g} µm) "
                             f"exceed the resistor zone height {t.res_y1 - t.res_y0:g} µm")
        return
    h = r.w + 2 * res_implant_y(r.model)
    if h > t.pmos_y1 - t.pmos_y0 + 1e-9:
        raise ParamError(f"{cell_name}: resistor {r.name} w={r.w:g} µm: its implants ({h:g} µm) exceed the "
                         f"PMOS zone height {t.pmos_y1 - t.pmos_y0:g} µm")


def _draw_device(cell: db.Cell, t: Template, p: Placed) -> None:
    """Draw one device in its slot (lower-row coordinates, then mirrored as needed)."""
    if isinstance(p.dev, Res):
        _draw_res(cell, t, p)
        return
    d = p.dev
    ly = cell.layout()
    tmp = ly.create_cell(f"{cell.name}$dev")
    wf = snap(d.w / d.ng)
    if d.kind == "nmos":
        y0 = t.nmos_y0
    else:   # PMOS top-aligned under the VDD rail; drawn gate-bar-up then flipped about its Activ centre
        y0 = snap(t.pmos_y1 - wf)
    m = mos(tmp, d.kind, 2 * GATE_COL if p.middle else 0.0, y0, wf, d.l, d.ng)
    flip_y = d.kind == "pmos"
    yc = y0 + wf / 2

    def fy(y):
        return snap(2 * yc - y) if flip_y else y
    ax0, ay0, ax1, ay1 = m.activ
    sw = slot_width(d, p.middle)
    gcol = snap(ax1 + GATE_COL)            # gate-via column right of the device (before mirroring)
    gy = snap((m.gate_bar_y[0] + m.gate_bar_y[1]) / 2)
    box(tmp, "Metal1", (m.gates[-1][0] + m.gates[-1][1]) / 2, m.gate_bar_y[0], gcol + 0.145, m.gate_bar_y[1])
    gcols = [gcol]
    if p.middle:                           # a second column on the left keeps the device symmetric
        gleft = snap(ax0 - GATE_COL)
        box(tmp, "Metal1", gleft - 0.145, m.gate_bar_y[0], (m.gates[0][0] + m.gates[0][1]) / 2, m.gate_bar_y[1])
        gcols.append(gleft)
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
    for gc in gcols:
        terms.append(Terminal(d.g, gc, gy, "gate", p.row))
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


def _draw_res(cell: db.Cell, t: Template, p: Placed) -> None:
    """One resistor in its slot: centred on the PMOS zone, terminal B at the slot's left (outer, for a
    left-half slot) end, A at the right (swapped when p.flip); mirrored and flipped into its row like a
    device."""
    if p.vertical:
        _draw_res_vertical(cell, t, p)
        return
    r = p.dev
    ly = cell.layout()
    tmp = ly.create_cell(f"{cell.name}$res")
    yc = snap((t.pmos_y0 + t.pmos_y1) / 2)
    margin = res_margin() if p.margin is None else p.margin
    g = poly_res(tmp, margin, yc, r.w, r.l, r.model)
    terms = []
    for x, net in zip(g.ends, (r.a, r.b) if p.flip else (r.b, r.a)):
        if net in RAILS:        # VDD (checked): Metal1 from the pad up to the rail
            box(tmp, "Metal1", x - g.pad[0], yc, x + g.pad[0], t.row_h)
        else:
            terms.append(Terminal(net, x, yc, "sd", p.row))
    sw = slot_width(r, p.middle, p.margin)
    base = db.DCplxTrans(1, 0, False, p.x0, 0)
    if p.mirrored:
        base = db.DCplxTrans(1, 0, False, p.x0 + sw, 0) * db.DCplxTrans(1, 180, True, 0, 0)
    tr = db.DCplxTrans(1, 0, True, 0, t.height) * base if p.row == 1 else base
    cell.insert(db.DCellInstArray(tmp.cell_index(), tr)).flatten()
    ly.delete_cell(tmp.cell_index())
    for term in terms:
        pt = base * db.DPoint(term.x, term.y)
        term.x, term.y = snap(pt.x), snap(pt.y)
    p.terms = terms


def _draw_res_vertical(cell: db.Cell, t: Template, p: Placed) -> None:
    """One resistor standing along y in its slot (the CML template): centred in x, its implants from the
    resistor zone's top down; the head on a rail (VDD, the top one) joins the rail in Metal1, the other
    head gets a terminal (riser to its Metal3 track like a device terminal). A slot is its own mirror
    image, so a partner is the same drawing in its own slot."""
    r = p.dev
    if (r.a in RAILS) == (r.b in RAILS):
        raise ParamError(f"resistor {r.name}: a standing resistor has one terminal on VDD and one off the rails "
                         f"({r.a}, {r.b})")
    rail, sig = (r.a, r.b) if r.a in RAILS else (r.b, r.a)
    if rail != "VDD":
        raise ParamError(f"resistor {r.name}: its rail terminal {rail} must be VDD (the head under the VDD rail)")
    ly = cell.layout()
    tmp = ly.create_cell(f"{cell.name}$res")
    g = poly_res(tmp, 0.0, 0.0, r.w, r.l, r.model)   # along x from 0, centred on y 0
    length = res_length(r.l, r.model)
    sw = slot_width(r, p.middle, vertical=True)
    xc = snap(p.x0 + sw / 2)
    y_top = t.res_y1
    # rotate by 90 degrees: (x, y) -> (-y, x); then the body's x 0..length lands on y_top - length..y_top
    rot = db.DCplxTrans(1, 0, False, xc, snap(y_top - length)) * db.DCplxTrans(1, 90, False, 0, 0)
    tr = db.DCplxTrans(1, 0, True, 0, t.height) * rot if p.row == 1 else rot
    cell.insert(db.DCellInstArray(tmp.cell_index(), tr)).flatten()
    ly.delete_cell(tmp.cell_index())
    y_lo, y_hi = (snap(y_top - length + e) for e in g.ends)      # bottom head (signal), top head (VDD)
    hx, hy = g.pad[1], g.pad[0]                                  # the pad rotated
    y0, y1 = y_hi - hy, t.row_h
    if p.row == 1:
        y0, y1 = snap(t.height - y1), snap(t.height - y0)
    box(cell, "Metal1", xc - hx, y0, xc + hx, y1)
    p.terms = [Terminal(sig, xc, y_lo, "sd", p.row)]


def _close_implant_gaps(cell: db.Cell) -> None:
    """Merge pSD of neighbouring PMOS devices whose gap is below pSD.b (a closing by pSD.b/2).
    A resistor's pSD (inside its EXTBlock) is left as drawn: its slot keeps it apart."""
    ly = cell.layout()
    li = ly.layer(*tech.layer("pSD"))
    d = int(round((R("pSD_b") / 2 + 0.005) / ly.dbu))
    region = db.Region(cell.shapes(li)).merged()
    ext = db.Region(cell.shapes(ly.layer(*tech.layer("EXTBlock"))))
    res = region.inside(ext)
    closed = (region - res).sized(d).sized(-d)
    cell.shapes(li).clear()
    cell.shapes(li).insert(closed)
    cell.shapes(li).insert(res)


def _tracks(t: Template) -> list[float]:
    """Metal3 track y positions in the lower half (the upper half mirrors them): TRACK_PITCH apart,
    Mn.b clear of the bias track, and Mn.b/2 clear of the top/bottom edge so flipped rows never meet."""
    lo = R("Mn_b") / 2 + 0.1 + 0.2          # keep-off from y = 0 (the neighbour row mirrors us)
    hi = t.row_h - R("Mn_b") / 2 - 0.1      # keep-off from the mirror line y = row_h
    if not t.bias_nets:                     # no bias track: the whole row
        return [snap(lo + k * TRACK_PITCH) for k in range(int((hi - lo) / TRACK_PITCH + 1e-9) + 1)]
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


def _net_partners(placed: list[Placed], partners: dict[str, str]) -> dict[str, str]:
    return net_mirror_map([p.dev for p in placed], partners)


def net_mirror_map(devices: list[Device], partners: dict[str, str]) -> dict[str, str]:
    """Net mirror map from the device partners: a pair's drains, gates and sources pair up (a
    resistor pair's A and B terminals). Nets whose mapping is inconsistent (e.g. a current-mirror
    load) are left unpaired."""
    by = {d.name: d for d in devices}
    cand: dict[str, set] = {}
    for a, b in partners.items():
        da, db_ = by[a], by[b]
        if isinstance(da, Res) != isinstance(db_, Res):
            raise ParamError(f"partners {a}/{b}: a resistor's partner must be a resistor")
        for na, nb in zip(terminals(da), terminals(db_)):
            cand.setdefault(na, set()).add(nb)
            cand.setdefault(nb, set()).add(na)
    out = {}
    for n, c in cand.items():
        if n in RAILS or len(c) != 1:
            continue
        m = next(iter(c))
        if m != n and len(cand.get(m, ())) == 1:
            out[n] = m
    return out


@dataclass
class Piece:
    net: str
    row: int
    xs: list
    lo: float            # clip of the track span
    hi: float
    extra: float = 0.0   # pin access
    y: float | None = None
    side: str = "A"      # 'L' / 'R' half of a mirrored pair, 'A' otherwise
    grow_lo: float = 0.0  # free track a port's piece is run out along (block access)
    grow_hi: float = 0.0

    def span(self) -> tuple[float, float]:
        x0 = max(self.lo, min(self.xs) - LANDING - self.extra)
        x1 = min(self.hi, max(self.xs) + LANDING + self.extra)
        short = MIN_TRACK - (x1 - x0)          # a lone piece must still meet Mn.d
        if short > 0:                          # grow the way the mirror image grows
            if self.side == "A":
                x0, x1 = x0 - short / 2, x1 + short / 2
            elif self.side == "L" and x1 + short <= self.hi or self.side == "R" and x0 - short < self.lo:
                x1 += short
            else:
                x0 -= short
        return (snap(x0 - self.grow_lo), snap(x1 + self.grow_hi))


def _grow_pins(pieces: dict, pins: list[str], bias_nets, mate: dict) -> None:
    """Run each port's Metal3 piece outward along its free track toward the cell edge, so the block
    router finds a Metal4 column clear of the slice's own; a pair's two pieces grow alike. Pieces
    grow one after another, each against the others as grown so far."""
    by_y: dict[float, list] = {}
    for k, pc in pieces.items():
        by_y.setdefault(pc.y, []).append(k)

    def room(k):
        pc = pieces[k]
        x0, x1 = pc.span()
        others = [pieces[o].span() for o in by_y[pc.y] if o != k]
        left = max([b for a, b in others if b <= x0] + [pc.lo - R("Mn_b")]) + R("Mn_b")
        right = min([a for a, b in others if a >= x1] + [pc.hi + R("Mn_b")]) - R("Mn_b")
        return (max(0.0, x0 - left) if pc.side in ("L", "A") else 0.0,
                max(0.0, right - x1) if pc.side in ("R", "A") else 0.0)

    done = set()
    for k in sorted(pieces):
        net, row, side = k
        if k in done or net not in pins or net in bias_nets:
            continue
        m = mate.get(net)
        twin = (m, row, {"L": "R", "R": "L", "A": "A"}[side]) if m else None
        group = [k] + ([twin] if twin in pieces and pieces[twin].y == pieces[k].y else [])
        lo, hi = room(k)
        if len(group) == 2:
            tlo, thi = room(twin)
            lo, hi = min(lo, thi), min(hi, tlo)
        if side == "A" and m:
            lo = hi = min(lo, hi)
        lo, hi = snap(min(PIN_GROW_MAX, max(0.0, lo - 0.005))), snap(min(PIN_GROW_MAX, max(0.0, hi - 0.005)))
        pieces[k].grow_lo, pieces[k].grow_hi = lo, hi
        if len(group) == 2:
            pieces[twin].grow_lo, pieces[twin].grow_hi = hi, lo
        done |= set(group)


def _route(cell, t, placed, width, axis, bridged, pins, bias_nets, n_left, partners=None):
    """Tracks per row half. A pair's nets are routed as mirror images: nets on one side each share a
    track y with their partner; nets on both sides swap tracks at the axis through a Metal4/Metal5
    crossover of equal length for both, so Metal1-Metal3 of one half mirror the other exactly."""
    lower = _tracks(t)
    halves = {0: [y for y in lower],
              1: sorted(snap(t.height - y) for y in lower + ([t.bias_y] if t.bias_nets else []))}
    groups: dict[tuple[str, int], list[Terminal]] = {}
    for p in placed:
        for term in p.terms:
            if term.net in RAILS:
                if term.kind == "gate":     # a gate tied to a rail: a Metal1 strip down/up its own
                    rail = 0.0 if term.net == "VSS" else t.row_h     # column (no via on a rail that a
                    yg = term.y                                       # flipped neighbour row shares)
                    if term.row == 1:
                        yg, rail = snap(t.height - yg), snap(t.height - rail)
                    w = R("Cnt_a") / 2 + R("M1_c1")
                    box(cell, "Metal1", term.x - w, min(yg, rail), term.x + w, max(yg, rail))
                continue
            groups.setdefault((term.net, term.row), []).append(term)
    mate = _net_partners(placed, partners or {})
    lo_edge, hi_edge = EDGE_M3 - LANDING, width - EDGE_M3 + LANDING
    gap = 0.3                                   # one-sided pieces stay this far off the axis
    pieces: dict[tuple, Piece] = {}             # (net, row, side) -> Piece; side 'L', 'R' or 'A' (all)
    requests: list[list[tuple]] = []            # pieces that share one track y
    crossovers: list[tuple] = []                # (row, A, B, g, g2, k)
    done = set()
    k_row = {0: 0, 1: 0}
    for (net, row), terms in sorted(groups.items()):
        if (net, row) in done:
            continue
        xs = [tm.x for tm in terms]
        extra = PIN_ACCESS if net in pins else 0.0
        other = mate.get(net)
        if other is None or (other, row) not in groups:
            pieces[(net, row, "A")] = Piece(net, row, xs, lo_edge, hi_edge, extra)
            requests.append([(net, row, "A")])
            done.add((net, row))
            continue
        oxs = [tm.x for tm in groups[(other, row)]]
        done |= {(net, row), (other, row)}
        if max(xs) < axis and min(oxs) > axis:
            a, b, axs, bxs = net, other, xs, oxs
        elif max(oxs) < axis and min(xs) > axis:
            a, b, axs, bxs = other, net, oxs, xs
        else:
            a, b = sorted((net, other))
            axs = [tm.x for tm in groups[(a, row)]]
            bxs = [tm.x for tm in groups[(b, row)]]
            k = k_row[0]                # crossover columns are unique across both rows
            k_row[0] += 1
            g, g2 = snap(0.48 + 0.96 * k), snap(0.96 + 0.96 * k)
            ea, eb = (PIN_ACCESS if a in pins else 0.0), (PIN_ACCESS if b in pins else 0.0)
            al = [x for x in axs if x < axis] + [snap(axis - g)]
            ar = [x for x in axs if x > axis] + [snap(axis + g2)]
            bl = [x for x in bxs if x < axis] + [snap(axis - g2)]
            br = [x for x in bxs if x > axis] + [snap(axis + g)]

            def inner(xs, col, left):
                """A piece ends at its crossover column, or, when a terminal of it sits nearer the
                axis than that column (its Via2 landing would be cut off), gap off the axis."""
                if left:
                    end = axis - col + LANDING
                    return end if all(x - LANDING <= end for x in xs) else axis - gap
                end = axis + col - LANDING
                return end if all(x + LANDING >= end for x in xs) else axis + gap
            pieces[(a, row, "L")] = Piece(a, row, al, lo_edge, inner(al, g, True), ea, side="L")
            pieces[(b, row, "R")] = Piece(b, row, br, inner(br, g, False), hi_edge, eb, side="R")
            pieces[(b, row, "L")] = Piece(b, row, bl, lo_edge, inner(bl, g2, True), eb, side="L")
            pieces[(a, row, "R")] = Piece(a, row, ar, inner(ar, g2, False), hi_edge, ea, side="R")
            requests.append([(a, row, "L"), (b, row, "R")])
            requests.append([(b, row, "L"), (a, row, "R")])
            crossovers.append((row, a, b, g, g2, k))
            continue
        ea, eb = (PIN_ACCESS if a in pins else 0.0), (PIN_ACCESS if b in pins else 0.0)
        pieces[(a, row, "L")] = Piece(a, row, axs, lo_edge, axis - gap, ea, side="L")
        pieces[(b, row, "R")] = Piece(b, row, bxs, axis + gap, hi_edge, eb, side="R")
        requests.append([(a, row, "L"), (b, row, "R")])
    # bridges between rows (nets used in both): pairs bridge on mirrored sides
    taken = [snap(axis + sgn * g) for (_, _, _, g, g2, _) in crossovers for sgn in (-1, 1)] + \
        [snap(axis + sgn * g2) for (_, _, _, g, g2, _) in crossovers for sgn in (-1, 1)]
    bridges: list[tuple] = []          # (net, x lower, x upper, lower piece, upper piece)
    nets_both = sorted({n for (n, r) in groups if (n, 1 - r) in groups} | set(bridged))
    handled = set()
    for n in nets_both:
        if n in handled:
            continue
        if n in bias_nets and (n, 0) not in groups:
            groups[(n, 0)] = []
        m = mate.get(n)
        keys0 = [k for k in pieces if k[0] == n and k[1] == 0]
        keys1 = [k for k in pieces if k[0] == n and k[1] == 1]
        if n in bias_nets and not keys0:      # the bias track itself is the lower piece
            keys0 = [("__bias__", n)]
        if not keys1 and not keys0:
            continue
        common = [s_ for s_ in ("L", "A", "R") if (n, 0, s_) in pieces and (n, 1, s_) in pieces]
        if keys0 == [("__bias__", n)]:
            k1 = keys1[0]
            x = _free_x(pieces[k1].xs, taken)
            bridges.append((n, x, x, ("__bias__", n), k1))
            taken.append(x)
            handled.add(n)
            continue
        paired = m is not None and any(k[0] == m for k in pieces)
        if common:
            side = common[0]
            k0, k1 = (n, 0, side), (n, 1, side)
            cand = sorted(set(pieces[k0].xs) | set(pieces[k1].xs), key=lambda x: abs(x - axis))
            x = _free_x(cand, taken, mirror_axis=axis if paired else None)
            links = [(n, x, x, k0, k1)]
        else:   # the net changes side between rows: Metal4 up, Metal5 across, Metal4 down
            k0 = keys0[0]
            k1 = keys1[0]
            x0 = _free_x(sorted(pieces[k0].xs, key=lambda x: abs(x - axis)), taken,
                         mirror_axis=axis if paired else None)
            x1 = _free_x(sorted(pieces[k1].xs, key=lambda x: abs(x - axis)), taken + [x0, 2 * axis - x0],
                         mirror_axis=axis if paired else None)
            links = [(n, x0, x1, k0, k1)]
        if paired:
            _, x0, x1, k0, k1 = links[0]
            mk0, mk1 = (m, 0, _mirror_side(k0[2])), (m, 1, _mirror_side(k1[2]))
            if mk0 not in pieces or mk1 not in pieces:
                raise ParamError(f"{cell.name}: nets {n}/{m} are not mirror images across the rows")
            links.append((m, snap(2 * axis - x0), snap(2 * axis - x1), mk0, mk1))
            handled |= {n, m}
        else:
            handled.add(n)
        for ln in links:
            bridges.append(ln)
            taken += [ln[1], ln[2]]
    for n, x0, x1, k0, k1 in bridges:
        if k0 in pieces:
            pieces[k0].xs.append(x0)
        if k1 in pieces:
            pieces[k1].xs.append(x1)
    # track packing: every request takes one y where all its pieces fit
    occupied: dict[float, list[tuple[float, float]]] = {}
    bridged_rows = {k for n, x0, x1, k0, k1 in bridges for k in (k0, k1)}
    for req in sorted(requests, key=lambda r: min(pieces[k].span()[0] for k in r)):
        row = req[0][1]
        net = req[0][0]
        if row == 0 and net in bias_nets and len(req) == 1:
            pieces[req[0]].y = t.bias_track_y(net)
            continue
        order = halves[row]
        if t.track_choice == "nearest":
            order = sorted(order, key=lambda y: _track_cost(y, req, pieces, groups, occupied, bridged_rows, t))
        for y in order:
            occ = occupied.setdefault(y, [])
            if all(_fits(pieces[k].span(), occ) for k in req):
                for k in req:
                    pieces[k].y = y
                    occ.append(pieces[k].span())
                break
        else:
            raise ParamError(f"{cell.name}: out of Metal3 tracks in row {row} for net {net}")
    _grow_pins(pieces, pins, bias_nets, mate)
    # draw tracks and risers
    for key, pc in pieces.items():
        net, row, side = key
        x0, x1 = pc.span()
        if not (row == 0 and net in bias_nets and pc.y == t.bias_track_y(net)):
            box(cell, "Metal3", x0, pc.y - 0.1, x1, pc.y + 0.1)
    for (net, row), terms in groups.items():
        for tm in terms:
            pc = _piece_for(pieces, net, row, tm.x, axis)
            x0, x1 = pc.span()
            if tm.x + LANDING < x0 or tm.x - LANDING > x1:
                raise ParamError(f"{cell.name}: the {net} terminal at x {tm.x:g} (row {row}) lies off its Metal3 "
                                 f"track piece {x0:g}..{x1:g}")
            ys = tm.y if row == 0 else snap(t.height - tm.y)
            _via1_only(cell, tm.x, ys, tm.kind)
            lo, hi = min(ys, pc.y) - 0.145, max(ys, pc.y) + 0.145
            if hi - lo < MIN_TRACK:            # a riser whose ends nearly meet must still meet Mn.d
                lo, hi = (lo + hi) / 2 - MIN_TRACK / 2, (lo + hi) / 2 + MIN_TRACK / 2
            box(cell, "Metal2", tm.x - 0.1, lo, tm.x + 0.1, hi)
            _via2_on_track(cell, tm.x, pc.y)
    m5_pool = sorted(set(halves[0] + halves[1]))
    m5_occ: dict[float, list] = {}

    def m5_take(x0, x1):
        span = (min(x0, x1) - 0.145, max(x0, x1) + 0.145)
        for y in m5_pool:
            occ = m5_occ.setdefault(y, [])
            if _fits(span, occ):
                occ.append(span)
                return y
        raise ParamError(f"{cell.name}: out of Metal5 crossover tracks")

    def m4(x, ya, yb):
        lo, hi = min(ya, yb) - 0.145, max(ya, yb) + 0.145
        if hi - lo < MIN_TRACK:
            lo, hi = (lo + hi) / 2 - MIN_TRACK / 2, (lo + hi) / 2 + MIN_TRACK / 2
        box(cell, "Metal4", x - 0.1, lo, x + 0.1, hi)

    for n, x0, x1, k0, k1 in bridges:
        y0 = t.bias_track_y(n) if k0 == ("__bias__", n) else pieces[k0].y
        y1 = pieces[k1].y
        _via3(cell, x0, y0)
        _via3(cell, x1, y1)
        if abs(x0 - x1) < 1e-6:
            m4(x0, y0, y1)
        else:
            ym = m5_take(x0, x1)
            for x, yt in ((x0, y0), (x1, y1)):
                _via4(cell, x, ym)
                m4(x, yt, ym)
            box(cell, "Metal5", min(x0, x1) - 0.145, ym - 0.1, max(x0, x1) + 0.145, ym + 0.1)
    for row, a, b, g, g2, k in crossovers:
        for net, xl, xr in ((a, axis - g, axis + g2), (b, axis - g2, axis + g)):
            yc = m5_take(xl, xr)
            yl, yr = pieces[(net, row, "L")].y, pieces[(net, row, "R")].y
            for x, yt in ((snap(xl), yl), (snap(xr), yr)):
                _via3(cell, x, yt)
                _via4(cell, x, yc)
                m4(x, yt, yc)
            box(cell, "Metal5", snap(xl) - 0.145, yc - 0.1, snap(xr) + 0.145, yc + 0.1)
    # pins on one Metal3 piece (left piece for a pair's first net); every net labelled
    labelled = set()
    for key in sorted(pieces, key=lambda k: (k[1], {"L": 0, "A": 1, "R": 2}[k[2]])):
        net, row, side = key
        if net in labelled or (net in bias_nets and row == 0):
            continue
        pc = pieces[key]
        x0, x1 = pc.span()
        if net in pins and net not in RAILS and net not in bias_nets:
            box(cell, "Metal3.pin", x0, pc.y - 0.1, x1, pc.y + 0.1)
        label(cell, "Metal3", net, (x0 + x1) / 2, pc.y)
        labelled.add(net)
    for net in pins:
        if net not in RAILS and net not in bias_nets and net not in labelled:
            raise ParamError(f"{cell.name}: pin {net} has no track")


def _track_cost(y: float, req: list, pieces: dict, groups: dict, occupied: dict, bridged: set,
                t: Template) -> float:
    """Wire a request's pieces would add on track Y (µm, the template's track_choice 'nearest'): the Metal2
    risers from their terminals, the Metal4 bridge to the other row for a piece that has one (it runs from
    the track to the row boundary and on), and the length along which a piece runs beside a piece on a
    neighbouring track (coupling)."""
    cost = 0.0
    for k in req:
        pc = pieces[k]
        net, row, _ = k
        for tm in groups.get((net, row), []):
            if _piece_for(pieces, net, row, tm.x, None) is pc:
                ys = tm.y if row == 0 else snap(t.height - tm.y)
                cost += abs(ys - y)
        if k in bridged:
            cost += abs(y - t.row_h)
        x0, x1 = pc.span()
        for yn in (snap(y - TRACK_PITCH), snap(y + TRACK_PITCH)):
            for a, b in occupied.get(yn, []):
                cost += max(0.0, min(x1, b) - max(x0, a))
    return cost


def _mirror_side(side: str) -> str:
    return {"L": "R", "R": "L", "A": "A"}[side]


def _fits(span, occ) -> bool:
    return all(span[1] + R("Mn_b") <= o[0] or o[1] + R("Mn_b") <= span[0] for o in occ)


def _free_x(cands, taken, mirror_axis=None) -> float:
    """A Metal4 column among CANDS clear of TAKEN (and, with MIRROR_AXIS, its mirror too)."""
    def ok(x):
        xs = [x] + ([2 * mirror_axis - x] if mirror_axis is not None else [])
        if mirror_axis is not None and abs(x - mirror_axis) < BRIDGE_PITCH / 2:
            return False
        return all(abs(a - o) >= BRIDGE_PITCH for a in xs for o in taken)
    for x in cands:
        if ok(x):
            return snap(x)
    x = cands[0] if cands else 0.0
    for step in range(1, 200):
        for c in (x - step * 0.05, x + step * 0.05):
            if ok(c):
                return snap(c)
    raise ParamError("no free Metal4 column for a bridge")


def _piece_for(pieces, net, row, x, axis) -> Piece:
    if (net, row, "A") in pieces:
        return pieces[(net, row, "A")]
    if axis is None:            # any piece of the net in the row holding x (cost estimate)
        for side in ("L", "R"):
            pc = pieces.get((net, row, side))
            if pc is not None and min(pc.xs) - LANDING <= x <= max(pc.xs) + LANDING:
                return pc
        return pieces.get((net, row, "L")) or pieces.get((net, row, "R"))
    side = "L" if x < axis else "R"
    if (net, row, side) in pieces:
        return pieces[(net, row, side)]
    return pieces[(net, row, _mirror_side(side))]


def _via2_on_track(cell, x, y):
    """Via2 from a Metal2 riser (endcap along y) onto a Metal3 track (endcap along x, the track
    itself gives the area)."""
    h = R("Vn_a") / 2
    box(cell, "Via2", x - h, y - h, x + h, y + h)
    box(cell, "Metal2", x - 0.1, y - h - R("Vn_c1"), x + 0.1, y + h + R("Vn_c1"))
    box(cell, "Metal3", x - h - R("Vn_c1"), y - 0.1, x + h + R("Vn_c1"), y + 0.1)


def _via4(cell, x, y):
    """Via4 from a Metal4 column (endcap along y) up to a Metal5 crossover (endcap along x)."""
    h = R("Vn_a") / 2
    box(cell, "Via4", x - h, y - h, x + h, y + h)
    box(cell, "Metal4", x - 0.1, y - h - R("Vn_c1"), x + 0.1, y + h + R("Vn_c1"))
    box(cell, "Metal5", x - h - R("Vn_c1"), y - 0.1, x + h + R("Vn_c1"), y + 0.1)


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
