"""`make package` (the issue "Use case 4: the shuttle block"): the 8/9 prescaler packaged for the shuttle.

    python -m psg.package [--params params/package.yaml] [--jobs N] [--checks drc,lvs,pex,sim,png]

One block (params/package.yaml): the prescaler block of psg.prescaler with its bias mirror and its CML-to-CMOS output stage,
inside a ring of the kit's sg13g2_io cells (pads, corners, fillers) read from the kit's GDS at run time
and instanced under their own names, with the kit's bondpad PCell on each pad. The package's own
wiring sits in one cell, <name>_core: the block, its supply trunks to the ring's rails, the bias and
signal routes from the pads' core-side pins to the block's ports on the top metals.

It writes build/package/<name>/ (through a staging folder, so a failure leaves nothing half-written):
  <name>.gds          the merged package (kit IO cells, bondpads, the core cell with the block)
  <name>.cdl          the package netlist written from parameters: the block's schematic, the kit's
                      pad subcircuits from the kit's CDL, the ring and the top
  lvs/                kit LVS (deep) of <name>_lvs.gds against <name>_lvs.cdl: the package with every
                      kit IO cell as a black box (its pins only, both sides), see docs/package.md
  drc/                kit DRC (--no_density) of <name>.gds
  pex/, sim/          Magic RC extraction of the core cell and the ngspice count on it, the kit's pad
                      netlists at both ends
  <name>.png, report.json, report.md

The block's layout is made by psg.prescaler (layout only) into build/package/<name>/block/ on every
run, so the package never wraps a stale build/<block>/. The routing is written from the block's port list (the prescaler's block schematic) and from the
block's GDS (pin shapes and labels), so a port added to the block needs only a line in the parameter
file: a block port that is neither padded nor listed as unconnected stops the build.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import cpus, paths, provenance, tech, verdicts
from .params import ParamError, get, load_yaml

SIDES = ("south", "east", "north", "west")
RAILS = ("vdd", "vss", "iovdd", "iovss")     # the kit ring's rails (LEF pins of every ring cell)
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1", ("TopMetal1", "TopMetal2"): "TopVia2"}
R = tech.rule


# ---- parameters --------------------------------------------------------------------------------

@dataclass(frozen=True)
class Pad:
    pin: str                 # package pin: the bondpad's net
    cell: str                # kit cell
    net: str                 # block port or supply it serves
    core_pin: str | None     # the pad's core-side pin wired to the block (None: supply pad)
    side: str
    index: int


@dataclass(frozen=True)
class EndSpec:
    vdd_stack: float
    bias_stack: float
    vss_bar: float
    vss_bar_width: float


@dataclass(frozen=True)
class SimCorner:
    io_v: float
    dio: str


@dataclass(frozen=True)
class Spec:
    src: str
    name: str
    prescaler: Path
    core_v: float
    io_v: float
    io_library: str
    corner: str
    fillers: tuple[str, ...]
    side: float
    pad_grid: float
    bondpad_shape: str
    bondpad_size: float
    bondpad_margin: float
    bondpad_exit: float
    pads: tuple[Pad, ...]
    rails: dict               # kit rail -> package net
    unconnected: dict
    coupling: str
    source_ohm: float
    signal_w: float
    supply_w: float
    stub: float
    trunks: dict              # VDD/VSS -> side of the ring its trunks run to
    end: EndSpec
    sim_corners: dict         # corner -> SimCorner
    sim_pads: tuple           # nets whose pads' kit netlists are in the bench
    mode_rise_ns: float

    def pad_of(self, net: str) -> Pad | None:
        return next((p for p in self.pads if p.net == net and p.core_pin), None)


KEYS = {"name", "prescaler", "supplies", "io", "ring", "sides", "rails", "unconnected", "clock_input",
        "routing", "sim"}


def _known(d: dict, keys: set, src: str) -> None:
    for k in d:
        if k not in keys:
            raise ParamError(f"{src}: unknown key '{k}'")


def load(path: Path | None = None) -> Spec:
    """params/package.yaml read and checked once; every error names the file and the key."""
    path = Path(path or paths.PARAMS / "package.yaml")
    raw = load_yaml(path)
    _known(raw, {"package"}, str(path))
    pk = get(raw, "package", dict, src=path)
    src = f"{path}: package"
    _known(pk, KEYS, src)
    name = get(pk, "name", str, src=src)
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise ParamError(f"{src}: 'name' must be an identifier, got {name!r}")
    sup = get(pk, "supplies", dict, src=src)
    _known(sup, {"core_v", "io_v"}, f"{src}.supplies")
    io = get(pk, "io", dict, src=src)
    _known(io, {"library", "corner", "fillers"}, f"{src}.io")
    ring = get(pk, "ring", dict, src=src)
    _known(ring, {"side", "pad_grid", "bondpad"}, f"{src}.ring")
    bp = get(ring, "bondpad", dict, src=f"{src}.ring")
    _known(bp, {"shape", "size", "exit", "margin"}, f"{src}.ring.bondpad")
    rt = get(pk, "routing", dict, src=src)
    _known(rt, {"signal_width", "supply_width", "stub", "trunks", "end"}, f"{src}.routing")
    trunks = get(rt, "trunks", dict, src=f"{src}.routing")
    if set(trunks) != {"VDD", "VSS"} or any(v not in SIDES for v in trunks.values()):
        raise ParamError(f"{src}.routing: 'trunks' must give the side of the VDD and the VSS trunk "
                         f"({', '.join(SIDES)}), got {trunks!r}")
    end = get(rt, "end", dict, src=f"{src}.routing")
    _known(end, {"vdd_stack", "bias_stack", "vss_bar", "vss_bar_width"}, f"{src}.routing.end")
    ck = get(pk, "clock_input", dict, src=src)
    _known(ck, {"coupling", "source_ohm"}, f"{src}.clock_input")
    sim = get(pk, "sim", dict, src=src)
    _known(sim, {"corners", "pads", "mode_rise_ns"}, f"{src}.sim")
    sim_pads = get(sim, "pads", list, src=f"{src}.sim")
    rails = get(pk, "rails", dict, src=src)
    if set(rails) != set(RAILS) or any(not isinstance(v, str) for v in rails.values()):
        raise ParamError(f"{src}: 'rails' must name the package net of each kit rail {list(RAILS)}, got {rails!r}")
    pads = []
    sides = get(pk, "sides", dict, src=src)
    for s in sides:
        if s not in SIDES:
            raise ParamError(f"{src}: 'sides.{s}' is not a side ({', '.join(SIDES)})")
    for s in SIDES:
        entries = sides.get(s) or []
        if not isinstance(entries, list):
            raise ParamError(f"{src}: 'sides.{s}' must be a list of pads, got {entries!r}")
        for i, e in enumerate(entries):
            k = f"{src}.sides.{s}[{i}]"
            if not isinstance(e, dict):
                raise ParamError(f"{k}: must be a mapping with pin, cell, net (core_pin for signal pads)")
            _known(e, {"pin", "cell", "net", "core_pin"}, k)
            cp = e.get("core_pin")
            if cp is not None and not isinstance(cp, str):
                raise ParamError(f"{k}: 'core_pin' must be a pin name, got {cp!r}")
            pads.append(Pad(get(e, "pin", str, src=k), get(e, "cell", str, src=k), get(e, "net", str, src=k),
                            cp, s, i))
    corners = get(sim, "corners", dict, src=f"{src}.sim")
    sc = {}
    for c, v in corners.items():
        k = f"{src}.sim.corners.{c}"
        if not isinstance(v, dict):
            raise ParamError(f"{k}: must be a mapping with io_v, dio")
        _known(v, {"io_v", "dio"}, k)
        sc[c] = SimCorner(get(v, "io_v", src=k, positive=True), get(v, "dio", str, src=k))
    unc = pk.get("unconnected") or {}
    if not isinstance(unc, dict) or any(not isinstance(v, str) or not v.strip() for v in unc.values()):
        raise ParamError(f"{src}: 'unconnected' must map each unpadded block port to the reason, got {unc!r}")
    spec = Spec(
        src=str(path), name=name, prescaler=paths.PARAMS / get(pk, "prescaler", str, src=src),
        core_v=get(sup, "core_v", src=f"{src}.supplies", positive=True),
        io_v=get(sup, "io_v", src=f"{src}.supplies", positive=True),
        io_library=get(io, "library", str, src=f"{src}.io"), corner=get(io, "corner", str, src=f"{src}.io"),
        fillers=tuple(get(io, "fillers", list, src=f"{src}.io")),
        side=get(ring, "side", src=f"{src}.ring", positive=True),
        pad_grid=get(ring, "pad_grid", src=f"{src}.ring", positive=True),
        bondpad_shape=get(bp, "shape", str, src=f"{src}.ring.bondpad", choices=("square", "octagon")),
        bondpad_size=get(bp, "size", src=f"{src}.ring.bondpad", positive=True),
        bondpad_margin=get(bp, "margin", src=f"{src}.ring.bondpad", nonneg=True),
        bondpad_exit=get(bp, "exit", src=f"{src}.ring.bondpad", nonneg=True),
        pads=tuple(pads), rails=dict(rails), unconnected=dict(unc),
        coupling=get(ck, "coupling", str, src=f"{src}.clock_input", choices=("external_common_mode",)),
        source_ohm=get(ck, "source_ohm", src=f"{src}.clock_input", positive=True),
        signal_w=get(rt, "signal_width", src=f"{src}.routing", positive=True),
        supply_w=get(rt, "supply_width", src=f"{src}.routing", positive=True),
        stub=get(rt, "stub", src=f"{src}.routing", positive=True), trunks=dict(trunks),
        end=EndSpec(*(get(end, k, src=f"{src}.routing.end", positive=True) for k in ("vdd_stack", "bias_stack", "vss_bar", "vss_bar_width"))),
        sim_corners=sc, sim_pads=tuple(sim_pads),
        mode_rise_ns=get(sim, "mode_rise_ns", src=f"{src}.sim", positive=True))
    check(spec)
    return spec


def check(spec: Spec) -> None:
    """The parameter file against the kit's IO library and the block's ports."""
    src = f"{spec.src}: package"
    lef = io_lef(spec.io_library)
    for c in (spec.corner, *spec.fillers):
        if c not in lef:
            raise ParamError(f"{src}.io: '{c}' is not a cell of the kit's {spec.io_library} LEF")
    seen = set()
    for p in spec.pads:
        k = f"{src}.sides.{p.side}[{p.index}]"
        if p.cell not in lef:
            raise ParamError(f"{k}: 'cell' {p.cell} is not a cell of the kit's {spec.io_library} LEF")
        m = lef[p.cell]
        signal = [pn for pn in m.pins if pn not in RAILS and pn != "pad"]
        if p.core_pin is None and signal:
            raise ParamError(f"{k}: {p.cell} has core-side pins {signal}: name the one wired to '{p.net}' as core_pin")
        if p.core_pin is not None:
            if p.core_pin not in signal:
                raise ParamError(f"{k}: 'core_pin' {p.core_pin} is not a core-side pin of {p.cell} ({signal})")
            if m.core_rect(p.core_pin) is None:
                raise ParamError(f"{k}: {p.cell} pin {p.core_pin} has no Metal3 shape on the core edge")
            if p.pin in spec.rails.values():
                raise ParamError(f"{k}: 'pin' {p.pin} is a supply name; a signal pad needs a pin of its own")
        else:
            rail = m.strip_pin()
            if rail not in spec.rails or spec.rails[rail] != p.net or p.pin != p.net:
                raise ParamError(f"{k}: {p.cell} is a supply pad of the kit rail '{rail}' "
                                 f"(package net {spec.rails.get(rail)}): its pin and net must both be that")
        if p.core_pin and p.pin in seen:
            raise ParamError(f"{k}: pin '{p.pin}' is used twice")
        seen.add(p.pin)
    per_side = {s: [p for p in spec.pads if p.side == s] for s in SIDES}
    cw = lef[spec.corner].w
    for s, ps in per_side.items():
        need = sum(lef[p.cell].w for p in ps)
        if need > spec.side - 2 * cw + 1e-9:
            raise ParamError(f"{src}.ring: 'side' {spec.side} leaves {spec.side - 2 * cw:g} µm between the corners, "
                             f"the {s} pads need {need:g}")
    ports = block_ports(spec)
    padded = {p.net for p in spec.pads if p.core_pin}
    for n in padded:
        if n not in ports:
            raise ParamError(f"{src}.sides: net '{n}' is not a port of the block {sorted(ports)}")
    for n in spec.unconnected:
        if n not in ports:
            raise ParamError(f"{src}.unconnected: '{n}' is not a port of the block {sorted(ports)}")
        if n in padded:
            raise ParamError(f"{src}.unconnected: '{n}' has a pad")
    for n in ports:
        if n in ("VDD", "VSS"):
            if n not in spec.rails.values() or not any(p.net == n for p in spec.pads):
                raise ParamError(f"{src}: the block's supply {n} has no pad")
        elif n not in padded and n not in spec.unconnected:
            raise ParamError(f"{src}: block port '{n}' has no pad and is not listed under 'unconnected' "
                             f"(with the reason)")
    for n in spec.sim_pads:
        if n not in padded:
            raise ParamError(f"{src}.sim: 'pads' names '{n}', not a padded block port ({sorted(padded)})")
    for c in spec.sim_corners:
        from .circuits.sim import corners
        if c not in corners():
            raise ParamError(f"{src}.sim.corners: '{c}' is not a corner of params/corners.yaml")


# ---- the kit's IO library (read at run time) ---------------------------------------------------

def io_dir(lib: str) -> Path:
    return paths.KIT / "libs.ref" / lib


@dataclass
class Macro:
    name: str
    w: float
    h: float
    pins: dict = field(default_factory=dict)     # pin -> [(layer, (x0, y0, x1, y1)), ...]

    def core_rect(self, pin: str):
        """The pin's Metal3 rectangle on the core edge (y1 = h), where the core wires it."""
        for layer, r in self.pins.get(pin, []):
            if layer == "Metal3" and abs(r[3] - self.h) < 1e-6:
                return r
        return None

    def strip_pin(self) -> str | None:
        """The pin whose port is the strip on the outer edge (y0 = 0): the bondpad's net."""
        for pn, ports in self.pins.items():
            if any(layer == "TopMetal2" and r[1] == 0 and r[3] <= 3.0 + 1e-6 for layer, r in ports):
                return pn
        return None

    def rail_band(self, rail: str):
        """(layer, y0, y1) of the rail's innermost band on the lowest layer: where a core trunk meets it."""
        bands = [(layer, r) for layer, r in self.pins.get(rail, []) if r[0] <= 0 and r[2] >= self.w - 1e-6]
        if not bands:
            return None
        top = max(r[3] for _, r in bands)
        cand = [(METALS.index(layer), layer, r) for layer, r in bands if abs(r[3] - top) < 1e-6 and layer in METALS]
        _, layer, r = min(cand)
        return layer, r[1], r[3]


