"""CML-to-CMOS converter: the CML outputs here swing from VDD to well below the NMOS threshold,
so a two-inverter chain per side crossing near mid-rail restores full CMOS levels."""
from __future__ import annotations

from ..netlist import Circuit, Mos
from .devices import nmos, pmos

NAME = "psg_c2c"
DIFF = "psg_c2c_diff"


def inverter(pre: str, a: str, y: str, g: dict) -> list[Mos]:
    return [Mos(f"{pre}N", "nmos", y, a, "VSS", "VSS", g["wn"], g["l"], g.get("ngn", 1)),
            Mos(f"{pre}P", "pmos", y, a, "VDD", "VDD", g["wp"], g["l"], g.get("ngp", 1))]


def circuit(p: dict) -> Circuit:
    g = p["c2c"]
    devs = inverter("A1", "IN", "mb", g["inv1"]) + inverter("A2", "mb", "OUT", g["inv2"]) + \
        inverter("B1", "INB", "m", g["inv1"]) + inverter("B2", "m", "OUTB", g["inv2"])
    return Circuit(NAME, ["IN", "INB", "OUT", "OUTB", "VDD", "VSS"], devs,
                   comment="CML to CMOS: OUT = IN, OUTB = INB, full swing")


def diff(p: dict) -> Circuit:
    """Pair on a VBN tail with a PMOS mirror load: works at any input common mode above ~0.6 V."""
    g = p["c2c_diff"]
    devs = [nmos("PA", "n1", "IN", "nt", g["pair"]), nmos("PB", "n2", "INB", "nt", g["pair"]),
            pmos("LD", "n1", "n1", "VDD", g["load"]), pmos("LM", "n2", "n1", "VDD", g["load"]),
            nmos("TAIL", "nt", "VBN", "VSS", g["tail"])]
    devs += inverter("I1", "n2", "OUTB", g["inv1"]) + inverter("I2", "OUTB", "OUT", g["inv2"])
    return Circuit(DIFF, ["IN", "INB", "OUT", "OUTB", "VBN", "VDD", "VSS"], devs,
                   comment="differential CML to CMOS: OUT = IN, OUTB one inverter earlier")


def circuits(p: dict) -> list[Circuit]:
    return [circuit(p), diff(p)]
