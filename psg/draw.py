"""Shared drawing primitives (klayout.db, µm in, 1 nm database unit).

Every spacing and enclosure comes from the kit's rule file through tech.rule(); the only
numbers here are how primitives compose.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from . import tech
from .template import Template

DBU = 0.001
R = tech.rule


def new_layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = DBU
    return ly


def _li(ly: db.Layout, name: str) -> int:
    l, d = tech.layer(name)
    return ly.layer(l, d)


def snap(x: float) -> float:
    g = tech.grid()
    return round(round(x / g) * g, 4)


def snap_up(x: float) -> float:
    """X rounded up to the grid."""
    g = tech.grid()
    return round(math.ceil(round(x / g, 6)) * g, 4)


def box(cell: db.Cell, layer: str, x0: float, y0: float, x1: float, y1: float) -> db.DBox:
    b = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(_li(cell.layout(), layer)).insert(b)
    return b


def label(cell: db.Cell, layer: str, net: str, x: float, y: float) -> None:
    """Net label on LAYER.text (the purpose the kit LVS reads)."""
    cell.shapes(_li(cell.layout(), f"{layer}.text")).insert(db.DText(net, db.DTrans(snap(x), snap(y))))


def pin(cell: db.Cell, layer: str, net: str, x0: float, y0: float, x1: float, y1: float) -> db.DBox:
    """Drawn shape + pin shape + label, the way kit cells carry their ports."""
    b = box(cell, layer, x0, y0, x1, y1)
    box(cell, f"{layer}.pin", x0, y0, x1, y1)
    label(cell, layer, net, b.center().x, b.center().y)
    return b


def cut_array(cell: db.Cell, layer: str, size: float, space: float,
              x0: float, y0: float, x1: float, y1: float) -> int:
    """As many SIZE cuts at SIZE+SPACE pitch as fit in the box, centred; returns the count."""
    pitch = size + space
    nx = max(0, int(math.floor((x1 - x0 + space) / pitch + 1e-9)))
    ny = max(0, int(math.floor((y1 - y0 + space) / pitch + 1e-9)))
    if nx == 0 or ny == 0:
        return 0
    ox = (x0 + x1) / 2 - (nx * pitch - space) / 2
    oy = (y0 + y1) / 2 - (ny * pitch - space) / 2
    for i in range(nx):
        for j in range(ny):
            cx, cy = snap(ox + i * pitch), snap(oy + j * pitch)
            box(cell, layer, cx, cy, cx + size, cy + size)
    return nx * ny


def via1(cell: db.Cell, x: float, y: float) -> None:
    """One Via1 at (x, y) with its Metal1/Metal2 landings (endcaps along x for M1, y for M2)."""
    v, h = R("V1_a"), R("V1_a") / 2
    box(cell, "Via1", x - h, y - h, x + h, y + h)
    box(cell, "Metal1", x - h - R("V1_c1"), y - h - R("V1_c"), x + h + R("V1_c1"), y + h + R("V1_c"))
    _m2_landing(cell, x, y, h)
    del v


def _m2_landing(cell, x, y, h):
    # Metal2 landing: endcap along y, at least Mn.a wide, area >= Mn.d
    w = max(h + R("Vn_c"), R("Mn_a") / 2)
    hh = max(h + R("Vn_c1"), R("Mn_d") / (4 * w))
    box(cell, "Metal2", x - w, y - hh, x + w, y + hh)


def via2(cell: db.Cell, x: float, y: float) -> None:
    """One Via2 at (x, y) with Metal2 (endcap along y) and Metal3 (endcap along x) landings."""
    h = R("Vn_a") / 2
    box(cell, "Via2", x - h, y - h, x + h, y + h)
    _m2_landing(cell, x, y, h)
    w = max(h + R("Vn_c"), R("Mn_a") / 2)
    hh = max(h + R("Vn_c1"), R("Mn_d") / (4 * w))
    box(cell, "Metal3", x - hh, y - w, x + hh, y + w)


def frame(cell: db.Cell, t: Template, width: float) -> None:
    """Boundary, Metal1 rails (pins), NWell band and bias tracks common to every slice."""
    box(cell, "prBoundary.boundary", 0, 0, width, t.height)
    hw = t.rail_w / 2
    for i, net in enumerate(t.rail_nets):
        y = t.rail_y(i)
        pin(cell, t.rail_layer, net, 0, y - hw, width, y + hw)
    if t.has_nwell:
        box(cell, "NWell", -t.nw_overhang, t.nw_y0, width + t.nw_overhang, t.nw_y1)
    for net in t.bias_nets:
        y = t.bias_track_y(net)
        pin(cell, t.bias_layer, net, 0, y - t.bias_w / 2, width, y + t.bias_w / 2)


def tie_strip(cell: db.Cell, t: Template, x0: float, x1: float, y: float, kind: str,
              psd_x: tuple[float, float] | None = None, site_cuts: bool = False) -> None:
    """Substrate (kind 'p', under VSS) or well (kind 'n', under VDD) tie along a rail at y.
    psd_x widens the pSD (e.g. to the cell edges, so abutted ties merge instead of violating pSD.b).
    site_cuts: one contact centred in each placement site (x0 on the site grid), the way the kit's
    cells put their rail ties, so a kit cell sharing the rail (row above/below, or abutted) puts its
    contacts on exactly the same spots instead of half over ours."""
    h = t.tap_activ_h / 2
    box(cell, "Activ", x0, y - h, x1, y + h)
    if site_cuts:
        a = R("Cnt_a")
        n = int(round((x1 - x0) / t.pitch))
        for i in range(n):
            cx = snap(x0 + i * t.pitch + (t.pitch - a) / 2)
            box(cell, "Cont", cx, snap(y - a / 2), cx + a, snap(y + a / 2))
    else:
        cut_array(cell, "Cont", R("Cnt_a"), R("Cnt_b"), x0 + R("Cnt_c"), y - h + R("Cnt_c"),
                  x1 - R("Cnt_c"), y + h - R("Cnt_c"))
    if kind == "p":
        e = R("pSD_c1")
        px0, px1 = psd_x or (x0 - e, x1 + e)
        box(cell, "pSD", min(px0, x0 - e), y - h - e, max(px1, x1 + e), y + h + e)


@dataclass
class Mos:
    """Geometry of one drawn multi-finger transistor (lower-row orientation, gates vertical)."""
    kind: str
    x0: float
    y0: float
    wf: float
    l: float
    nf: int
    gates: list[tuple[float, float]] = field(default_factory=list)   # (x0, x1) of each gate
    cols: list[float] = field(default_factory=list)                  # x centre of each S/D column
    strap_y: tuple[float, float] = (0.0, 0.0)                        # Metal1 strap extent
    gate_bar_y: tuple[float, float] = (0.0, 0.0)                     # Metal1 gate bar extent

    @property
    def x1(self) -> float:
        return self.activ[2]

    @property
    def activ(self) -> tuple[float, float, float, float]:
        end = R("Cnt_c") + R("Cnt_a") + R("Cnt_f")
        mid = 2 * R("Cnt_f") + R("Cnt_a")
        return (self.x0, self.y0, snap(self.x0 + 2 * end + self.nf * self.l + (self.nf - 1) * mid),
                snap(self.y0 + self.wf))

    def sources(self) -> list[float]:
        return self.cols[0::2]

    def drains(self) -> list[float]:
        return self.cols[1::2]


STRAP_W = 0.22  # S/D Metal1 strap: wide enough to land a Via1 (V1.a + 2*V1.c), fits between gates


def mos(cell: db.Cell, kind: str, x0: float, y0: float, wf: float, l: float, nf: int) -> Mos:
    """Draw a multi-finger MOS: Activ, gates joined by a poly bar above the Activ with contacts,
    a Metal1 gate bar, and a Metal1 strap with contacts on every source/drain column.
    Columns alternate S, D, S, ... from the left; routing of straps is the caller's."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"unknown device kind {kind!r}")
    m = Mos(kind, snap(x0), snap(y0), wf, l, nf)
    ax0, ay0, ax1, ay1 = m.activ
    box(cell, "Activ", ax0, ay0, ax1, ay1)
    end = R("Cnt_c") + R("Cnt_a") + R("Cnt_f")
    mid = 2 * R("Cnt_f") + R("Cnt_a")
    # gate contact row above the Activ: Cnt.e from Activ, GatPoly encloses by Cnt.d
    strap_min = snap(R("M1_d") / STRAP_W + 0.005)      # a signal strap alone must meet M1.d
    strap_bot = ay0 + R("Cnt_c") - R("M1_c1")
    gc0 = snap(max(ay1 + R("Cnt_e"), strap_bot + strap_min + R("M1_b")))  # narrow fingers: bar higher
    gc1 = gc0 + R("Cnt_a")
    bar0, bar1 = gc0 - R("Cnt_d"), gc1 + R("Cnt_d")
    for i in range(nf):
        gx0 = snap(ax0 + end + i * (l + mid))
        m.gates.append((gx0, snap(gx0 + l)))
        box(cell, "GatPoly", gx0, ay0 - R("Gat_c"), gx0 + l, bar1)
    box(cell, "GatPoly", m.gates[0][0], bar0, m.gates[-1][1], bar1)
    # one contact centred over each gate, widened poly where the gate is narrower than the head
    for gx0, gx1 in m.gates:
        cx = (gx0 + gx1) / 2
        box(cell, "Cont", cx - R("Cnt_a") / 2, gc0, cx + R("Cnt_a") / 2, gc1)
        box(cell, "GatPoly", cx - R("Cnt_a") / 2 - R("Cnt_d"), bar0, cx + R("Cnt_a") / 2 + R("Cnt_d"), bar1)
    gx_first = (m.gates[0][0] + m.gates[0][1]) / 2
    gx_last = (m.gates[-1][0] + m.gates[-1][1]) / 2
    m.gate_bar_y = (snap(gc0), snap(gc1))
    bar_x0, bar_x1 = gx_first - R("Cnt_a") / 2 - R("M1_c1"), gx_last + R("Cnt_a") / 2 + R("M1_c1")
    short = R("M1_d") / (gc1 - gc0) - (bar_x1 - bar_x0)   # a one-finger bar is below M1.d area
    if short > 0:
        bar_x0, bar_x1 = bar_x0 - short / 2 - 0.005, bar_x1 + short / 2 + 0.005
    box(cell, "Metal1", bar_x0, gc0, bar_x1, gc1)
    # source/drain columns; the strap top keeps M1.b from the gate bar
    cols = [ax0 + R("Cnt_c") + R("Cnt_a") / 2]
    for gx0, gx1 in m.gates:
        cols.append(gx1 + R("Cnt_f") + R("Cnt_a") / 2)
    m.cols = [snap(c) for c in cols]
    strap_top = gc0 - R("M1_b")
    c_lo, c_hi = ay0 + R("Cnt_c"), min(strap_top - R("M1_c1"), ay1 - R("Cnt_c"))
    m.strap_y = (snap(c_lo - R("M1_c1")), snap(strap_top))
    if (m.strap_y[1] - m.strap_y[0]) * STRAP_W < R("M1_d"):
        raise ValueError(f"finger width {wf} µm gives source/drain straps below the M1.d area")
    for c in m.cols:
        n = cut_array(cell, "Cont", R("Cnt_a"), R("Cnt_b"), c - R("Cnt_a") / 2, c_lo, c + R("Cnt_a") / 2, c_hi)
        if n == 0:
            raise ValueError(f"finger width {wf} µm too small for a source/drain contact")
        box(cell, "Metal1", c - STRAP_W / 2, m.strap_y[0], c + STRAP_W / 2, m.strap_y[1])
    if kind == "pmos":
        ex = R("pSD_c")                      # enclosure of P+ Activ
        ey = max(R("pSD_c"), R("pSD_i"))     # pSD.i: enclosure of the PFET gate, across the fingers
        box(cell, "pSD", ax0 - ex, ay0 - ey, ax1 + ex, ay1 + ey)
    return m


