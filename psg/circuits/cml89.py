"""The new CML slices of the all-CML divide-by-8/9, schematic level (the LVS reference), written from
params/cml89.yaml, never from a layout. Every device sg13_lv_nmos with bulk VSS; each output has a poly
load (rppd or rhigh, bulk VSS: the CML template has no NWell) from VDD. Sizes are typed and read once by
load(), which also refuses a size the CML template cannot draw (one line naming the key).

- psg_cml_rx, clock receiver: input pair with its sources at VSS (the whole input swing steers it) and a
  cross-coupled pair over a VBN-biased switch: positive feedback, a snap action that squares a slow sine.
- psg_cml_tlatch, tailed latch (window flip-flops, window latch): track pair over the CK switch, hold pair
  over the CKB switch, one tail on VBN bounding the current whatever the clock levels.
  psg_cml_dlatch is the same latch as a slice of its own.
- psg_cml_dff: master-slave pair of the tailed latch; Q takes D on the rise of CK.
- psg_cml_bdiv2_b2 / _b4: the chain's tailed ÷2 (f/2, f/4), wired as biased_div2.circuit_r, each drive with
  its own latch subcircuit (psg_cml_blatch_b2 / _b4) so each can be sized alone.
- psg_cml_fs_div2: the full-speed ÷2, cml_pair.div2's tail-less structure (psg_cml_fs_latch) with its own
  sizes; its hold switch may differ from its track switch (README, "The CML ÷2's sine floor").
- psg_cml_dff_skew: the same flip-flop with its own, slower latch (win_skew): the window's second stage,
  whose later edge ends the select pulse a little more than one period after the first stage began it.
- psg_cml_and2_en: the same AND (gate_en sizes), the enable X4 AND CTL that the window samples.
- psg_cml_and2, control gate: OUT = A AND B. B steers the tail to the A pair (OUT follows A), BB pulls OUT
  low.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Any

from .. import paths, tech
from ..netlist import Circuit, Instance, Mos, Res
from ..params import ParamError, load_yaml
from ..template import Template, load_cml
from .sizes import Dev, Passive, _map, resistor

CML89_YAML = paths.PARAMS / "cml89.yaml"

RX = "psg_cml_rx"
TLATCH = "psg_cml_tlatch"
DLATCH = "psg_cml_dlatch"
DFF = "psg_cml_dff"
DFF_SKEW = "psg_cml_dff_skew"        # the window's second flip-flop, slower on purpose (pulse width d >= T)
TLATCH_SKEW = "psg_cml_tlatch_skew"
FS_LATCH = "psg_cml_fs_latch"
FS_DIV2 = "psg_cml_fs_div2"
AND2 = "psg_cml_and2"
AND2_EN = "psg_cml_and2_en"          # the enable gate: X4 AND CTL
DRIVES = ("b2", "b4")
BLATCH = {d: f"psg_cml_blatch_{d}" for d in DRIVES}
BDIV2 = {d: f"psg_cml_bdiv2_{d}" for d in DRIVES}
LOAD_MODELS = ("rppd", "rhigh")     # the poly loads the CML template stands in its resistor zone

RX_PORTS = ["IN", "INB", "OUT", "OUTB", "VBN", "VDD", "VSS"]
TLATCH_PORTS = ["D", "DB", "CK", "CKB", "Q", "QB", "VBN", "VDD", "VSS"]
FS_LATCH_PORTS = ["D", "DB", "CK", "CKB", "Q", "QB", "VDD", "VSS"]
BDIV2_PORTS = ["CK", "CKB", "Q", "QB", "VBN", "VDD", "VSS"]
FS_DIV2_PORTS = ["CK", "CKB", "Q", "QB", "M", "MB", "VDD", "VSS"]
AND2_PORTS = ["A", "AB", "B", "BB", "OUT", "OUTB", "VBN", "VDD", "VSS"]


def _nmos(name: str, d: str, g: str, s: str, dev: Dev) -> Mos:
    return Mos(name, "nmos", d, g, s, "VSS", dev.w, dev.l, dev.ng)


def _loads(load: Passive, p: str, n: str) -> list[Res]:
    """LP on P and LN on N, each from VDD, bulk VSS (over the substrate)."""
    return [Res("LP", load.model, p, "VDD", "VSS", load.w, load.l),
            Res("LN", load.model, n, "VDD", "VSS", load.w, load.l)]


def _read(cls, raw: Any, key: str, src, t: Template, centred: tuple[str, ...] = ()):
    """CLS (a frozen dataclass: load, then MOS entries) from RAW, every device checked against the CML
    template T (_dev), the load against its resistor zone (_load); CENTRED: the entries the slice centres."""
    names = tuple(cls.__dataclass_fields__)
    m = _map(raw, key, src, names)
    return cls(_load(m["load"], f"{key}.load", src, t),
               *(_dev(m[k], f"{key}.{k}", src, t, k in centred) for k in names[1:]))


def _dev(raw: Any, key: str, src, t: Template, centred: bool) -> Dev:
    """A device entry the CML template T can draw: W/ng on the kit's grid and within its NMOS zone; a
    centred device (its own mirror image) with an even ng."""
    d = Dev.read(raw, key, src)
    wf, grid, zone = d.w / d.ng, tech.grid(), t.nmos_y1 - t.nmos_y0
    if abs(round(wf / grid) * grid - wf) > 1e-9:
        raise ParamError(f"{src}: '{key}': W/ng = {d.w:g}/{d.ng} = {wf:g} µm is off the kit's {grid:g} µm grid; "
                         f"choose ng so that it is on it")
    if wf > zone + 1e-9:
        raise ParamError(f"{src}: '{key}': W/ng = {d.w:g}/{d.ng} = {wf:g} µm exceeds the CML template's NMOS zone "
                         f"({zone:g} µm); raise '{key}.ng'")
    if centred and d.ng % 2:
        raise ParamError(f"{src}: '{key}.ng' = {d.ng}: a centred device is its own mirror image, its ng must be even")
    return d


def _load(raw: Any, key: str, src, t: Template) -> Passive:
    """A load the CML template T stands in its resistor zone: rppd or rhigh, w and l on the grid, at least the
    kit's minimum (Rppd.a/e, Rhi.a/f), its implants within the zone's height."""
    from ..draw import res_length, res_rules, rule_label
    p = resistor(raw, key, src)
    if p.model not in LOAD_MODELS:
        raise ParamError(f"{src}: '{key}.model' must be one of {LOAD_MODELS} (the CML template's standing loads), "
                         f"got {p.model!r}")
    grid = tech.grid()
    for k, v in (("w", p.w), ("l", p.l)):
        if abs(round(v / grid) * grid - v) > 1e-9:
            raise ParamError(f"{src}: '{key}.{k}' {v:g} µm is off the kit's {grid:g} µm grid")
    r = res_rules(p.model)
    for k, v, rule in (("w", p.w, r.width), ("l", p.l, r.length)):
        if v < tech.rule(rule) - 1e-9:
            raise ParamError(f"{src}: '{key}.{k}' {v:g} µm below {rule_label(rule)} ({tech.rule(rule):g} µm)")
    h = res_length(p.l, p.model)
    if h > t.res_y1 - t.res_y0 + 1e-9:
        raise ParamError(f"{src}: '{key}.l' {p.l:g} µm: standing, its implants ({h:g} µm) exceed the CML template's "
                         f"resistor zone ({t.res_y1 - t.res_y0:g} µm)")
    return p


@dataclass(frozen=True)
class Rx:
    """Clock receiver: loads, input pair (gates IN/INB, sources VSS), cross-coupled pair, its switch (VBN)."""
    load: Passive
    pair: Dev
    xc: Dev
    xc_tail: Dev


@dataclass(frozen=True)
class TaillessLatch:
    """cml_pair's tail-less latch: track pair over the track switch (CK), hold pair over the hold switch
    (CKB), both switches to VSS."""
    load: Passive
    track: Dev
    hold: Dev
    sw_track: Dev
    sw_hold: Dev


@dataclass(frozen=True)
class TailedLatch:
    """Track pair over the CK switch, hold pair over the CKB switch, both switches over one tail (VBN)."""
    load: Passive
    track: Dev
    hold: Dev
    clock: Dev
    tail: Dev


@dataclass(frozen=True)
class Gate:
    """AND gate: the A pair (top) over the B switch, the BB switch from OUT (bottom pair), one tail (VBN)."""
    load: Passive
    top: Dev
    bottom: Dev
    tail: Dev


@dataclass(frozen=True)
class Cml89:
    rx: Rx
    fs: TaillessLatch
    win: TailedLatch
    win_skew: TailedLatch
    div: dict                    # drive ("b2", "b4") -> TailedLatch
    gate: Gate
    gate_en: Gate
    source: str


def load(path: Path | str = CML89_YAML) -> Cml89:
    path = Path(path)
    raw = load_yaml(path)
    m = _map(raw, "(top)", path, ("rx", "fs", "win", "win_skew", "div", "gate", "gate_en"))
    dm = _map(m["div"], "div", path, DRIVES)
    t = load_cml()
    return Cml89(rx=_read(Rx, m["rx"], "rx", path, t, centred=("xc_tail",)),
                 fs=_read(TaillessLatch, m["fs"], "fs", path, t),
                 win=_read(TailedLatch, m["win"], "win", path, t, centred=("tail",)),
                 win_skew=_read(TailedLatch, m["win_skew"], "win_skew", path, t, centred=("tail",)),
                 div={d: _read(TailedLatch, dm[d], f"div.{d}", path, t, centred=("tail",)) for d in DRIVES},
                 gate=_read(Gate, m["gate"], "gate", path, t, centred=("tail",)),
                 gate_en=_read(Gate, m["gate_en"], "gate_en", path, t, centred=("tail",)),
                 source=str(path))


# ---- circuits ---------------------------------------------------------------------------------------

def rx(c: Rx) -> Circuit:
    mos = [_nmos("P", "OUTB", "IN", "VSS", c.pair), _nmos("NN", "OUT", "INB", "VSS", c.pair),
           _nmos("XP", "OUTB", "OUT", "nx", c.xc), _nmos("XN", "OUT", "OUTB", "nx", c.xc),
           _nmos("XS", "nx", "VBN", "VSS", c.xc_tail)]
    return Circuit(RX, list(RX_PORTS), mos, resistors=_loads(c.load, "OUT", "OUTB"),
                   comment="CML clock receiver: input pair to VSS, cross-coupled pair over a VBN switch (snap action)")


def tlatch(c: TailedLatch, name: str = TLATCH) -> Circuit:
    """Q follows D while CK is high, holds while CKB is high."""
    mos = [_nmos("TP", "QB", "D", "nt", c.track), _nmos("TN", "Q", "DB", "nt", c.track),
           _nmos("HP", "QB", "Q", "nh", c.hold), _nmos("HN", "Q", "QB", "nh", c.hold),
           _nmos("CK", "nt", "CK", "nx", c.clock), _nmos("CKB", "nh", "CKB", "nx", c.clock),
           _nmos("TAIL", "nx", "VBN", "VSS", c.tail)]
    return Circuit(name, list(TLATCH_PORTS), mos, resistors=_loads(c.load, "Q", "QB"),
                   comment="tailed CML latch: Q follows D while CK is high, holds while CKB is high")


def dlatch(p: Cml89) -> list[Circuit]:
    """The window latch: the tailed latch (win sizes) as a slice of its own."""
    return [tlatch(p.win, DLATCH)]


def dff(p: Cml89, skew: bool = False) -> list[Circuit]:
    """Master transparent while CK is low, slave while CK is high: Q takes D on the rise of CK. SKEW: the
    window's second flip-flop (win_skew sizes), whose later output widens the select pulse."""
    c, ln, top = (p.win_skew, TLATCH_SKEW, DFF_SKEW) if skew else (p.win, TLATCH, DFF)
    return [tlatch(c, ln), Circuit(top, list(TLATCH_PORTS), instances=[
        Instance("MASTER", ln, ("D", "DB", "CKB", "CK", "M", "MB", "VBN", "VDD", "VSS")),
        Instance("SLAVE", ln, ("M", "MB", "CK", "CKB", "Q", "QB", "VBN", "VDD", "VSS")),
    ], comment="tailed CML D flip-flop: Q takes D on the rise of CK" + (" (slower: the select pulse's end)"
                                                                          if skew else ""))]