@lru_cache(maxsize=None)
def io_lef(lib: str) -> dict[str, Macro]:
    path = paths.require_file(io_dir(lib) / "lef" / f"{lib}.lef", f"kit {lib} LEF")
    out: dict[str, Macro] = {}
    cur = pin = layer = None
    in_obs = False
    for line in path.read_text().splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "MACRO":
            cur = Macro(t[1], 0.0, 0.0)
            out[t[1]] = cur
        elif cur is None:
            continue
        elif t[0] == "SIZE":
            cur.w, cur.h = float(t[1]), float(t[3])
        elif t[0] == "PIN":
            pin, in_obs = t[1], False
            cur.pins[pin] = []
        elif t[0] == "OBS":
            in_obs, pin = True, None
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT" and pin and not in_obs:
            cur.pins[pin].append((layer, tuple(float(v) for v in t[1:5])))
        elif t[0] == "END" and len(t) > 1 and t[1] == cur.name:
            cur = None
    return out


def kit_subckts(text: str, names: set[str]) -> tuple[list[str], dict[str, list[str]]]:
    """The kit CDL's subcircuits NAMES and everything they instantiate (in dependency order), and
    every subcircuit's ports."""
    blocks, ports, deps = {}, {}, {}
    for m in re.finditer(r"^\.SUBCKT\s+(\S+)([^\n]*)\n(.*?)^\.ENDS[^\n]*", text, re.S | re.M | re.I):
        n = m.group(1)
        blocks[n] = m.group(0)
        ports[n] = m.group(2).split()
        deps[n] = re.findall(r"/\s*(\S+)\s*$", m.group(3), re.M)
    order: list[str] = []

    def visit(n):
        if n in order or n not in blocks:
            return
        for d in deps[n]:
            visit(d)
        order.append(n)
    for n in sorted(names):
        if n not in blocks:
            raise ParamError(f"no subcircuit {n} in the kit's IO CDL")
        visit(n)
    return [blocks[n] for n in order], ports


# ---- the block ---------------------------------------------------------------------------------

def block_circuits(spec: Spec):
    from . import prescaler
    p, d, _ = prescaler.load(spec.prescaler)
    return prescaler.block_schematic(p, d)


def block_ports(spec: Spec) -> list[str]:
    return list(block_circuits(spec)[-1].ports)


# ---- geometry helpers ---------------------------------------------------------------------------

def _li(ly, layer: str) -> int:
    return ly.layer(*tech.layer(layer))


def _snap(x: float) -> float:
    g = tech.grid()
    return round(round(x / g) * g, 4)


def rect(cell, layer: str, x0, y0, x1, y1):
    import klayout.db as db
    b = db.DBox(_snap(min(x0, x1)), _snap(min(y0, y1)), _snap(max(x0, x1)), _snap(max(y0, y1)))
    cell.shapes(_li(cell.layout(), layer)).insert(b)
    return b


def text(cell, layer: str, s: str, x, y):
    import klayout.db as db
    cell.shapes(_li(cell.layout(), f"{layer}.text")).insert(db.DText(s, db.DTrans(_snap(x), _snap(y))))


def via_size(via: str) -> tuple[float, float, float]:
    """(cut, enclosure below, enclosure above) of one via, from the kit's rules."""
    if via == "TopVia1":
        return R("TV1_a"), R("TV1_c"), R("TV1_d")
    if via == "TopVia2":
        return R("TV2_a"), R("TV2_c"), R("TV2_d")
    return R("Vn_a"), R("Vn_c1"), R("Vn_c1")


def min_width(layer: str) -> float:
    return {"Metal1": R("M1_a"), "TopMetal1": R("TM1_a"), "TopMetal2": R("TM2_a")}.get(layer, R("Mn_a"))


def min_space(layer: str) -> float:
    return {"Metal1": R("M1_b"), "TopMetal1": R("TM1_b"), "TopMetal2": R("TM2_b")}.get(layer, R("Mn_b"))


def landing(layer: str, lo: str | None = None, hi: str | None = None) -> float:
    """Side of a square landing on LAYER for the vias below (LO) and above (HI), area rule kept."""
    s = min_width(layer)
    for v, below in ((VIAS.get((lo, layer)) if lo else None, True), (VIAS.get((layer, hi)) if hi else None, False)):
        if v:
            a, eb, ea = via_size(v)
            s = max(s, a + 2 * (ea if below else eb))
    area = {"Metal1": R("M1_d"), "TopMetal1": 0.0, "TopMetal2": 0.0}.get(layer, R("Mn_d"))
    s = max(s, area ** 0.5 + 0.01)
    return _snap(s / 2 + 0.0049) * 2


def stack(cell, x: float, y: float, lo: str, hi: str, land: dict | None = None) -> dict:
    """A via stack at (x, y) from LO to HI: one cut per level, square landings (LAND overrides a
    layer's landing side). Returns {layer: landing box}."""
    i0, i1 = METALS.index(lo), METALS.index(hi)
    out = {}
    for i in range(i0, i1 + 1):
        layer = METALS[i]
        s = (land or {}).get(layer) or landing(layer, METALS[i - 1] if i > i0 else None,
                                                 METALS[i + 1] if i < i1 else None)
        out[layer] = rect(cell, layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)
        if i < i1:
            a = via_size(VIAS[(layer, METALS[i + 1])])[0]
            rect(cell, VIAS[(layer, METALS[i + 1])], x - a / 2, y - a / 2, x + a / 2, y + a / 2)
    return out


def wire(cell, layer: str, pts: list[tuple[float, float]], w: float) -> list:
    """A Manhattan path of boxes, each segment extended by w/2 at both ends so corners close."""
    out = []
    for (x0, y0), (x1, y1) in zip(pts[:-1], pts[1:]):
        if abs(x0 - x1) > 1e-9 and abs(y0 - y1) > 1e-9:
            raise ValueError(f"wire segment not Manhattan: {(x0, y0)} -> {(x1, y1)}")
        out.append(rect(cell, layer, min(x0, x1) - w / 2, min(y0, y1) - w / 2, max(x0, x1) + w / 2, max(y0, y1) + w / 2))
    return out