def mos_width(nf: int, l: float) -> float:
    """Activ length along x of an nf-finger device."""
    end = R("Cnt_c") + R("Cnt_a") + R("Cnt_f")
    mid = 2 * R("Cnt_f") + R("Cnt_a")
    return snap(2 * end + nf * l + (nf - 1) * mid)


class upper_row:
    """Draw in lower-row coordinates; the shapes land mirrored in the upper row (y -> H - y).

        with upper_row(cell, t) as up:
            mos(up, ...)
    """

    def __init__(self, cell: db.Cell, t: Template):
        self.cell, self.t = cell, t

    def __enter__(self) -> db.Cell:
        self.tmp = self.cell.layout().create_cell(f"{self.cell.name}$upper")
        return self.tmp

    def __exit__(self, *exc) -> None:
        ly = self.cell.layout()
        if exc[0] is None:
            inst = self.cell.insert(db.DCellInstArray(self.tmp.cell_index(),
                                                      db.DCplxTrans(1, 0, True, 0, self.t.height)))
            inst.flatten()
        ly.delete_cell(self.tmp.cell_index())


def upper_y(t: Template, y: float) -> float:
    """Where lower-row y lands in the upper row."""
    return snap(t.height - y)


# ---- poly resistors (rppd, rhigh) ------------------------------------------------------------------
# Drawn from the kit's rules (no kit cell): body on PolyRes, heads on GatPoly, the body under
# SalBlock, the whole under pSD and EXTBlock; an rhigh also under nSD, drawn identical to the pSD
# (the kit's Rhi.b). The kit's LVS measures w on the body/head edge and l along the body
# (PolyRes & EXTBlock & pSD & SalBlock, and nSD for rhigh / not nSD for rppd); Magic's `pres` and
# `xres` are the same overlaps. One drawing for both models: only the rule names differ.


