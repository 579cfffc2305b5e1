"""Full-speed tail-less CML latch and the divide-by-2 of two of them (input-rate stage).

Clock switches have their sources on VSS (no tail): two levels only, so the stage keeps
headroom at 1.08 V; the clock common mode (params clock_in / the driving stage) sets the current.
"""
from __future__ import annotations

from ..netlist import Circuit, Instance, split
from .devices import cml_core, nmos

LATCH = "psg_fs_latch"
LATCH_R = "psg_fs_latch_r"
DIV2 = "psg_fs_div2"
DIV2_LATCH = "psg_fs_div2_latch"


def latch(p: dict, sizes: dict | None = None, name: str = LATCH) -> Circuit:
    q = sizes or p["fs_latch"]
    devs = cml_core("", q, "D", "DB", "Q", "QB", "nt", "nh")
    devs += [nmos("CK", "nt", "CK", "VSS", q["clk"]), nmos("CKB", "nh", "CKB", "VSS", q["clk"])]
    return Circuit(name, ["D", "DB", "CK", "CKB", "Q", "QB", "VDD", "VSS"], devs,
                   comment="tail-less CML latch: transparent while CK high, holds while CKB high")


def latch_r(p: dict, name: str = LATCH_R) -> Circuit:
    """The same latch with poly-resistor loads (params fs_latch_r.load: model, w, l) in place of the
    PMOS triode loads; pair, hold and clock switches are fs_latch's."""
    q = dict(p["fs_latch"], load=p["fs_latch_r"]["load"])
    devs = cml_core("", q, "D", "DB", "Q", "QB", "nt", "nh", load=q["load"]["model"])
    devs += [nmos("CK", "nt", "CK", "VSS", q["clk"]), nmos("CKB", "nh", "CKB", "VSS", q["clk"])]
    mos, res = split(devs)
    return Circuit(name, ["D", "DB", "CK", "CKB", "Q", "QB", "VDD", "VSS"], mos, resistors=res,
                   comment=f"tail-less CML latch, {q['load']['model']} loads: transparent while CK high, "
                           "holds while CKB high")


def div2_latch(p: dict) -> Circuit:
    """The ÷2's latch: fs_latch with params fs_div2.hold (a hold pair as strong as the track pair)."""
    return latch(p, sizes=dict(p["fs_latch"], hold=p["fs_div2"]["hold"]), name=DIV2_LATCH)


def circuit(p: dict) -> Circuit:
    """Master transparent on CK high, slave on CKB high; Q toggles on every CK fall."""
    return Circuit(DIV2, ["CK", "CKB", "Q", "QB", "M", "MB", "VDD", "VSS"], instances=[
        Instance("MASTER", DIV2_LATCH, ("QB", "Q", "CK", "CKB", "M", "MB", "VDD", "VSS")),
        Instance("SLAVE", DIV2_LATCH, ("M", "MB", "CKB", "CK", "Q", "QB", "VDD", "VSS")),
    ], comment="tail-less full-speed CML divide-by-2")


def circuits(p: dict) -> list[Circuit]:
    return [latch(p), div2_latch(p), circuit(p)]