# ---- the ring -----------------------------------------------------------------------------------

@dataclass
class RingCell:
    cell: str
    side: str                # side or 'corner'
    pos: float               # along the side from its start corner (µm, ring coordinates)
    width: float
    trans: object            # db.DCplxTrans: cell -> die
    pad: Pad | None = None


def side_trans(side: str, pos: float, width: float, S: float, o: float):
    import klayout.db as db
    return {"south": db.DCplxTrans(1, 0, False, o + pos, o),
            "east": db.DCplxTrans(1, 90, False, o + S, o + pos),
            "north": db.DCplxTrans(1, 180, False, o + pos + width, o + S),
            "west": db.DCplxTrans(1, 270, False, o, o + pos + width)}[side]


def corner_trans(k: int, S: float, o: float):
    import klayout.db as db
    return [db.DCplxTrans(1, 0, False, o, o), db.DCplxTrans(1, 90, False, o + S, o),
            db.DCplxTrans(1, 180, False, o + S, o + S), db.DCplxTrans(1, 270, False, o, o + S)][k]


def inward(side: str) -> tuple[int, int]:
    return {"south": (0, 1), "east": (-1, 0), "north": (0, -1), "west": (1, 0)}[side]


def ring(spec: Spec) -> list[RingCell]:
    """Corners, pads spread evenly along each side (on the pad grid), fillers in every gap."""
    lef = io_lef(spec.io_library)
    S, o = spec.side, offset(spec)
    cw = lef[spec.corner].w
    out = [RingCell(spec.corner, "corner", 0, cw, corner_trans(k, S, o)) for k in range(4)]
    fw = sorted(((lef[f].w, f) for f in spec.fillers), reverse=True)
    g = spec.pad_grid
    for side in SIDES:
        ps = [p for p in spec.pads if p.side == side]
        L = S - 2 * cw
        free = L - sum(lef[p.cell].w for p in ps)
        gap = free / (len(ps) + 1)
        x = cw
        cursor = cw
        for k, p in enumerate(ps):
            w = lef[p.cell].w
            pos = round(round((cw + gap * (k + 1) + sum(lef[q.cell].w for q in ps[:k])) / g) * g, 4)
            out += _fill(side, cursor, pos, fw, S, o, spec)
            out.append(RingCell(p.cell, side, pos, w, side_trans(side, pos, w, S, o), p))
            cursor = pos + w
            x = cursor
        out += _fill(side, x, S - cw, fw, S, o, spec)
    return out


def _fill(side, a, b, fw, S, o, spec) -> list[RingCell]:
    out = []
    x = a
    while b - x > 1e-6:
        for w, f in fw:
            if w <= b - x + 1e-6:
                out.append(RingCell(f, side, x, w, side_trans(side, x, w, S, o)))
                x = round(x + w, 4)
                break
        else:
            raise ParamError(f"{spec.src}: a gap of {b - x:g} µm on the {side} side cannot be filled by "
                             f"the fillers {[f for _, f in fw]} (set 'ring.pad_grid' to the smallest filler)")
    return out


def offset(spec: Spec) -> float:
    """Ring origin in the die: the bondpads (and their margin) lie outside the ring."""
    return spec.bondpad_size + spec.bondpad_exit + spec.bondpad_margin


# ---- the core cell: block, supply trunks, routes ------------------------------------------------

class Shapes:
    """Every shape the package draws in its core cell, by layer and net, so that two nets' wires can
    be checked apart before the kit DRC (a route that would short another is never written)."""

    def __init__(self):
        self.by_layer: dict[str, list[tuple[str, object]]] = {}

    def add(self, net: str, layer: str, box) -> None:
        self.by_layer.setdefault(layer, []).append((net, box))

    def clash(self, net: str, items: list[tuple[str, object]]) -> str | None:
        """The first other net that ITEMS (layer, box) of NET come closer to than the layer's spacing."""
        for layer, b in items:
            s = min_space(layer)
            for other, o in self.by_layer.get(layer, []):
                if other == net:
                    continue
                if not (b.right + s <= o.left or o.right + s <= b.left or b.top + s <= o.bottom or o.top + s <= b.bottom):
                    return f"{other} on {layer} near ({o.center().x:.2f}, {o.center().y:.2f})"
        return None


class Recorder:
    """A drawing cell stand-in that records boxes (layer, box) instead of drawing (for trial routes)."""

    def __init__(self, ly):
        self.ly = ly
        self.items: list[tuple[str, object]] = []
        self._names = {}

    def layout(self):
        return self

    def layer(self, l, d):
        key = (l, d)
        return self._names.setdefault(key, key)

    def shapes(self, key):
        rec = self

        class _S:
            def insert(self, b):
                name = next((n for n, v in tech.layers().items() if v == key), None)
                if name and name.endswith(".drawing"):
                    rec.items.append((name[:-len(".drawing")], b))
        return _S()


@dataclass
class Block:
    name: str
    x: float
    y: float
    width: float
    height: float
    pins: dict            # port -> (layer, DBox) in die coordinates
    obstacles: dict       # layer -> db.Region (die coordinates) of the block's own shapes


def read_block(ly, name: str, spec: Spec, t) -> Block:
    """Width, port pins (a pin shape holding the port's label) and per-layer shapes of the block."""
    import klayout.db as db
    cell = ly.cell(name)
    bnd = db.Region(cell.begin_shapes_rec(_li(ly, "prBoundary.boundary")))
    if bnd.is_empty():
        raise ParamError(f"block {name}: no prBoundary in its GDS")
    bb = bnd.bbox().to_dtype(ly.dbu)
    width = round(bb.width(), 4)
    S, o = spec.side, offset(spec)
    x = _snap(o + S / 2 - width / 2)
    y = _snap(o + S / 2 - t.height / 2)
    move = db.DCplxTrans(1, 0, False, x - bb.left, y - bb.bottom)
    ports = block_ports(spec)
    pins: dict = {}
    for layer in METALS:
        try:
            pli, tli = _li(ly, f"{layer}.pin"), _li(ly, f"{layer}.text")
        except KeyError:
            continue
        boxes = [s.dbox for s in cell.shapes(pli).each() if s.is_box()]
        for s in cell.shapes(tli).each():
            if s.is_text() and s.text_string in ports and s.text_string not in pins:
                p = db.DPoint(s.dtext.x, s.dtext.y)
                for b in boxes:
                    if b.contains(p) and layer == "Metal5":
                        pins[s.text_string] = (layer, move * b)
    shift = db.Trans(int(round((x - bb.left) / ly.dbu)), int(round((y - bb.bottom) / ly.dbu)))
    obstacles = {layer: db.Region(cell.begin_shapes_rec(_li(ly, layer))).transformed(shift).merged()
                 for layer in METALS}
    return Block(name, x, y, width, t.height, pins, obstacles)


def port_landing(block: Block, port: str, prefer, ly) -> tuple[float, float]:
    """A point on the port's Metal5 track where a TopVia1 landing keeps its spacing from every other
    Metal5 shape of the block (psg.assemble keeps room for one: layout.port_clearance); PREFER(x)
    orders the candidates."""
    import klayout.db as db
    layer, pb = block.pins[port]
    a, eb, ea = via_size("TopVia1")
    half = (a + 2 * eb) / 2
    same = block.obstacles[layer].interacting(db.Region(pb.to_itype(ly.dbu)))
    others = block.obstacles[layer] - same
    y = pb.center().y
    xs = []
    x = pb.left + half
    while x <= pb.right - half + 1e-9:
        xs.append(_snap(x))
        x += 0.05
    for x in sorted(xs, key=prefer):
        land = db.DBox(x - half, y - half, x + half, y + half)
        grown = db.Region(land.enlarged(R("Mn_b") - 0.001, R("Mn_b") - 0.001).to_itype(ly.dbu))
        if not grown.interacting(others).is_empty():
            continue
        return x, y
    raise ParamError(f"block {block.name}: no point on port {port}'s {layer} track has room for a TopVia1 landing "
                     f"(build the block with layout.port_clearance >= 1)")


def pad_point(rc: RingCell, spec: Spec) -> tuple[object, tuple[float, float]]:
    """The pad's core-side pin (die coordinates) and the centre of its via stack, spec.stub inward."""
    import klayout.db as db
    m = io_lef(spec.io_library)[rc.cell]
    r = m.core_rect(rc.pad.core_pin)
    pin = (rc.trans * db.DBox(*r))
    cx = rc.trans * db.DPoint((r[0] + r[2]) / 2, m.h + spec.stub)
    return pin, (_snap(cx.x), _snap(cx.y))


def draw_path(cell, net: str, pts, layers, w: float, shapes: list) -> None:
    """Segments PTS[i] -> PTS[i+1] on LAYERS[i] (zero-length ones dropped), a via stack at every joint
    whose layers differ. SHAPES collects (layer, box)."""
    segs = [(a, b, L) for a, b, L in zip(pts[:-1], pts[1:], layers) if abs(a[0] - b[0]) + abs(a[1] - b[1]) > 1e-9]
    for a, b, L in segs:
        for bx in wire(cell, L, [a, b], w):
            shapes.append((L, bx))
    for (a, b, L1), (_, _, L2) in zip(segs[:-1], segs[1:]):
        if L1 != L2:
            lo, hi = sorted((L1, L2), key=METALS.index)
            land = {L: w for L in METALS[METALS.index(lo):METALS.index(hi) + 1]}
            for L, bx in stack(cell, b[0], b[1], lo, hi, land).items():
                shapes.append((L, bx))


