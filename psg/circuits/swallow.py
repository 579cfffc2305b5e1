"""The divide-by-8/9 with the tracking swallow path (issue 18), schematic level: params/swallow.yaml.

    CLK/CLKB -> clock receiver (psg_clk_rx) -> K/KB (selective latch), KW/KWB (window, one inverter earlier)
    K -> selective latch (psg_sel_latch_k: pass pair on K, hold pair, one switch per path) -> L
    L -> full-speed ÷2 -> c2c -> biased ÷2 (d2) -> c2c -> biased ÷2 (d4) -> c2c -> FOUT
    CTL = FOUT & MODE (control gate) -> window on KW: S1 = FF(CTL), S2 = FF(S1),
    SEL = FF(S1 & !S2) (the AND in the select flip-flop's master) -> CMOS drivers -> SEL/SELB

Why this shape (measured, docs/circuits.md "The tracking swallow path"): the hold must start away
from L's crossings at every corner and frequency. Here SEL comes straight out of one flip-flop
clocked by the same squared clock as the selective latch, built of the same ratioed latch type, so
its delay tracks the latch's own over corners; its CMOS drivers switch the selective latch's
select devices fully on both edges (a PMOS-load rise onto the select wires was the slow release
of the earlier studies); the window's head start of one receiver inverter sets the hold start
about a quarter period after L's crossing at the top frequency. The drivers are skewed (SEL rises
faster than it falls, SELB falls faster than it rises) so the hold path is enabled slightly longer
than one period (d > T).

Sizes are typed (psg/circuits/sizes.py) and read once by load(); the chain after the full-speed ÷2
reuses the library's c2c_diff, biased ÷2 and control gate at integer multiples of params/leaves.yaml.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Any

from .. import paths
from ..netlist import Circuit, Instance
from ..params import ParamError, load_yaml
from . import biased_div2, c2c, ctrl_gate, load_leaves
from .clock_rx import ClockRx
from .clock_rx import circuits as rx_circuits
from .devices import cml_core, nmos, pmos
from .fs_div2 import latch as ratioed_latch
from .sizes import Dev, Inv, RatioedLatch, _int, _map, read_fields

SWALLOW_YAML = paths.PARAMS / "swallow.yaml"
PORTS = ["CLK", "CLKB", "MODE", "FOUT", "FOUTB", "VBN", "VDD", "VSS"]

SL = "psg_sel_latch_k"
DIV2_LATCH = "psg_fs_latch_k"
DIV2 = "psg_fs_div2_k"
SYNC_LATCH = "psg_win_latch_k"
SYNC_FF = "psg_win_sync_ff"
AND_LATCH = "psg_sel_and_latch"
SLAVE_LATCH = "psg_sel_slave_latch"
SEL_OUT = "psg_sel_out"
SEL_FF = "psg_sel_ff"
WINDOW = "psg_ctrl_window_k"


@dataclass(frozen=True)
class SelLatch:
    """Selective latch, 2 levels: pass pair on K/KB over one switch (gate SELB) to VSS, cross-coupled
    hold pair over one switch (gate SEL); PMOS triode loads."""
    load: Dev
    pass_pair: Dev
    hold: Dev
    sw_track: Dev
    sw_hold: Dev

    @classmethod
    def read(cls, raw: Any, key: str, src) -> "SelLatch":
        m = _map(raw, key, src, ("load", "pass", "hold", "sw_track", "sw_hold"))
        return cls(*(Dev.read(m[k], f"{key}.{k}", src) for k in ("load", "pass", "hold", "sw_track", "sw_hold")))


@dataclass(frozen=True)
class AndLatch:
    """The select flip-flop's master: a ratioed latch whose track path computes Q = A & !B (QB pulled
    down through A in series with BB; Q through AB or B in parallel)."""
    load: Dev
    series: Dev
    parallel: Dev
    hold: Dev
    clk: Dev

    @classmethod
    def read(cls, raw: Any, key: str, src) -> "AndLatch":
        return cls(**read_fields(cls, raw, key, src, Dev.read))


@dataclass(frozen=True)
class SelectFF:
    master: AndLatch
    slave: RatioedLatch
    drive_sel: Inv        # SEL = NOT slave QB: fast rise (wide PMOS), slower fall
    drive_selb: Inv       # SELB = NOT slave Q: fast fall (wide NMOS), slower rise

    @classmethod
    def read(cls, raw: Any, key: str, src) -> "SelectFF":
        m = _map(raw, key, src, ("master", "slave", "drive_sel", "drive_selb"))
        return cls(AndLatch.read(m["master"], f"{key}.master", src), RatioedLatch.read(m["slave"], f"{key}.slave", src),
                   Inv.read(m["drive_sel"], f"{key}.drive_sel", src), Inv.read(m["drive_selb"], f"{key}.drive_selb", src))


@dataclass(frozen=True)
class Chain:
    """The stages after the full-speed ÷2 as integer multiples of params/leaves.yaml's sizes."""
    c2: int               # c2c_diff X2 -> CMOS
    c3: int               # c2c_diff X3 -> CMOS
    cf: int               # c2c_diff F -> FOUT
    d2: int               # biased.drives.d2
    d4: int               # biased.drives.d4
    gate: int             # ctrl_gate

    @classmethod
    def read(cls, raw: Any, key: str, src) -> "Chain":
        return cls(**read_fields(cls, raw, key, src, _int))


