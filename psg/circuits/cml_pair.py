"""The input-rate pair on the CML template (issue 28), schematic level: params/cml_pair.yaml.

    K/KB (rail-to-rail, from the clock receiver) -> psg_sel_latch_cml -> L/LB -> psg_fs_div2_cml -> Q/QB

Both cells are built of one latch: rppd loads from VDD to Q/QB (over the substrate: bulk VSS), a
track pair on D/DB over one switch to VSS, a cross-coupled hold pair over another switch to VSS
(two levels, no tail: the switches' gates are rail-to-rail or L, so the stage needs no bias). In the
selective latch D/DB is K/KB, the track switch's gate SELB and the hold switch's SEL: L follows K
while SEL is low and holds while SEL is high. The ÷2 is a master-slave pair of the same latch on
L/LB. Sizes are typed (CmlLatch) and read once by load().
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Any

from .. import paths
from ..netlist import Circuit, Instance, Mos, Res
from ..params import ParamError, load_yaml
from .sizes import Dev, Passive, _map, resistor

CML_PAIR_YAML = paths.PARAMS / "cml_pair.yaml"

SEL_LATCH = "psg_sel_latch_cml"
DIV2_LATCH = "psg_fs_latch_cml"
DIV2 = "psg_fs_div2_cml"
LATCH_PORTS = ["D", "DB", "CK", "CKB", "Q", "QB", "VDD", "VSS"]


@dataclass(frozen=True)
class CmlLatch:
    """One tail-less rppd latch: loads, track pair (gates D/DB) over the track switch (gate CK), hold
    pair (cross-coupled) over the hold switch (gate CKB)."""
    load: Passive
    track: Dev
    hold: Dev
    sw_track: Dev
    sw_hold: Dev

    @classmethod
    def read(cls, raw: Any, key: str, src) -> "CmlLatch":
        m = _map(raw, key, src, ("load", "track", "hold", "sw_track", "sw_hold"))
        load = resistor(m["load"], f"{key}.load", src)
        if load.model != "rppd":
            raise ParamError(f"{src}: '{key}.load.model' must be rppd (the CML template draws rppd loads), "
                             f"got {load.model!r}")
        return cls(load, *(Dev.read(m[k], f"{key}.{k}", src) for k in ("track", "hold", "sw_track", "sw_hold")))

    def devices(self) -> tuple[list[Mos], list[Res]]:
        """Transistors and loads with the latch's own port names (LATCH_PORTS)."""
        def n(name, d, g, s, dev: Dev) -> Mos:
            return Mos(name, "nmos", d, g, s, "VSS", dev.w, dev.l, dev.ng)
        mos = [n("TP", "QB", "D", "nt", self.track), n("TN", "Q", "DB", "nt", self.track),
               n("HP", "QB", "Q", "nh", self.hold), n("HN", "Q", "QB", "nh", self.hold),
               n("CK", "nt", "CK", "VSS", self.sw_track), n("CKB", "nh", "CKB", "VSS", self.sw_hold)]
        res = [Res("LP", self.load.model, "Q", "VDD", "VSS", self.load.w, self.load.l),
               Res("LN", self.load.model, "QB", "VDD", "VSS", self.load.w, self.load.l)]
        return mos, res


@dataclass(frozen=True)
class CmlPair:
    sel_latch: CmlLatch
    div2: CmlLatch
    source: str


def load(path: Path | str = CML_PAIR_YAML) -> CmlPair:
    path = Path(path)
    raw = load_yaml(path)
    m = _map(raw, "(top)", path, ("sel_latch", "div2"))
    return CmlPair(CmlLatch.read(m["sel_latch"], "sel_latch", path), CmlLatch.read(m["div2"], "div2", path), str(path))


def latch(c: CmlLatch, name: str = DIV2_LATCH) -> Circuit:
    mos, res = c.devices()
    return Circuit(name, list(LATCH_PORTS), mos, resistors=res,
                   comment="tail-less CML latch, rppd loads: Q follows D while CK is high, holds while CKB is high")


def sel_latch(c: CmlLatch) -> Circuit:
    """The latch with D/DB = K/KB, CK = SELB (track switch), CKB = SEL (hold switch), Q/QB = L/LB."""
    rename = {"D": "K", "DB": "KB", "CK": "SELB", "CKB": "SEL", "Q": "L", "QB": "LB"}
    mos, res = c.devices()

    def r(x):
        return rename.get(x, x)
    mos = [Mos(d.name, d.kind, r(d.d), r(d.g), r(d.s), d.b, d.w, d.l, d.ng) for d in mos]
    res = [Res(d.name, d.model, r(d.a), r(d.b), d.bulk, d.w, d.l) for d in res]
    return Circuit(SEL_LATCH, ["K", "KB", "SEL", "SELB", "L", "LB", "VDD", "VSS"], mos, resistors=res,
                   comment="selective latch, rppd loads: L follows K while SEL is low, holds while SEL is high")


def div2(c: CmlLatch) -> list[Circuit]:
    """Master transparent while CK is high, slave while CKB is high: Q toggles on every CK fall."""
    return [latch(c), Circuit(DIV2, ["CK", "CKB", "Q", "QB", "M", "MB", "VDD", "VSS"], instances=[
        Instance("MASTER", DIV2_LATCH, ("QB", "Q", "CK", "CKB", "M", "MB", "VDD", "VSS")),
        Instance("SLAVE", DIV2_LATCH, ("M", "MB", "CKB", "CK", "Q", "QB", "VDD", "VSS")),
    ], comment="tail-less CML divide-by-2, rppd loads, clocked by L")]