def core_layout(ly, spec: Spec, block: Block, rcs: list[RingCell], t) -> tuple[object, dict]:
    """The core cell: the block, the supply bars, stacks and trunks at both ends, the bias and the
    signal routes. Returns (cell, info)."""
    import klayout.db as db
    core = ly.create_cell(f"{spec.name}_core")
    core.insert(db.DCellInstArray(ly.cell(block.name).cell_index(), db.DTrans(block.x, block.y)))
    shapes = Shapes()
    lef = io_lef(spec.io_library)
    S, o = spec.side, offset(spec)
    e = spec.end
    info: dict = {"routes": {}, "trunks": []}
    rail_w = t.rail_w
    vss_y = [block.y + t.rail_y(i) for i, n in enumerate(t.rail_nets) if n == "VSS"]
    vdd_y = [block.y + t.rail_y(i) for i, n in enumerate(t.rail_nets) if n == "VDD"]
    band = {n: lef[spec.fillers[0]].rail_band(r) for r, n in spec.rails.items() if n in ("VDD", "VSS")}
    for n, b in band.items():
        if b is None:
            raise ParamError(f"{spec.src}: the kit filler {spec.fillers[0]} has no full-width band of rail {n}")
    if band["VDD"][0] == band["VSS"][0]:
        raise ParamError(f"kit ring: the innermost VDD and VSS bands are both on {band['VDD'][0]}")
    bias = t.bias_nets[0]
    bias_pad = spec.pad_of(bias)
    bias_end = None
    if bias_pad:
        rc = next(r for r in rcs if r.pad == bias_pad)
        px = pad_point(rc, spec)[1][0]
        bias_end = "right" if px > block.x + block.width / 2 else "left"
    sw = spec.supply_w
    for end in ("left", "right"):
        s = 1 if end == "right" else -1
        xe = block.x + block.width if end == "right" else block.x

        def X(d):
            return _snap(xe + s * d)
        # VSS: rails extended to the bar, the bar joins them
        bar0, bar1 = X(e.vss_bar), X(e.vss_bar + e.vss_bar_width)
        for y in vss_y:
            shapes.add("VSS", "Metal1", rect(core, "Metal1", xe, y - rail_w / 2, bar1, y + rail_w / 2))
        shapes.add("VSS", "Metal1", rect(core, "Metal1", bar0, min(vss_y) - rail_w / 2, bar1, max(vss_y) + rail_w / 2))
        # VDD: rail extended past its stack
        for y in vdd_y:
            shapes.add("VDD", "Metal1", rect(core, "Metal1", xe, y - rail_w / 2, X(e.vdd_stack), y + rail_w / 2))
        for net, (layer, v0, v1) in band.items():
            side = spec.trunks[net]
            if side not in ("north", "south"):
                raise ParamError(f"{spec.src}: routing.trunks.{net}: trunks run north or south from the row's ends")
            if net == "VDD":
                cx, cy = X(e.vdd_stack), vdd_y[0]
            else:
                cx = X(e.vss_bar + e.vss_bar_width / 2)
                cy = min(vss_y) if side == "south" else max(vss_y)
            st = stack(core, cx, cy, "Metal1", layer, {"Metal1": None})
            for L, bx in st.items():
                shapes.add(net, L, bx)
            lw = st[layer].width()
            # the trunk: SW wide, its inner edge on the stack's landing, straight into the band
            x_in = st[layer].left if s > 0 else st[layer].right
            if net == "VSS":
                x0, x1 = cx - sw / 2, cx + sw / 2
            else:
                x0, x1 = (x_in, x_in + sw) if s > 0 else (x_in - sw, x_in)
            mid = (v0 + v1) / 2
            yb = o + S - mid if side == "north" else o + mid
            y0, y1 = (cy - lw / 2, yb) if side == "north" else (yb, cy + lw / 2)
            shapes.add(net, layer, rect(core, layer, x0, y0, x1, y1))
            text(core, layer, net, (x0 + x1) / 2, yb)
            info["trunks"].append({"net": net, "end": end, "layer": layer, "x": [round(x0, 3), round(x1, 3)],
                                   "to": side})
        if end == bias_end:
            by = block.y + t.bias_track_y(bias)
            bx = X(e.bias_stack)
            shapes.add(bias, t.bias_layer, rect(core, t.bias_layer, xe, by - t.bias_w / 2, bx, by + t.bias_w / 2))
            info["bias_stack"] = (bx, by)
    # signal routes, in pad order
    w = spec.signal_w
    for rc in rcs:
        p = rc.pad
        if not p or not p.core_pin:
            continue
        pin, P = pad_point(rc, spec)
        if p.net == bias:
            Q, q_layer = info["bias_stack"], t.bias_layer
            cands = [Q]
        else:
            if p.net not in block.pins:
                raise ParamError(f"block {block.name}: port {p.net} has no Metal5 pin shape with its label")
            q_layer = "Metal5"
            cands = None
        ns = rc.side in ("north", "south")
        ymid_n = (block.y + block.height + o + S - 180) / 2
        ymid_s = (block.y + o + 180) / 2

        def attempt(Q):
            if ns:
                lo, hi = ((block.y + block.height + 6, o + S - lef[rc.cell].h - spec.stub - 4) if rc.side == "north"
                          else (o + lef[rc.cell].h + spec.stub + 4, block.y - 6))
                ys = sorted((_snap(lo + k * 0.5) for k in range(int((hi - lo) / 0.5) + 1)),
                            key=lambda y: abs(y - (ymid_n if rc.side == "north" else ymid_s)))
                if abs(P[0] - Q[0]) < 1e-9:
                    ys = ys[:1]
                for yj in ys:
                    pts, layers = [P, (P[0], yj), (Q[0], yj), Q], ["TopMetal1", "TopMetal2", "TopMetal1"]
                    got = trial(pts, layers, Q)
                    if got:
                        return got
                return None
            return trial([P, (Q[0], P[1]), Q], ["TopMetal2", "TopMetal1"], Q)

        def trial(pts, layers, Q):
            rec = Recorder(ly)
            items: list = []
            draw_path(rec, p.net, pts, layers, w, items)
            first = next(L for a, b, L in zip(pts[:-1], pts[1:], layers) if abs(a[0] - b[0]) + abs(a[1] - b[1]) > 1e-9)
            last = [L for a, b, L in zip(pts[:-1], pts[1:], layers) if abs(a[0] - b[0]) + abs(a[1] - b[1]) > 1e-9][-1]
            land = {L: w for L in ("TopMetal1", "TopMetal2")}
            items += [(L, b) for L, b in stack(rec, P[0], P[1], "Metal3", first, land).items()]
            items += [(L, b) for L, b in stack(rec, Q[0], Q[1], q_layer, last, land).items()]
            items += rec.items
            if shapes.clash(p.net, items):
                return None
            return pts, layers, first, last
        got = None
        if cands is None:
            layer, pb = block.pins[p.net]
            a_, eb_, _ = via_size("TopVia1")
            half = (a_ + 2 * eb_) / 2
            xs = [_snap(pb.left + half + k * 0.25) for k in range(int((pb.width() - 2 * half) / 0.25) + 1)]
            # nearest the pad first: across for north/south pads, the track's end towards the pad's side
            xs.sort(key=(lambda x: abs(x - P[0])) if ns else (lambda x: x if rc.side == "west" else -x))
            for x in xs:
                try:
                    Q = port_landing(block, p.net, lambda v, x=x: abs(v - x), ly)
                except ParamError:
                    break
                if abs(Q[0] - x) > 0.3:
                    continue
                got = attempt(Q)
                if got:
                    break
        else:
            Q = cands[0]
            got = attempt(Q)
        if not got:
            raise ParamError(f"{spec.src}: no clash-free route from pad {p.pin} ({rc.side}) to block port {p.net}: "
                             f"change the pad's side or order")
        pts, layers, first, last = got
        items: list = []
        draw_path(core, p.net, pts, layers, w, items)
        land = {L: w for L in ("TopMetal1", "TopMetal2")}
        items += list(stack(core, P[0], P[1], "Metal3", first, land).items())
        items += list(stack(core, Q[0], Q[1], q_layer, last, land).items())
        # the stub from the pad's pin to its stack, the pin's width
        n = inward(rc.side)
        if n[0] == 0:
            y0, y1 = (pin.bottom, P[1]) if n[1] > 0 else (P[1], pin.top)
            items.append(("Metal3", rect(core, "Metal3", pin.left, y0, pin.right, y1)))
        else:
            x0, x1 = (pin.left, P[0]) if n[0] > 0 else (P[0], pin.right)
            items.append(("Metal3", rect(core, "Metal3", x0, pin.bottom, x1, pin.top)))
        text(core, "Metal3", p.net, pin.center().x, pin.center().y)
        for L, bx in items:
            shapes.add(p.net, L, bx)
        info["routes"][p.net] = {"pad": p.pin, "side": rc.side, "points": [[round(a, 3), round(b, 3)] for a, b in pts],
                                 "layers": layers}
    return core, info


# ---- the package GDS ----------------------------------------------------------------------------

@lru_cache(maxsize=None)
def kit_pcells() -> None:
    """The kit's device PCell library SG13_dev in this process (for the bondpad)."""
    import klayout.db as db
    os.environ["KLAYOUT"] = "1"
    py = paths.KIT / "libs.tech" / "klayout" / "python"
    for d in (py, py / "pycell4klayout-api" / "source" / "python"):
        if str(d) not in sys.path:
            sys.path.append(str(d))
    tech_ = db.Technology.create_technology("sg13g2")
    tech_.load(str(paths.KLAYOUT_TECH / "sg13g2.lyt"))
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    if db.Library.library_by_name("SG13_dev") is None:
        raise ParamError("the kit's PCell library SG13_dev did not load")


def bondpad_cell(ly, spec: Spec):
    """The kit's bondpad PCell, made a static cell of this layout."""
    import klayout.db as db
    kit_pcells()
    c = ly.create_cell("bondpad", "SG13_dev", {"shape": spec.bondpad_shape, "diameter": f"{spec.bondpad_size:g}u",
                                                "padType": "bondpad"})
    if c is None:
        raise ParamError("the kit's SG13_dev library has no bondpad PCell")
    ci = ly.convert_cell_to_static(c.cell_index())
    ly.delete_cell(c.cell_index())
    ly.cell(ci).name = "bondpad"
    bb = ly.cell(ci).dbbox()
    if abs(bb.width() - spec.bondpad_size) > 0.02:
        raise ParamError(f"{spec.src}: the kit's bondpad came out {bb.width():g} µm wide, not {spec.bondpad_size:g}")
    return ly.cell(ci)


def bond_cell(ly, spec: Spec):
    """The kit's bondpad, EXIT µm outside the pad cell, joined to the pad's strip on every metal the
    bondpad has by a bridge as wide as the bondpad: the metal leaving the pad opening runs at least
    Pad.fR before it narrows, and the opening keeps Pad.d1R from the pad cell's Activ (both measured:
    a bondpad abutting the 3 µm strip broke both). Origin: the middle of the pad cell's outer edge."""
    import klayout.db as db
    bp = bondpad_cell(ly, spec)
    c = ly.create_cell(f"{spec.name}_bond")
    half = spec.bondpad_size / 2
    c.insert(db.DCellInstArray(bp.cell_index(), db.DTrans(0, -spec.bondpad_exit - half)))
    for layer in METALS:
        if not db.Region(bp.begin_shapes_rec(_li(ly, layer))).is_empty():
            rect(c, layer, -half, -spec.bondpad_exit, half, 0)
    return c