@dataclass(frozen=True)
class Swallow:
    name: str
    clock_rx: ClockRx
    sel_latch: SelLatch
    fs_div2: RatioedLatch
    sync_ff: RatioedLatch
    select_ff: SelectFF
    chain: Chain
    src: str = ""


def load(path: Path | str = SWALLOW_YAML) -> Swallow:
    """params/swallow.yaml's 'circuit' section into typed sizes; ParamError names the first bad key."""
    raw = load_yaml(Path(path))
    c = raw.get("circuit")
    src = str(path)
    if not isinstance(c, dict):
        raise ParamError(f"{src}: missing key 'circuit'")
    m = _map(c, "circuit", src, ("name", "clock_rx", "sel_latch", "fs_div2", "sync_ff", "select_ff", "chain"))
    if not isinstance(m["name"], str) or not m["name"].startswith("psg_"):
        raise ParamError(f"{src}: 'circuit.name' must be a cell name starting with psg_, got {m['name']!r}")
    return Swallow(m["name"], ClockRx.read(m["clock_rx"], "circuit.clock_rx", src),
                   SelLatch.read(m["sel_latch"], "circuit.sel_latch", src),
                   RatioedLatch.read(m["fs_div2"], "circuit.fs_div2", src),
                   RatioedLatch.read(m["sync_ff"], "circuit.sync_ff", src),
                   SelectFF.read(m["select_ff"], "circuit.select_ff", src),
                   Chain.read(m["chain"], "circuit.chain", src), src)


# ---- leaves ---------------------------------------------------------------------------------------
def sel_latch(s: SelLatch) -> Circuit:
    core = {"pair": s.pass_pair.as_dict(), "hold": s.hold.as_dict(), "load": s.load.as_dict()}
    devs = cml_core("", core, "K", "KB", "Q", "QB", "nt", "nh")
    devs += [nmos("ST", "nt", "SELB", "VSS", s.sw_track.as_dict()), nmos("SH", "nh", "SEL", "VSS", s.sw_hold.as_dict())]
    return Circuit(SL, ["K", "KB", "SEL", "SELB", "Q", "QB", "VDD", "VSS"], devs,
                   comment="selective latch: Q follows K while SELB, holds while SEL")


def div2(lt: RatioedLatch) -> list[Circuit]:
    return [ratioed_latch({}, sizes=lt.core(), name=DIV2_LATCH),
            Circuit(DIV2, ["CK", "CKB", "Q", "QB", "M", "MB", "VDD", "VSS"], instances=[
                Instance("MASTER", DIV2_LATCH, ("QB", "Q", "CK", "CKB", "M", "MB", "VDD", "VSS")),
                Instance("SLAVE", DIV2_LATCH, ("M", "MB", "CKB", "CK", "Q", "QB", "VDD", "VSS")),
            ], comment="tail-less full-speed CML divide-by-2 on L")]


