"""Biased CML divide-by-2: tail NMOS on VBN, CMOS-level clocks switch the tail between the
track and hold pairs. The clock switches are fully on (gate at VDD) so they drop only tens of mV:
effectively 2 saturated levels (pair + tail) under the load, which is what fits 1.08 V."""
from __future__ import annotations

from ..netlist import Circuit, Instance, split
from .devices import cml_core, nmos

LATCH_R = "psg_b_latch_r"
DIV2_R = "psg_bdiv2_r"


def latch_name(drive: str) -> str:
    return f"psg_b_latch_{drive}"


def name(drive: str) -> str:
    return f"psg_bdiv2_{drive}"


def latch(p: dict, drive: str) -> Circuit:
    q = p["biased"]["drives"][drive]
    devs = cml_core("", q, "D", "DB", "Q", "QB", "nt", "nh")
    devs += [nmos("CK", "nt", "CK", "ntail", q["clk"]), nmos("CKB", "nh", "CKB", "ntail", q["clk"]),
             nmos("TAIL", "ntail", "VBN", "VSS", q["tail"])]
    return Circuit(latch_name(drive), ["D", "DB", "CK", "CKB", "Q", "QB", "VBN", "VDD", "VSS"], devs,
                   comment=f"biased CML latch ({drive}): tail on VBN, CMOS clock switches")


def circuit(p: dict, drive: str) -> Circuit:
    ln = latch_name(drive)
    return Circuit(name(drive), ["CK", "CKB", "Q", "QB", "VBN", "VDD", "VSS"], instances=[
        Instance("MASTER", ln, ("QB", "Q", "CK", "CKB", "M", "MB", "VBN", "VDD", "VSS")),
        Instance("SLAVE", ln, ("M", "MB", "CKB", "CK", "Q", "QB", "VBN", "VDD", "VSS")),
    ], comment=f"biased CML divide-by-2 ({drive})")


def circuits(p: dict) -> list[Circuit]:
    out = []
    for d in p["biased"]["drives"]:
        out += [latch(p, d), circuit(p, d)]
    return out


def latch_r(p: dict) -> Circuit:
    """The biased latch with poly-resistor loads (params biased_r: pair, hold, clk, tail, load), its
    clock pair switching the tail current between track and hold pairs at CML clock levels."""
    q = p["biased_r"]
    devs = cml_core("", q, "D", "DB", "Q", "QB", "nt", "nh", load=q["load"]["model"])
    devs += [nmos("CK", "nt", "CK", "ntail", q["clk"]), nmos("CKB", "nh", "CKB", "ntail", q["clk"]),
             nmos("TAIL", "ntail", "VBN", "VSS", q["tail"])]
    mos, res = split(devs)
    return Circuit(LATCH_R, ["D", "DB", "CK", "CKB", "Q", "QB", "VBN", "VDD", "VSS"], mos, resistors=res,
                   comment=f"tail-biased CML latch, {q['load']['model']} loads, CML clocks")


def circuit_r(p: dict) -> Circuit:
    """Master (transparent on CK high) and slave wired as circuit(): D of the master = QB of the slave."""
    return Circuit(DIV2_R, ["CK", "CKB", "Q", "QB", "VBN", "VDD", "VSS"], instances=[
        Instance("MASTER", LATCH_R, ("QB", "Q", "CK", "CKB", "M", "MB", "VBN", "VDD", "VSS")),
        Instance("SLAVE", LATCH_R, ("M", "MB", "CKB", "CK", "Q", "QB", "VBN", "VDD", "VSS")),
    ], comment="tail-biased CML divide-by-2, rppd loads")


def circuits_r(p: dict) -> list[Circuit]:
    return [latch_r(p), circuit_r(p)]