def bond_probe(spec: Spec, cell: str, exit_um: float, path: Path) -> Path:
    """One kit pad CELL with its bondpad EXIT_UM out (the package's bond cell), alone: the DRC case
    for the bondpad's exit (tests: the parameter file's exit is clean, an abutting bondpad is not)."""
    import dataclasses

    import klayout.db as db
    from .draw import new_layout
    ly = new_layout()
    ly.read(str(paths.require_file(io_dir(spec.io_library) / "gds" / f"{spec.io_library}.gds", "kit IO GDS")))
    top = ly.create_cell("bond_probe")
    top.insert(db.DCellInstArray(ly.cell(cell).cell_index(), db.DTrans()))
    link = bond_cell(ly, dataclasses.replace(spec, bondpad_exit=exit_um))
    top.insert(db.DCellInstArray(link.cell_index(), db.DTrans(io_lef(spec.io_library)[cell].w / 2, 0)))
    for c in list(ly.top_cells()):
        if c.cell_index() != top.cell_index():
            ly.prune_cell(c.cell_index(), -1)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def assemble(spec: Spec, block_gds_path: Path, block_name: str):
    """(layout, top cell, ring cells, block, core info) of the package."""
    import klayout.db as db
    from .draw import new_layout
    from .template import load as load_template
    t = load_template()
    ly = new_layout()
    kit_gds = paths.require_file(io_dir(spec.io_library) / "gds" / f"{spec.io_library}.gds", f"kit {spec.io_library} GDS")
    ly.read(str(kit_gds))
    kit_cells = {c.name for c in ly.each_cell()}
    ly.read(str(block_gds_path))
    if ly.cell(block_name) is None:
        raise ParamError(f"{block_gds_path}: no cell {block_name}")
    top = ly.create_cell(spec.name)
    rcs = ring(spec)
    for rc in rcs:
        c = ly.cell(rc.cell)
        if c is None or rc.cell not in kit_cells:
            raise ParamError(f"kit GDS {kit_gds} has no cell {rc.cell}")
        top.insert(db.DCellInstArray(c.cell_index(), rc.trans))
    link = bond_cell(ly, spec)
    half = spec.bondpad_size / 2
    lef = io_lef(spec.io_library)
    for rc in rcs:
        if rc.pad is None:
            continue
        m = lef[rc.cell]
        top.insert(db.DCellInstArray(link.cell_index(), rc.trans * db.DCplxTrans(1, 0, False, m.w / 2, 0)))
        c = rc.trans * db.DPoint(m.w / 2, -spec.bondpad_exit - half)
        text(top, "TopMetal2", rc.pad.pin, c.x, c.y)
    block = read_block(ly, block_name, spec, t)
    core, info = core_layout(ly, spec, block, rcs, t)
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
    # the kit GDS's other cells (its gallery and the cells this package does not use) are dropped
    for c in list(ly.top_cells()):
        if c.cell_index() != top.cell_index():
            ly.prune_cell(c.cell_index(), -1)
    info["die_um"] = [round(v, 3) for v in (top.dbbox().width(), top.dbbox().height())]
    info["ring_side_um"] = spec.side
    info["core_area_um"] = spec.side - 2 * lef[spec.corner].w
    info["block_at"] = [block.x, block.y]
    return ly, top, rcs, block, info


# ---- netlists ----------------------------------------------------------------------------------

def instance_nets(spec: Spec, rc: RingCell, kit_ports: list[str]) -> list[str]:
    """The package nets on a ring cell's CDL ports: rails by spec.rails, the strip by the pad's pin,
    the core-side pin by the block port it serves."""
    out = []
    for pn in kit_ports:
        if pn in spec.rails:
            out.append(spec.rails[pn])
        elif rc.pad and pn == "pad":
            out.append(rc.pad.pin)
        elif rc.pad and pn == rc.pad.core_pin:
            out.append(rc.pad.net)
        else:
            raise ParamError(f"{spec.src}: pin '{pn}' of {rc.cell} ({rc.pad.pin if rc.pad else rc.side}) has "
                             f"no connection in the package")
    return out


def top_pins(spec: Spec) -> list[str]:
    out = []
    for p in spec.pads:
        if p.pin not in out:
            out.append(p.pin)
    for n in spec.rails.values():
        if n not in out:
            out.append(n)
    return out


def package_cdl(spec: Spec, rcs: list[RingCell]) -> str:
    """The package netlist, written from parameters: the block's schematic (psg.prescaler), the kit's
    IO subcircuits from the kit's CDL (read at run time), the ring and the block in the top."""
    from . import netlist
    circs = block_circuits(spec)
    blk = circs[-1]
    kit_cdl = paths.require_file(io_dir(spec.io_library) / "cdl" / f"{spec.io_library}.cdl",
                                 f"kit {spec.io_library} CDL").read_text()
    used = {rc.cell for rc in rcs}
    blocks, ports = kit_subckts(kit_cdl, used)
    lines = [f"* {spec.name}: package netlist written by psg/package.py from {Path(spec.src).name} (do not edit)",
             f"* core {spec.core_v:g} V (VDD/VSS), IO {spec.io_v:g} V (IOVDD/IOVSS); clock input: "
             f"{spec.coupling.replace('_', ' ')}, DC through the clock pads' "
             f"{', '.join(sorted({p.core_pin for p in spec.pads if p.net in ('CLK', 'CLKB')}))} (docs/package.md)",
             netlist.render(circs, "cdl"),
             f"* kit IO subcircuits from {io_dir(spec.io_library) / 'cdl'} (read at run time)",
             "\n".join(blocks), "",
             f".SUBCKT {spec.name} {' '.join(top_pins(spec))}",
             f"XBLOCK {' '.join(blk.ports)} {blk.name}"]
    for k, rc in enumerate(rcs):
        tag = rc.pad.pin if rc.pad else f"{rc.side}{k}"
        lines.append(f"XIO_{tag} {' '.join(instance_nets(spec, rc, ports[rc.cell]))} {rc.cell}")
    lines.append(f".ENDS {spec.name}")
    return "\n".join(lines) + "\n"


def lvs_cdl(spec: Spec) -> str:
    """The LVS reference: the package netlist with every kit IO cell reduced as lvs_layout reduces it
    (a pad joins its bondpad to its core-side net; a supply pad's bondpad is its rail), so each
    padded block port carries its pad's pin name."""
    from . import netlist
    circs = block_circuits(spec)
    blk = circs[-1]
    name = {p.net: p.pin for p in spec.pads if p.core_pin}
    lines = [f"* {spec.name}: LVS reference written by psg/package.py: the package netlist with the kit IO cells "
             f"reduced to their connectivity (docs/package.md)",
             netlist.render(circs, "cdl"), "",
             f".SUBCKT {spec.name} {' '.join(top_pins(spec))}",
             f"XBLOCK {' '.join(name.get(pn, pn) for pn in blk.ports)} {blk.name}",
             f".ENDS {spec.name}"]
    return "\n".join(lines) + "\n"


def lvs_layout(ly, spec: Spec, rcs: list[RingCell]):
    """A copy of the package for the LVS, every kit IO cell reduced to its connectivity, drawn from
    the kit's LEF: each rail one band across the cell on the layer of its innermost band (an L around
    the corner), so the ring's rails run on through every cell; the bondpad strip on the bondpad's
    metals; and one path from the strip to the core-side pin (signal pads) or to the rail the strip
    belongs to (supply pads). The kit's LVS then compares everything this package draws, the block
    device by device, and which bondpad reaches which block port; not the inside of the kit's cells
    (docs/package.md: they do not pass the kit's LVS against the kit's CDL). Core-side labels of
    padded nets are dropped (the bondpad's label names the net)."""
    import klayout.db as db
    lef = io_lef(spec.io_library)
    out = db.Layout()
    out.dbu = ly.dbu
    out.assign(ly)
    bridge = [L for L in METALS if not db.Region(out.cell(f"{spec.name}_bond").begin_shapes_rec(_li(out, L))).is_empty()]
    filler = lef[spec.fillers[0]]
    bands = {r: filler.rail_band(r) for r in RAILS}
    free = [L for L in METALS[1:] if L not in {b[0] for b in bands.values()}]   # layers with no band

    def feed(c, x, v_to, to_layer):
        """A path at x from the strip (v = 0) to (x, v_to) on TO_LAYER, on a layer with no band,
        with a cut at each end (the stack's landings lie on layers free at that point)."""
        t = METALS.index(to_layer)

        def clear(L):    # no band at v_to on the layers a stack from L to TO_LAYER passes
            between = METALS[min(t, METALS.index(L)) + 1:max(t, METALS.index(L))]
            return not any(b[0] in between and b[1] <= v_to <= b[2] for b in bands.values())
        bar = min((L for L in free if clear(L)), key=lambda L: abs(METALS.index(L) - t))
        rect(c, bar, x - 0.5, 1.0, x + 0.5, v_to)
        for v, L in ((1.5, bridge[0]), (v_to - 0.3, to_layer)):
            lo, hi = sorted((bar, L), key=METALS.index)
            for k in range(METALS.index(lo), METALS.index(hi)):
                a, b = METALS[k], METALS[k + 1]
                rect(c, a, x - 0.4, v - 0.4, x + 0.4, v + 0.4)
                rect(c, b, x - 0.4, v - 0.4, x + 0.4, v + 0.4)
                cut = VIAS[(a, b)]
                rect(c, cut, x - 0.1, v - 0.1, x + 0.1, v + 0.1)
    for name in sorted({rc.cell for rc in rcs}):
        c = out.cell(name)
        c.clear()
        m = lef[name]
        strip = next((r for L, r in m.pins.get(m.strip_pin() or "", []) if L == "TopMetal2"), None)
        for pn in m.pins:
            if pn in RAILS:
                layer, v0, v1 = bands[pn]
                if name == spec.corner:
                    r = db.Region(db.DBox(v0, v0, m.w, v1).to_itype(out.dbu)) + \
                        db.Region(db.DBox(v0, v0, v1, m.h).to_itype(out.dbu))
                    c.shapes(_li(out, layer)).insert(r.merged())
                else:
                    rect(c, layer, 0, v0, m.w, v1)
                text(c, layer, pn, m.w / 2 if name != spec.corner else m.w - 0.5, (v0 + v1) / 2)
            else:
                r = m.core_rect(pn)
                if r is not None:
                    rect(c, "Metal3", *r)
                    text(c, "Metal3", pn, (r[0] + r[2]) / 2, (r[1] + r[3]) / 2)
        if strip is not None:
            for L in bridge:
                rect(c, L, *strip)
            sp = m.strip_pin()
            text(c, bridge[-1], sp, (strip[0] + strip[2]) / 2, 1.5)
            if sp in RAILS:
                layer, v0, v1 = bands[sp]
                feed(c, (strip[0] + strip[2]) / 2, (v0 + v1) / 2, layer)
            else:
                cores = [pn for pn in m.pins if pn not in RAILS and pn != sp and m.core_rect(pn)]
                for pn in cores:
                    if any(rc.cell == name and rc.pad and rc.pad.core_pin == pn for rc in rcs):
                        r = m.core_rect(pn)
                        feed(c, (r[0] + r[2]) / 2, (r[1] + r[3]) / 2, "Metal3")
    for c in list(out.top_cells()):
        if c.name != spec.name:
            out.prune_cell(c.cell_index(), -1)
    core = out.cell(f"{spec.name}_core")
    padded = {p.net for p in spec.pads if p.core_pin}
    tli = _li(out, "Metal3.text")
    for sh in list(core.shapes(tli).each()):
        if sh.is_text() and sh.text_string in padded:
            sh.delete()
    return out