def sync_ff(lt: RatioedLatch) -> list[Circuit]:
    """Master transparent while CK is low, slave while CK is high: Q takes D at CK's rise."""
    return [ratioed_latch({}, sizes=lt.core(), name=SYNC_LATCH),
            Circuit(SYNC_FF, ["D", "DB", "CK", "CKB", "Q", "QB", "VDD", "VSS"], instances=[
                Instance("MASTER", SYNC_LATCH, ("D", "DB", "CKB", "CK", "M", "MB", "VDD", "VSS")),
                Instance("SLAVE", SYNC_LATCH, ("M", "MB", "CK", "CKB", "Q", "QB", "VDD", "VSS")),
            ], comment="window flip-flop: two ratioed latches on the squared clock")]



def select_ff(s: SelectFF) -> list[Circuit]:
    """The select flip-flop as three slices' circuits: the AND master, the slave (a ratioed latch) and
    the skewed CMOS drivers (psg_sel_out, a slice of their own: their unequal gates would load the
    slave's Q and QB unequally inside a mirrored slice)."""
    m = s.master
    and_devs = [pmos("LP", "Q", "VSS", "VDD", m.load.as_dict()), pmos("LN", "QB", "VSS", "VDD", m.load.as_dict()),
                nmos("SA", "QB", "A", "ns", m.series.as_dict()), nmos("SB", "ns", "BB", "nt", m.series.as_dict()),
                nmos("PA", "Q", "AB", "nt", m.parallel.as_dict()), nmos("PB", "Q", "B", "nt", m.parallel.as_dict()),
                nmos("HP", "QB", "Q", "nh", m.hold.as_dict()), nmos("HN", "Q", "QB", "nh", m.hold.as_dict()),
                nmos("CK", "nt", "CK", "VSS", m.clk.as_dict()), nmos("CKB", "nh", "CKB", "VSS", m.clk.as_dict())]
    and_latch = Circuit(AND_LATCH, ["A", "AB", "B", "BB", "CK", "CKB", "Q", "QB", "VDD", "VSS"], and_devs,
                        comment="ratioed latch computing Q = A & !B while CK high, holding while CKB high")
    out = Circuit(SEL_OUT, ["Q", "QB", "SEL", "SELB", "VDD", "VSS"],
                  s.drive_sel.devices("DS", "QB", "SEL") + s.drive_selb.devices("DB", "Q", "SELB"),
                  comment="select drivers: SEL = NOT QB (fast rise), SELB = NOT Q (fast fall)")
    ff = Circuit(SEL_FF, ["A", "AB", "B", "BB", "CK", "CKB", "SEL", "SELB", "VDD", "VSS"], instances=[
        Instance("MASTER", AND_LATCH, ("A", "AB", "B", "BB", "CKB", "CK", "M", "MB", "VDD", "VSS")),
        Instance("SLAVE", SLAVE_LATCH, ("M", "MB", "CK", "CKB", "Q", "QB", "VDD", "VSS")),
        Instance("OUT", SEL_OUT, ("Q", "QB", "SEL", "SELB", "VDD", "VSS")),
    ], comment="select flip-flop: SEL = (A & !B) at CK's rise, CMOS-driven SEL/SELB (skewed: d > T)")
    return [and_latch, ratioed_latch({}, sizes=s.slave.core(), name=SLAVE_LATCH), out, ff]


def window() -> Circuit:
    return Circuit(WINDOW, ["CTL", "CTLB", "KW", "KWB", "SEL", "SELB", "VDD", "VSS"], instances=[
        Instance("S1", SYNC_FF, ("CTL", "CTLB", "KW", "KWB", "S1", "S1B", "VDD", "VSS")),
        Instance("S2", SYNC_FF, ("S1", "S1B", "KW", "KWB", "S2", "S2B", "VDD", "VSS")),
        Instance("FSEL", SEL_FF, ("S1", "S1B", "S2", "S2B", "KW", "KWB", "SEL", "SELB", "VDD", "VSS")),
    ], comment="control window: S1 synchronises CTL, SEL is high for the one period after S1 rises")


# ---- the chain at multiples of the library's sizes ------------------------------------------------
def _scaled(dev: dict, k: int) -> dict:
    return {"w": dev["w"] * k, "l": dev["l"], "ng": dev["ng"] * k}