def bdiv2(p: Cml89, drive: str) -> list[Circuit]:
    """The chain's tailed ÷2 of drive DRIVE (b2, b4), wired as biased_div2.circuit_r."""
    if drive not in DRIVES:
        raise ParamError(f"no ÷2 drive {drive!r} (have {DRIVES})")
    ln = BLATCH[drive]
    return [tlatch(p.div[drive], ln), Circuit(BDIV2[drive], list(BDIV2_PORTS), instances=[
        Instance("MASTER", ln, ("QB", "Q", "CK", "CKB", "M", "MB", "VBN", "VDD", "VSS")),
        Instance("SLAVE", ln, ("M", "MB", "CKB", "CK", "Q", "QB", "VBN", "VDD", "VSS")),
    ], comment=f"tailed CML divide-by-2 ({drive})")]


def fs_latch(c: TaillessLatch) -> Circuit:
    mos = [_nmos("TP", "QB", "D", "nt", c.track), _nmos("TN", "Q", "DB", "nt", c.track),
           _nmos("HP", "QB", "Q", "nh", c.hold), _nmos("HN", "Q", "QB", "nh", c.hold),
           _nmos("CK", "nt", "CK", "VSS", c.sw_track), _nmos("CKB", "nh", "CKB", "VSS", c.sw_hold)]
    return Circuit(FS_LATCH, list(FS_LATCH_PORTS), mos, resistors=_loads(c.load, "Q", "QB"),
                   comment="tail-less CML latch: Q follows D while CK is high, holds while CKB is high")


def fs_div2(p: Cml89) -> list[Circuit]:
    """cml_pair.div2's structure: master transparent while CK is high, slave while CKB is high."""
    return [fs_latch(p.fs), Circuit(FS_DIV2, list(FS_DIV2_PORTS), instances=[
        Instance("MASTER", FS_LATCH, ("QB", "Q", "CK", "CKB", "M", "MB", "VDD", "VSS")),
        Instance("SLAVE", FS_LATCH, ("M", "MB", "CKB", "CK", "Q", "QB", "VDD", "VSS")),
    ], comment="tail-less CML divide-by-2 of the 8/9, clocked by L")]


def and2(c: Gate, name: str = AND2) -> Circuit:
    mos = [_nmos("TA", "OUTB", "A", "n1", c.top), _nmos("TAB", "OUT", "AB", "n1", c.top),
           _nmos("SB", "n1", "B", "nx", c.bottom), _nmos("SBB", "OUT", "BB", "nx", c.bottom),
           _nmos("TAIL", "nx", "VBN", "VSS", c.tail)]
    return Circuit(name, list(AND2_PORTS), mos, resistors=_loads(c.load, "OUT", "OUTB"),
                   comment="tailed CML AND: OUT = A AND B")