# ---- the extracted core path in ngspice ---------------------------------------------------------

def core_extract_layout(ly, spec: Spec, rcs: list[RingCell]):
    """What Magic extracts: the core cell (block, trunks, routes) and the ring's VDD/VSS rails as the
    bands the trunks meet (one layer each, drawn from the kit's LEF), flattened. Labels: each padded
    net at its pad's core-side pin (where the pad's netlist joins it), VDD/VSS on the rails in front of
    their pads; the block's own labels of those nets are dropped, its internal ones kept."""
    import klayout.db as db
    lef = io_lef(spec.io_library)
    out = db.Layout()
    out.dbu = ly.dbu
    out.assign(ly)
    filler = lef[spec.fillers[0]]
    top = out.cell(spec.name)
    for inst in list(top.each_inst()):
        if inst.cell.name != f"{spec.name}_core":
            inst.delete()
    for c in list(out.top_cells()):
        if c.cell_index() != top.cell_index():
            out.prune_cell(c.cell_index(), -1)
    top.flatten(-1, True)
    supplies = ("VDD", "VSS")
    pins = {rc.pad.net: pad_point(rc, spec)[0].enlarged(0.01, 0.01) for rc in rcs if rc.pad and rc.pad.core_pin}
    for li in out.layer_indexes():
        if out.get_info(li).datatype != 25:
            continue
        for sh in list(top.shapes(li).each()):
            if not sh.is_text():
                continue
            n = sh.text_string
            if n in supplies or (n in pins and not pins[n].contains(db.DPoint(sh.dtext.x, sh.dtext.y))):
                sh.delete()
            elif n in pins:     # a port of the extracted core: Magic makes ports of labels on pin shapes
                top.shapes(_li(out, tech_pin(out, li))).insert(db.DBox(sh.dtext.x - 0.1, sh.dtext.y - 0.1,
                                                                   sh.dtext.x + 0.1, sh.dtext.y + 0.1))
    for r, n in spec.rails.items():
        if n not in supplies:
            continue
        layer, v0, v1 = filler.rail_band(r)
        for rc in rcs:
            m = lef[rc.cell]
            reg = db.Region(db.DBox(0 if rc.side != "corner" else v0, v0, m.w, v1).to_itype(out.dbu))
            if rc.side == "corner":
                reg += db.Region(db.DBox(v0, v0, v1, m.h).to_itype(out.dbu))
            top.shapes(_li(out, layer)).insert(reg.merged().transformed(db.ICplxTrans(rc.trans, out.dbu)))
        sup = next(rc for rc in rcs if rc.pad and rc.pad.net == n and not rc.pad.core_pin)
        c = sup.trans * db.DPoint(lef[sup.cell].w / 2, (v0 + v1) / 2)
        text(top, layer, n, c.x, c.y)
        rect(top, f"{layer}.pin", c.x - 1, c.y - 1, c.x + 1, c.y + 1)
    return out


def tech_pin(ly, text_li: int) -> str:
    """The pin-purpose layer name of a text layer index (Metal3.text -> Metal3.pin)."""
    info = ly.get_info(text_li)
    for name, (l, d) in tech.layers().items():
        if (l, d) == (info.layer, info.datatype) and name.endswith(".text"):
            return name[:-len(".text")] + ".pin"
    raise KeyError(f"no pin layer for {info}")


def io_spice(spec: Spec) -> dict[str, tuple[list[str], list[str]]]:
    """{subckt: (ports, instance lines)} of the kit's IO SPICE netlist."""
    text_ = paths.require_file(io_dir(spec.io_library) / "spice" / f"{spec.io_library}.spi",
                               f"kit {spec.io_library} SPICE").read_text()
    out = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text_, re.M | re.I | re.S):
        out[m.group(1)] = (m.group(2).split(), [ln for ln in m.group(3).splitlines() if ln.strip() and not ln.startswith("*")])
    return out


def pad_lines(spec: Spec, rc: RingCell, conn: dict, whole: bool) -> list[str]:
    """The kit pad's netlist in the bench, its ports on CONN. WHOLE: the pad subcircuit itself; else
    only the pad's own instances that touch its core-side pin (an output pad's core-side input
    stage), its other internal nets local to this pad."""
    kit = io_spice(spec)
    if rc.cell not in kit:
        raise ParamError(f"kit {spec.io_library} SPICE has no subcircuit {rc.cell}")
    ports, body = kit[rc.cell]
    tag = rc.pad.pin
    if whole:
        return [f"XP_{tag} {' '.join(conn.get(pn, f'nc_{tag}_{pn}') for pn in ports)} {rc.cell}"]
    out = []
    for ln in body:
        t = ln.split()
        nets, sub = t[1:-1], t[-1]
        if rc.pad.core_pin not in nets:
            continue
        mapped = [conn[n] if n in conn else f"{tag.lower()}_{n}" for n in nets]
        out.append(f"{t[0]}_{tag} {' '.join(mapped)} {sub}")
    if not out:
        raise ParamError(f"kit {rc.cell}: nothing in its netlist touches {rc.pad.core_pin}")
    return out


def count_run(spec: Spec, netlist_path: Path, subckt: list[str], corner: str, f_ghz: float, workdir: Path,
              rcs: list[RingCell]) -> dict:
    """The 8/9 count on the extracted core path, the kit's pad netlists on every padded net: counts
    of Clk cycles per Fout period at the output pad's core-side input (psg.circuits.sim)."""
    from . import prescaler
    from .circuits.sim import corners, count_times, count_waves, dmp_checks
    from . import spice
    from .benches import render_bench
    p, d, _ = prescaler.load(spec.prescaler)
    c = corners()[corner]
    sc = spec.sim_corners[corner]
    b = d["bench"]
    T = 1e-9 / f_ghz
    t_mode, tstop = count_times(b, T)
    node = {"CLK": "clk", "CLKB": "clkb", "MODE": "mode", "FOUT": "fout", "VBN": "vbn", "VDD": "vdd", "VSS": "0"}
    need = {"CLK", "CLKB", "MODE", "FOUT", "VBN", "VDD", "VSS"}
    missing = need - set(subckt[1:])
    if missing:
        raise ParamError(f"{netlist_path}: the extracted core lacks ports {sorted(missing)}")
    ports = [node.get(pn, f"nc_{pn.lower()}") for pn in subckt[1:]]
    pads, pad_node = [], {}
    for rc in rcs:
        if not rc.pad or not rc.pad.core_pin or rc.pad.net not in spec.sim_pads:
            continue
        pr = rc.pad
        pad_node[pr.net] = f"pad_{pr.pin.lower()}"
        conn = {"vss": "0", "vdd": "vdd", "iovss": "0", "iovdd": "iovdd", "pad": pad_node[pr.net],
                pr.core_pin: node[pr.net]}
        pads += pad_lines(spec, rc, conn, whole=pr.net != "FOUT")
    for n in ("CLK", "CLKB", "FOUT"):
        if n not in pad_node:
            raise ParamError(f"{spec.src}: 'sim.pads' must hold the clock pads and the output pad ({n})")
    clk, out = spec.pad_of("CLK"), spec.pad_of("FOUT")
    stim = [f"VCK src_clk 0 sin({p['clock_in']['vcm']} {p['clock_in']['vamp']} {f_ghz}g 0 0 0)",
            f"VCKB src_clkb 0 sin({p['clock_in']['vcm']} {p['clock_in']['vamp']} {f_ghz}g 0 0 180)",
            f"RSCK src_clk {pad_node['CLK']} {spec.source_ohm:g}", f"RSCKB src_clkb {pad_node['CLKB']} {spec.source_ohm:g}"]
    rise = spec.mode_rise_ns * 1e-9
    if "MODE" in pad_node:     # IO levels at the mode pad
        stim.append(f"VMODE {pad_node['MODE']} 0 pwl(0 0 {t_mode} 0 {t_mode + rise} {sc.io_v})")
    else:                      # core levels at the block, as psg.prescaler's bench
        stim.append(f"VMODE mode 0 pwl(0 0 {t_mode} 0 {t_mode + rise} {c['vdd']})")
    bias = "VBN"
    stim.append(f"IREF iovdd {pad_node.get(bias, node[bias])} {p['biased']['iref_ua']}u")
    stem = f"pkg_{corner}_{f_ghz:g}g"
    deck = render_bench("package_count.sp.j2", title=stem, corner=c, dio=sc.dio, io_v=sc.io_v,
                        io_spice=str(io_dir(spec.io_library) / "spice" / f"{spec.io_library}.spi"),
                        netlist=str(Path(netlist_path).resolve()), vcm=p["clock_in"]["vcm"],
                        vamp=p["clock_in"]["vamp"], f_ghz=f_ghz, source_ohm=spec.source_ohm,
                        clk_cell=clk.cell, clk_pin=clk.core_pin, out_cell=out.cell, out_pin=out.core_pin,
                        pad_nets=sorted(pad_node), stimuli=stim, pads=pads, ports=ports, subckt=subckt[0],
                        t_mode=t_mode, tstep=T / b["steps_per_clk"], tstop=tstop, wave=f"{stem}.txt")
    t0 = time.time()
    meas = spice.run(deck, workdir, stem, timeout=7200)
    # both supply measures first: a missing or NaN one is an error naming it, never a NaN in the report
    ivdd = {k: spice.measured(meas, k, Path(workdir) / f"{stem}.log") for k in ("ivdd_avg", "ivdd_avg9")}
    w = spice.read_wrdata(Path(workdir) / f"{stem}.txt")
    x = count_waves(w, T, c["vdd"], t_mode, tstop, b)
    r = {"corner": corner, "f_ghz": f_ghz, "period_ps": round(T * 1e12, 1),
         "counts_mode_low": x["low"], "counts_mode_high": x["high"],
         "select_widths_ps": [round((e - a) * 1e12, 1) for a, e in x["spans"]],
         "hold_min_diff_v": [round(v, 3) for v in x["hold_min"]],
         # the clock at the block's input, peak per side (a quarter of the differential peak-to-peak)
         "clk_core_peak_v": round(float((w["v(clk)"] - w["v(clkb)"]).max() - (w["v(clk)"] - w["v(clkb)"]).min()) / 4, 3),
         "ivdd_ma_mode_low": round(-ivdd["ivdd_avg"] * 1e3, 3),
         "ivdd_ma_mode_high": round(-ivdd["ivdd_avg9"] * 1e3, 3),
         "sim_s": round(time.time() - t0, 1)}
    r.update(dmp_checks(r, b["count_fout_periods"]))
    return r