def chain_names(ch: Chain) -> dict[str, str]:
    return {"c2": f"psg_c2c_diff_x{ch.c2}", "c3": f"psg_c2c_diff_x{ch.c3}", "cf": f"psg_c2c_diff_x{ch.cf}",
            "d2": biased_div2.name(f"d2x{ch.d2}"), "d4": biased_div2.name(f"d4x{ch.d4}"),
            "gate": f"psg_ctrl_gate_x{ch.gate}"}


def chain(ch: Chain, leaves: dict) -> list[Circuit]:
    out: dict[str, Circuit] = {}
    for k in sorted({ch.c2, ch.c3, ch.cf}):
        q = leaves["c2c_diff"]
        p = {"c2c_diff": {**{n: _scaled(q[n], k) for n in ("pair", "load", "tail")},
                          **{n: {"wn": q[n]["wn"] * k, "wp": q[n]["wp"] * k, "l": q[n]["l"],
                                 "ngn": q[n].get("ngn", 1) * k, "ngp": q[n].get("ngp", 1) * k} for n in ("inv1", "inv2")}}}
        c = c2c.diff(p)
        c.name = f"psg_c2c_diff_x{k}"
        out[c.name] = c
    for drive, k in (("d2", ch.d2), ("d4", ch.d4)):
        q = leaves["biased"]["drives"][drive]
        p = {"biased": {"drives": {f"{drive}x{k}": {n: _scaled(q[n], k) for n in ("pair", "hold", "clk", "tail", "load")}}}}
        for c in biased_div2.circuits(p):
            out[c.name] = c
    g = leaves["ctrl_gate"]
    # x k: k times the fingers of the library's sizes (its finger widths fit the template)
    p = {"ctrl_gate": {n: {"wn": g[n]["wn"] * ch.gate, "wp": g[n]["wp"] * ch.gate, "l": g[n]["l"],
                           "ngn": g[n].get("ngn", 1) * ch.gate, "ngp": g[n].get("ngp", 1) * ch.gate}
                       for n in ("nand", "inv")}}
    c = ctrl_gate.circuit(p)
    c.name = chain_names(ch)["gate"]
    out[c.name] = c
    return list(out.values())


# ---- the 8/9 --------------------------------------------------------------------------------------
def top(s: Swallow) -> Circuit:
    n = chain_names(s.chain)
    I = Instance
    inst = [
        I("RX", "psg_clk_rx", ("CLK", "CLKB", "K", "KB", "KW", "KWB", "VDD", "VSS")),
        I("SL", SL, ("K", "KB", "SEL", "SELB", "L", "LB", "VDD", "VSS")),
        I("FS", DIV2, ("L", "LB", "X2", "X2B", "X2M", "X2MB", "VDD", "VSS")),
        I("C2", n["c2"], ("X2", "X2B", "X2C", "X2CB", "VBN", "VDD", "VSS")),
        I("B2", n["d2"], ("X2C", "X2CB", "X3", "X3B", "VBN", "VDD", "VSS")),
        I("C3", n["c3"], ("X3", "X3B", "X3C", "X3CB", "VBN", "VDD", "VSS")),
        I("B4", n["d4"], ("X3C", "X3CB", "F", "FB", "VBN", "VDD", "VSS")),
        I("CF", n["cf"], ("F", "FB", "FOUT", "FOUTB", "VBN", "VDD", "VSS")),
        I("CG", n["gate"], ("FOUT", "MODE", "CTL", "CTLB", "VDD", "VSS")),
        I("CW", WINDOW, ("CTL", "CTLB", "KW", "KWB", "SEL", "SELB", "VDD", "VSS")),
    ]
    return Circuit(s.name, PORTS, instances=inst,
                   comment="divide-by-8/9, tracking swallow path: MODE low -> 8, high -> 9 Clk cycles per FOUT period")


def circuits(s: Swallow, leaves: dict | None = None) -> list[Circuit]:
    """Every subcircuit of the 8/9, leaves first, the top last."""
    leaves = leaves or load_leaves()
    return [*rx_circuits(s.clock_rx), sel_latch(s.sel_latch), *div2(s.fs_div2), *sync_ff(s.sync_ff),
            *select_ff(s.select_ff), window(), *chain(s.chain, leaves), top(s)]