@dataclass(frozen=True)
class PolyResRules:
    """The kit's rule names of one poly resistor model (values read through tech.rule)."""
    model: str
    width: str        # min GatPoly width (Rppd.a / Rhi.a)
    length: str       # min SalBlock length along the body (Rppd.e / Rhi.f)
    sal_cont: str     # SalBlock to head contact, min and max (Rppd.c / Rhi.d)
    sd_enc: str       # pSD (and nSD) enclosure of the GatPoly (Rppd.b / Rhi.c)
    extb_enc: str     # EXTBlock enclosure of the GatPoly (Rppd.d / Rhi.e)
    nsd: bool         # nSD drawn over the whole resistor, identical to its pSD (Rhi.b)


POLY_RES_RULES = {
    "rppd": PolyResRules("rppd", "Rppd_a", "Rppd_e", "Rppd_c", "Rppd_b", "Rppd_d", False),
    "rhigh": PolyResRules("rhigh", "Rhi_a", "Rhi_f", "Rhi_d", "Rhi_c", "Rhi_e", True),
}


def res_rules(model: str = "rppd") -> PolyResRules:
    if model not in POLY_RES_RULES:
        raise ValueError(f"poly resistor model {model!r} is not drawn (only {tuple(POLY_RES_RULES)})")
    return POLY_RES_RULES[model]


