"""`make package` (issue 14): the 8/9 prescaler packaged for the shuttle.

    python -m psg.package [--params params/package.yaml] [--jobs N] [--checks drc,lvs,pex,sim,png]

One block (params/package.yaml): the prescaler block of psg.prescaler (its GDS read from
build/<block>/, built there first when absent) with its bias mirror and its CML-to-CMOS output stage,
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

The routing is written from the block's port list (the prescaler's block schematic) and from the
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

from . import paths, tech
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
    fout_load_pf: float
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
    _known(end, {"vdd_stack", "bias_stack", "vss_bar"}, f"{src}.routing.end")
    ck = get(pk, "clock_input", dict, src=src)
    _known(ck, {"coupling", "source_ohm"}, f"{src}.clock_input")
    sim = get(pk, "sim", dict, src=src)
    _known(sim, {"corners", "fout_load_pf", "mode_rise_ns"}, f"{src}.sim")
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
        end=EndSpec(*(get(end, k, src=f"{src}.routing.end", positive=True) for k in ("vdd_stack", "bias_stack", "vss_bar"))),
        sim_corners=sc, fout_load_pf=get(sim, "fout_load_pf", src=f"{src}.sim", positive=True),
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


def block_gds(spec: Spec, jobs: int, log) -> tuple[Path, str]:
    """The prescaler block's flat GDS (labels scoped for the decks), built by psg.prescaler into
    build/<block>/ when absent."""
    from . import prescaler
    name = block_circuits(spec)[-1].name
    gds = paths.BUILD / name / f"{name}_flat.gds"
    if not gds.exists():
        log(f"block GDS {gds} absent: building it with psg.prescaler (layout only)")
        prescaler.build(spec.prescaler, checks=(), jobs=jobs)
    return gds, name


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


def port_landing(block: Block, port: str, prefer, ly, taken: list) -> tuple[float, float]:
    """A point on the port's Metal5 track where a TopVia1 landing keeps its spacing from every other
    Metal5 shape of the block; PREFER(x) orders the candidates; TAKEN: TopMetal1 boxes of other nets."""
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
    raise ParamError(f"block {block.name}: no point on port {port}'s {layer} track has room for a TopVia1 landing")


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


@dataclass
class Route:
    net: str
    pad: Pad | None
    pts: list
    layers: list
    start: tuple          # (x, y, from layer) of the pad stack
    end: tuple            # (x, y, from layer) of the block end stack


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
        bar0, bar1 = X(e.vss_bar), X(e.vss_bar + 1.0)
        for y in vss_y:
            shapes.add("VSS", "Metal1", rect(core, "Metal1", xe, y - rail_w / 2, bar1, y + rail_w / 2))
        shapes.add("VSS", "Metal1", rect(core, "Metal1", bar0, min(vss_y) - rail_w / 2, bar1, max(vss_y) + rail_w / 2))
        # VDD: rail extended past its stack
        for y in vdd_y:
            shapes.add("VDD", "Metal1", rect(core, "Metal1", xe, y - rail_w / 2, X(e.vdd_stack + 0.5), y + rail_w / 2))
        trunks = {}
        for net, (layer, v0, v1) in band.items():
            side = spec.trunks[net]
            if side not in ("north", "south"):
                raise ParamError(f"{spec.src}: routing.trunks.{net}: trunks run north or south from the row's ends")
            if net == "VDD":
                cx, cy = X(e.vdd_stack), vdd_y[0]
            else:
                cx = X(e.vss_bar + 0.5)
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
            trunks[net] = (layer, x0, x1, y0, y1)
            info["trunks"].append({"net": net, "end": end, "layer": layer, "x": [round(x0, 3), round(x1, 3)],
                                   "to": side})
        if end == bias_end:
            by = block.y + t.bias_track_y(bias)
            bx = X(e.bias_stack)
            shapes.add(bias, t.bias_layer, rect(core, t.bias_layer, xe, by - t.bias_w / 2, bx + s * 0.25, by + t.bias_w / 2))
            info["bias_stack"] = (bx, by)
    # signal routes, in pad order
    w = spec.signal_w
    tm1_taken: list = []
    for rc in rcs:
        p = rc.pad
        if not p or not p.core_pin:
            continue
        pin, P = pad_point(rc, spec)
        rec = Recorder(ly)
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
            if ns:
                def prefer(x):
                    return abs(x - P[0])
            else:
                def prefer(x):
                    return x if rc.side == "west" else -x
            layer, pb = block.pins[p.net]
            a_, eb_, _ = via_size("TopVia1")
            half = (a_ + 2 * eb_) / 2
            tried = 0
            for x in sorted((_snap(pb.left + half + k * 0.25) for k in range(int((pb.width() - 2 * half) / 0.25) + 1)),
                            key=prefer):
                try:
                    Qx, Qy = port_landing(block, p.net, lambda v: abs(v - x), ly, tm1_taken)
                except ParamError:
                    raise
                if abs(Qx - x) > 0.3:
                    continue
                tried += 1
                got = attempt((Qx, Qy))
                if got:
                    Q = (Qx, Qy)
                    break
        else:
            got = attempt(cands[0])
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