# ---- checks on the written GDS ------------------------------------------------------------------

def ring_check(gds: Path, spec: Spec) -> list[str]:
    """The ring as written: the kit IO cells tile the frame between the ring's outer edge and the core
    area exactly (no overlap, no gap), each faces outwards on its side (its bondpad edge on the ring's
    outer edge), pads sit on the pad grid, and every pad of the parameter file is there, in order,
    of its cell. Problems as lines (empty: the ring is right)."""
    import klayout.db as db
    lef = io_lef(spec.io_library)
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(spec.name)
    if top is None:
        return [f"{gds}: no top cell {spec.name}"]
    S, o = spec.side, offset(spec)
    cw = lef[spec.corner].w
    frame = db.Region(db.DBox(o, o, o + S, o + S).to_itype(ly.dbu)) - \
        db.Region(db.DBox(o + cw, o + cw, o + S - cw, o + S - cw).to_itype(ly.dbu))
    problems, feet = [], []
    seen: dict[str, list] = {s: [] for s in SIDES}
    for inst in top.each_inst():
        name = inst.cell.name
        if name not in lef:
            continue
        m = lef[name]
        t = inst.dcplx_trans
        foot = t * db.DBox(0, 0, m.w, m.h)
        outer = t * db.DBox(0, 0, m.w, 0)      # the bondpad edge (y = 0)
        feet.append((name, foot))
        if not (db.Region(foot.to_itype(ly.dbu)) - frame).is_empty():
            problems.append(f"{name} at {foot}: outside the ring's frame")
            continue
        if name == spec.corner:
            continue
        side = ("south" if abs(outer.bottom - o) < 1e-3 and abs(outer.top - o) < 1e-3 else
                "north" if abs(outer.bottom - o - S) < 1e-3 and abs(outer.top - o - S) < 1e-3 else
                "west" if abs(outer.left - o) < 1e-3 and abs(outer.right - o) < 1e-3 else
                "east" if abs(outer.left - o - S) < 1e-3 and abs(outer.right - o - S) < 1e-3 else None)
        if side is None:
            problems.append(f"{name} at {foot}: its bondpad edge is not on the ring's outer edge")
            continue
        pos = (foot.left if side in ("south", "north") else foot.bottom) - o
        if abs(pos / spec.pad_grid - round(pos / spec.pad_grid)) > 1e-6:
            problems.append(f"{name} on the {side} side at {pos:g} µm: off the {spec.pad_grid:g} µm pad grid")
        seen[side].append((pos, name))
    total = sum(f.area() for _, f in feet)
    if abs(total - frame.area() * ly.dbu ** 2) > 1e-3:
        problems.append(f"the ring cells cover {total:.3f} µm², the frame is {frame.area() * ly.dbu ** 2:.3f} µm²: "
                        f"a gap or an overlap")
    for i, (n1, f1) in enumerate(feet):
        for n2, f2 in feet[i + 1:]:
            ov = f1 & f2
            if not ov.empty() and ov.area() > 1e-6:
                problems.append(f"{n1} at {f1} overlaps {n2} at {f2}")
    for side in SIDES:
        want = [p.cell for p in spec.pads if p.side == side]
        got = [n for _, n in sorted(seen[side]) if not n.startswith(tuple(spec.fillers)) and n not in spec.fillers]
        if got != want:
            problems.append(f"{side} side: pads {got}, the parameter file says {want}")
    return problems


def kit_io_lvs(spec: Spec, cells: list[str], out: Path) -> dict:
    """The evidence for reducing the kit IO cells in the package LVS: each used kit IO cell with
    devices, alone, through the kit's LVS (deep) against the kit's CDL as shipped, then against a copy
    (in build/ only) with the CDL's resistor model `$[res_rppd]` renamed `rppd`, the name the kit's
    LVS reader knows. {cell: {'as_shipped': verdict, 'rppd_renamed': verdict}}."""
    import klayout.db as db
    from .verify import lvs
    src = io_dir(spec.io_library)
    kit_gds = src / "gds" / f"{spec.io_library}.gds"
    cdl = src / "cdl" / f"{spec.io_library}.cdl"
    out.mkdir(parents=True, exist_ok=True)
    renamed = out / f"{spec.io_library}_rppd.cdl"
    renamed.write_text(cdl.read_text().replace("$[res_rppd]", "rppd"))
    res = {}
    for name in cells:
        ly = db.Layout()
        ly.read(str(kit_gds))
        keep = ly.cell(name)
        for c in list(ly.top_cells()):        # the kit GDS's gallery holds every cell: drop it alone,
            if c.cell_index() != keep.cell_index():
                ly.delete_cell(c.cell_index())
        for c in list(ly.top_cells()):        # then what is not under this cell
            if c.cell_index() != keep.cell_index():
                ly.prune_cell(c.cell_index(), -1)
        gds = out / f"{name}.gds"
        ly.write(str(gds))
        res[name] = {}
        for tag, net in (("as_shipped", cdl), ("rppd_renamed", renamed)):
            try:
                r = lvs.run(gds, net, name, out / f"{name}_{tag}")
                res[name][tag] = {"match": bool(r["match"] and r["log_says_pass"]),
                                  "circuits": {k: v for k, v in _status(r["report"]).items() if v != "Match"}}
            except lvs.LvsError:
                log = (out / f"{name}_{tag}" / "run_lvs.log").read_text()
                err = next((ln.split("ERROR:", 1)[-1].strip() for ln in log.splitlines()
                            if "Can't find" in ln or "RuntimeError" in ln), "no .lvsdb written")
                err = re.sub(r"^In \S+: ", "", err).replace(str(paths.KIT), "$PDK_ROOT/ihp-sg13g2")
                res[name][tag] = {"match": False, "error": err[:200]}
    return res


def _status(lvsdb: str) -> dict:
    from .block import circuit_status
    return circuit_status(Path(lvsdb))


# ---- the run ------------------------------------------------------------------------------------

def build(params_path: Path | None = None, jobs: int = 2, checks: tuple[str, ...] = ("drc", "lvs", "pex", "sim", "png"),
          out_root: Path | None = None, log=None) -> dict:
    """Generate the package into <out_root or build>/package/<name>/ (staged: nothing is left behind
    when generation fails) and run CHECKS on it; report.json records each result and its time."""
    from concurrent.futures import ThreadPoolExecutor

    from .block import judge
    from .context import staged
    from .verify import drc, lvs, pex
    t0 = time.time()

    def step(msg):
        if log:
            log(f"[{time.time() - t0:6.1f} s] {msg}")
    from . import prescaler
    spec = load(params_path)                        # every key checked before anything is written
    secs: dict = {}
    t = time.time()
    name = spec.name
    out = Path(out_root or paths.BUILD) / "package" / name
    bname = block_circuits(spec)[-1].name
    with staged(out) as stage:
        # the block's layout by psg.prescaler itself, every run (2 s): never a stale build/<block>/
        step(f"block {bname}: layout by psg.prescaler from {spec.prescaler.name}")
        prescaler.build(spec.prescaler, checks=(), out_root=stage / "block")
        ly, top, rcs, block, info = assemble(spec, stage / "block" / bname / f"{bname}_flat.gds", bname)
        ly.write(str(stage / f"{name}.gds"))
        (stage / f"{name}.cdl").write_text(package_cdl(spec, rcs))
        (stage / "lvs").mkdir()
        lvs_layout(ly, spec, rcs).write(str(stage / "lvs" / f"{name}_lvs.gds"))
        (stage / "lvs" / f"{name}_lvs.cdl").write_text(lvs_cdl(spec))
        (stage / "pex").mkdir()
        core_extract_layout(ly, spec, rcs).write(str(stage / "pex" / f"{name}_core.gds"))
    secs["generate"] = round(time.time() - t, 1)
    gds = out / f"{name}.gds"
    rep: dict = {"package": name, "params": spec.src, "block": bname,
                 "block_gds": str(out / "block" / bname / f"{bname}_flat.gds"), "gds": str(gds),
                 "die_um": info["die_um"], "ring_side_um": spec.side, "core_area_um": info["core_area_um"],
                 "block_at_um": info["block_at"], "block_um": [block.width, block.height],
                 "supplies": {"core_v": spec.core_v, "io_v": spec.io_v},
                 "pads": [{"pin": p.pin, "cell": p.cell, "side": p.side, "net": p.net, "core_pin": p.core_pin}
                          for p in spec.pads],
                 "unconnected": spec.unconnected, "clock_input": {"coupling": spec.coupling,
                                                                  "source_ohm": spec.source_ohm},
                 "routes": info["routes"], "trunks": info["trunks"], "sim_pads": list(spec.sim_pads)}
    step("ring check")
    t = time.time()
    rep["ring"] = {"problems": ring_check(gds, spec)}
    rep["ring"]["pass"] = not rep["ring"]["problems"]
    secs["ring"] = round(time.time() - t, 1)
    if "drc" in checks:
        step("kit DRC (--no_density) on the merged GDS")
        t = time.time()
        rep["drc"] = drc.run(gds, name, out / "drc", threads=jobs)
        rep["drc"]["pass"] = rep["drc"]["errors"] == 0
        secs["drc"] = round(time.time() - t, 1)
    if "lvs" in checks:
        step("kit LVS (deep), kit IO cells reduced to their connectivity")
        t = time.time()
        d = out / "lvs"
        rep["lvs"] = judge(lvs.run(d / f"{name}_lvs.gds", d / f"{name}_lvs.cdl", name, d / "run"))
        secs["lvs"] = round(time.time() - t, 1)
    if "kitio" in checks:
        cells = sorted({p.cell for p in spec.pads})
        step(f"kit LVS of the kit's own IO cells against the kit's CDL: {cells}")
        t = time.time()
        rep["kit_io_lvs"] = kit_io_lvs(spec, cells, out / "kit_io_lvs")
        secs["kitio"] = round(time.time() - t, 1)
    if "pex" in checks:
        step("Magic RC extraction of the core (block, trunks, routes, the ring's VDD/VSS rails)")
        t = time.time()
        rep["pex"] = pex.run(out / "pex" / f"{name}_core.gds", name, out / "pex" / "rc", mode="rc")
        rep["pex"]["pass"] = rep["pex"]["devices"] > 0
        secs["pex"] = round(time.time() - t, 1)
    if "sim" in checks and "pex" in checks:
        from . import prescaler
        _, d_, _ = prescaler.load(spec.prescaler)
        must = d_["bench"]["extracted_must_pass_ghz"]
        runs = [(c, must[c]) for c in spec.sim_corners if c in must]
        step(f"ngspice, the extracted core path with the kit's pad netlists: {runs}")
        t = time.time()

        def one(cf):
            c, f = cf
            r = count_run(spec, Path(rep["pex"]["netlist"]), rep["pex"]["subckt"], c, f, out / "sim" / f"{c}_{f:g}g", rcs)
            step(f"  {c} {f:g} GHz: mode 0 {r['counts_mode_low']}, mode 1 {r['counts_mode_high']} -> "
                 f"{'pass' if r['pass'] else 'FAIL'} ({r['sim_s']} s)")
            return r
        with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(runs)))) as ex:
            rep["count"] = list(ex.map(one, runs))
        secs["sim"] = round(time.time() - t, 1)
    if "png" in checks:
        from .views.png import render
        t = time.time()
        render(gds, out / f"{name}.png", name, 640, 640, texts=False)
        secs["png"] = round(time.time() - t, 1)
    verdict(rep, checks)
    secs["total"] = round(time.time() - t0, 1)
    rep["seconds"] = secs
    (out / "report.json").write_text(json.dumps(rep, indent=2) + "\n")
    (out / "report.md").write_text(report_md(rep) + "\n")
    return rep