def rule_label(key: str) -> str:
    """'Rhi_f' -> 'Rhi.f', the name the kit's deck reports."""
    return key.replace("_", ".", 1)


def res_head(model: str = "rppd") -> float:
    """GatPoly head beyond the body: SalBlock to Cont (Rppd.c / Rhi.d, min and max), the contact, Cnt.d."""
    return snap(R(res_rules(model).sal_cont) + R("Cnt_a") + R("Cnt_d"))


def res_implant(model: str = "rppd") -> float:
    """pSD/nSD (Rppd.b / Rhi.c) and EXTBlock (Rppd.d / Rhi.e) beyond the GatPoly along the body."""
    k = res_rules(model)
    return max(R(k.sd_enc), R(k.extb_enc))


def res_implant_y(model: str = "rppd") -> float:
    """Half height of the implants beyond the body's half width: pSD/nSD, EXTBlock and SalBlock
    (Sal.c) around the poly."""
    k = res_rules(model)
    return max(R(k.sd_enc), R(k.extb_enc), R("Sal_c"))


def res_length(l: float, model: str = "rppd") -> float:
    """x extent of a drawn resistor with body length L, implants included."""
    return snap(l + 2 * (res_head(model) + res_implant(model)))


@dataclass
class PolyRes:
    """Geometry of one drawn poly resistor, body along x."""
    x0: float                 # left edge of the implants
    yc: float                 # body centre line
    w: float
    l: float
    body: tuple[float, float] = (0.0, 0.0)        # x of the body (the SalBlock / PolyRes edges)
    ends: tuple[float, float] = (0.0, 0.0)        # x centre of the left and right contact columns
    pad: tuple[float, float] = (0.0, 0.0)         # Metal1 pad half sizes (x, y) around (end, yc)
    model: str = "rppd"


def poly_res(cell: db.Cell, x0: float, yc: float, w: float, l: float, model: str = "rppd") -> PolyRes:
    """Draw a poly resistor of MODEL (rppd, rhigh) whose implants start at X0, body W x L (µm)
    centred on YC along x. Each head gets a contact column and a Metal1 pad; connecting the pads is
    the caller's."""
    k = res_rules(model)
    if w < R(k.width) - 1e-9:
        raise ValueError(f"{model} width {w} µm is below {rule_label(k.width)} ({R(k.width)} µm)")
    if l < R(k.length) - 1e-9:
        raise ValueError(f"{model} length {l} µm is below {rule_label(k.length)}, the SalBlock length "
                         f"({R(k.length)} µm)")
    if snap(w) != round(w, 4) or snap(l) != round(l, 4):
        raise ValueError(f"{model} w={w} l={l} µm off the {tech.grid()} µm grid")
    g = PolyRes(snap(x0), snap(yc), w, l, model=model)
    head, imp, imp_y = res_head(model), res_implant(model), res_implant_y(model)
    gx0 = g.x0 + imp                       # left end of the GatPoly
    bx0, bx1 = snap(gx0 + head), snap(gx0 + head + l)
    gx1 = snap(bx1 + head)
    y0, y1 = snap(yc - w / 2), snap(yc + w / 2)
    g.body = (bx0, bx1)
    box(cell, "PolyRes", bx0, y0, bx1, y1)
    box(cell, "GatPoly", gx0, y0, bx0, y1)
    box(cell, "GatPoly", bx1, y0, gx1, y1)
    box(cell, "SalBlock", bx0, y0 - R("Sal_c"), bx1, y1 + R("Sal_c"))
    e = R(k.sd_enc)
    for sd in ("pSD", "nSD") if k.nsd else ("pSD",):
        box(cell, sd, gx0 - e, y0 - e, gx1 + e, y1 + e)
    box(cell, "EXTBlock", gx0 - R(k.extb_enc), y0 - imp_y, gx1 + R(k.extb_enc), y1 + imp_y)
    a = R("Cnt_a")
    cl, cr = snap(bx0 - R(k.sal_cont) - a / 2), snap(bx1 + R(k.sal_cont) + a / 2)
    g.ends = (cl, cr)
    hx = a / 2 + R("M1_c1")
    hy = 0.0
    for c in (cl, cr):
        n = cut_array(cell, "Cont", a, R("Cnt_b"), c - a / 2, y0 + R("Cnt_d"), c + a / 2, y1 - R("Cnt_d"))
        if n == 0:
            raise ValueError(f"{model} width {w} µm leaves no room for a head contact")
        rows = n                           # one column: n contacts along y
        span = rows * a + (rows - 1) * R("Cnt_b")
        hy = max(snap(span / 2 + R("M1_c1")), snap_up(R("M1_d") / (4 * hx)))   # M1.d area
    for c in (cl, cr):
        box(cell, "Metal1", c - hx, yc - hy, c + hx, yc + hy)
    g.pad = (snap(hx), hy)
    return g