def verdict(rep: dict, checks: tuple[str, ...]) -> dict:
    """REP's verdicts, in place: every check asked for must have written its own `pass` (psg/verdicts.py), and
    the count, when asked, must have counted at least one point with each passing: none counted is a
    failure, never a pass. A count not asked is None ('not run' in the report)."""
    rep["signoff_pass"], rep["signoff_problems"] = verdicts.judge(
        rep, ["ring"] + [k for k in ("drc", "lvs", "pex") if k in checks])
    if "sim" in checks:
        rep["function_pass"] = bool(rep.get("count")) and all(r.get("pass") is True for r in rep["count"])
    else:
        rep["function_pass"] = None
    rep["pass"] = rep["signoff_pass"] and rep["function_pass"] is not False
    return rep


def report_md(rep: dict) -> str:
    L = [f"# {rep['package']} (from {Path(rep['params']).name})", "",
         f"Die {rep['die_um'][0]:g} × {rep['die_um'][1]:g} µm (pad ring {rep['ring_side_um']:g} µm square, core area "
         f"{rep['core_area_um']:g} µm square); block {rep['block']} {rep['block_um'][0]:g} × {rep['block_um'][1]:g} µm; "
         f"supplies core {rep['supplies']['core_v']:g} V, IO {rep['supplies']['io_v']:g} V.", "",
         "| pad | kit cell | side | serves |", "|---|---|---|---|"]
    for p in rep["pads"]:
        L.append(f"| {p['pin']} | {p['cell']} | {p['side']} | {p['net']}" + (f" (core pin {p['core_pin']})" if p["core_pin"] else "") + " |")
    L += ["", "| check | result | time (s) |", "|---|---|---|"]
    s = rep["seconds"]
    L.append(f"| ring check (tiling, orientation, pad grid, pad order) | {'clean' if rep['ring']['pass'] else 'FAIL: ' + '; '.join(rep['ring']['problems'][:3])} | {s.get('ring', '-')} |")
    if "drc" in rep:
        L.append(f"| kit DRC (--no_density) on the merged GDS | {rep['drc']['errors']} errors {rep['drc']['by_rule'] or ''} | {s.get('drc', '-')} |")
    if "lvs" in rep:
        L.append(f"| kit LVS (deep), kit IO cells reduced to their connectivity | {'match' if rep['lvs']['pass'] else 'NO MATCH'} "
                 f"({', '.join(f'{k} {v}' for k, v in rep['lvs']['circuit_status'].items())}) | {s.get('lvs', '-')} |")
    if "kit_io_lvs" in rep:
        for c, v in rep["kit_io_lvs"].items():
            def say(x):
                return "match" if x["match"] else (x.get("error") or "no match: " + ", ".join(f"{k} {s_}" for k, s_ in x["circuits"].items()))
            L.append(f"| kit LVS of the kit's {c} alone against the kit's CDL | as shipped: {say(v['as_shipped'])}; "
                     f"res_rppd renamed rppd: {say(v['rppd_renamed'])} | |")
    if "pex" in rep:
        L.append(f"| Magic RC extraction of the core | {rep['pex']['devices']} devices, {rep['pex']['resistors']} R, "
                 f"{rep['pex']['capacitors']} C | {s.get('pex', '-')} |")
    if rep.get("count"):
        L += ["", f"The extracted core path with the kit's pad netlists ({', '.join(rep['sim_pads'])}: input pads whole, "
              f"driven at their bondpads from {rep['clock_input']['source_ohm']:g} Ω per side; the output pad's core-side "
              f"input stage), counts of Clk cycles per Fout period at the output pad's core-side input:", "",
              "| corner | f (GHz) | mode 0 | mode 1 | d / T | clock at the core (V peak per side) | I(VDD) mA | verdict | sim (s) |",
              "|---|---|---|---|---|---|---|---|---|"]
        from .prescaler import _runs
        for r in rep["count"]:
            dt = sorted({round(x / r["period_ps"], 2) for x in r["select_widths_ps"]})
            L.append(f"| {r['corner']} | {r['f_ghz']:g} | {_runs(r['counts_mode_low'])} | {_runs(r['counts_mode_high'])} | "
                     f"{dt[0] if dt else '-'}..{dt[-1] if dt else '-'} | {r['clk_core_peak_v']} | {r['ivdd_ma_mode_high']} | "
                     f"{'pass' if r['pass'] else 'FAIL'} | {r['sim_s']} |")
    fn = {None: "not run", True: "PASS", False: "FAIL"}[rep.get("function_pass")]
    L += ["", f"Sign-off (ring, DRC, LVS, extraction; their planted faults: reports/damage.md): "
              f"{'PASS' if rep['signoff_pass'] else 'FAIL'}; count at tt/ss must-pass: {fn}; "
              f"times (s): {', '.join(f'{k} {v}' for k, v in s.items())}"]
    return "\n".join(L)


@paths.runs_on_kit
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m psg.package", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--params", type=Path, default=None, help="package parameter file (params/package.yaml)")
    ap.add_argument("--jobs", type=int, default=cpus.available())
    ap.add_argument("--checks", default="drc,lvs,kitio,pex,sim,png")
    a = ap.parse_args(argv)
    problems = paths.check_environment()
    if problems:
        for pr in problems:
            print(f"error: {pr}", file=sys.stderr)
        return 2
    # the sources as this run reads them, for the committed summary's made_by stamp
    made_by = provenance.stamp(("psg.package",), provenance.command("psg.package", argv))
    try:
        rep = build(a.params, a.jobs, tuple(x for x in a.checks.split(",") if x),
                    log=lambda m: print(m, flush=True))
    except (ParamError, paths.MissingTool) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    print(report_md(rep))
    default = a.params is None or Path(a.params).resolve() == (paths.PARAMS / "package.yaml").resolve()
    if default and "png" in a.checks:         # the default package's picture and report, committed
        out = Path(rep["gds"]).parent
        shutil.copy(out / f"{rep['package']}.png", paths.ROOT / "reports" / "package.png")
        (paths.ROOT / "reports" / "package.md").write_text(
            "# The packaged 8/9 prescaler (generated by `make package`)\n\n" + (out / "report.md").read_text()
            + "\n![package](package.png)\n")
    if default and set(SUMMARY_CHECKS) <= set(a.checks.split(",")):
        # the committed verdicts make test reads (tests/test_reports.py), stamped with the sources that made them
        SUMMARY.write_text(json.dumps(summary(rep, made_by), indent=1) + "\n")
        print(f"wrote {SUMMARY.relative_to(paths.ROOT)}")
    for pr in rep["signoff_problems"] + ([] if rep["function_pass"] is not False else
                                         ["the extracted count at the must-pass points: FAIL or not counted"]):
        print(f"error: {pr}", file=sys.stderr)
    return 0 if rep["pass"] else 1


# the committed summary of the default package (make package): every verdict of its sign-off and count
SUMMARY = paths.ROOT / "reports" / "package.json"
SUMMARY_CHECKS = ("drc", "lvs", "kitio", "pex", "sim")


def summary(rep: dict, made_by: dict) -> dict:
    """The verdicts of a full package build, as make test reads them (reports/package.json)."""
    return {
        "made_by": made_by, "package": rep["package"], "pass": rep["pass"], "signoff_pass": rep["signoff_pass"],
        "ring_pass": rep["ring"]["pass"], "ring_problems": rep["ring"]["problems"],
        "drc_errors": rep["drc"]["errors"], "drc_by_rule": rep["drc"]["by_rule"],
        "lvs_match": rep["lvs"]["pass"], "lvs_circuit_status": rep["lvs"]["circuit_status"],
        "kit_io_cells_lvs": {c: v["rppd_renamed"]["match"] for c, v in rep["kit_io_lvs"].items()},
        "kit_io_cells_lvs_match": all(v["rppd_renamed"]["match"] for v in rep["kit_io_lvs"].values()),
        "pads": [{"cell": p["cell"], "net": p.get("net")} for p in rep["pads"]],
        "count": [{k: r[k] for k in ("corner", "f_ghz", "pass", "counts_mode_low", "counts_mode_high", "holds",
                                     "d_ok", "ivdd_ma_mode_high", "sim_s") if k in r} for r in rep["count"]],
        "function_pass": rep["function_pass"], "seconds": rep["seconds"]}


if __name__ == "__main__":
    raise SystemExit(main())