def rppd(cell: db.Cell, x0: float, yc: float, w: float, l: float) -> PolyRes:
    """poly_res() of model rppd."""
    return poly_res(cell, x0, yc, w, l, "rppd")


# ---- MIM capacitor (cap_cmim) ----------------------------------------------------------------------
# Drawn from the kit's rules (no kit cell, no PCell): the MIM shape is the device (the kit LVS measures
# w from its horizontal edges, l from its vertical ones; Magic's `mimcap` is MIM over Metal5), a Metal5
# bottom plate MIM.c beyond it, Vmim cuts (TopVia1's size and space, TV1.a/TV1.b) MIM.d inside the MIM
# and TV1.d inside the TopMetal1 top plate. The cuts over the MIM are what join the top plate to the
# device (LVS: (Vmim or TopVia1) and MIM; a TopVia1 elsewhere joins Metal5 to TopMetal1).

@dataclass
class Mim:
    """Geometry of one drawn MIM capacitor (boxes as (x0, y0, x1, y1), µm)."""
    mim: tuple[float, float, float, float]
    plate: tuple[float, float, float, float]      # Metal5 bottom plate
    top: tuple[float, float, float, float]        # TopMetal1 top plate
    cuts: int


def mim_enclosure() -> float:
    """Metal5 bottom plate beyond the MIM (MIM.c)."""
    return R("Mim_c")


def mim_cap(cell: db.Cell, x0: float, y0: float, w: float, l: float,
            top: tuple[float, float, float, float] | None = None) -> Mim:
    """Draw a cap_cmim whose MIM is W (along x) by L (along y) from (X0, Y0), with its Metal5 bottom
    plate and the Vmim cuts under a TopMetal1 top plate TOP (default: the MIM's own box). Connecting
    the plates is the caller's."""
    if snap(w) != round(w, 4) or snap(l) != round(l, 4):
        raise ValueError(f"cap_cmim w={w} l={l} µm off the {tech.grid()} µm grid")
    if min(w, l) < R("Mim_a") - 1e-9:
        raise ValueError(f"cap_cmim w={w} l={l} µm: below MIM.a ({R('Mim_a')} µm)")
    if not R("Mim_f") <= w * l <= R("Mim_g"):
        raise ValueError(f"cap_cmim area {w * l:g} µm² outside MIM.f/MIM.g ({R('Mim_f')}..{R('Mim_g')} µm²)")
    m = (snap(x0), snap(y0), snap(x0 + w), snap(y0 + l))
    top = tuple(snap(v) for v in (top or m))
    if min(top[2] - top[0], top[3] - top[1]) < R("TM1_a") - 1e-9:
        raise ValueError(f"cap_cmim top plate {top} narrower than TM1.a ({R('TM1_a')} µm)")
    c = mim_enclosure()
    plate = (m[0] - c, m[1] - c, m[2] + c, m[3] + c)
    box(cell, "MIM", *m)
    box(cell, "Metal5", *plate)
    box(cell, "TopMetal1", *top)
    a, e, d = R("TV1_a"), R("Mim_d"), R("TV1_d")
    area = (max(m[0] + e, top[0] + d), max(m[1] + e, top[1] + d), min(m[2] - e, top[2] - d), min(m[3] - e, top[3] - d))
    n = cut_array(cell, "Vmim", a, R("TV1_b"), *area)
    if n == 0:
        raise ValueError(f"cap_cmim w={w} l={l} µm: no Vmim fits under its top plate {top}")
    return Mim(m, tuple(snap(v) for v in plate), top, n)
