"""Control gate: NAND2(A, MODE) then an inverter; CTL = A & MODE, CTLB = NAND.
In the prescaler A is FOUT: the control window (psg_ctrl_window) turns each CTL rise into one
select pulse of one Clk period, so the gate only has to rise once per Fout period. Gating on
faster stage outputs too (the paper's X2·X3·F) needs each ripple delay below that stage's half
period, which the chain misses (docs/circuits.md).
Skew: strong NAND pull-down and inverter pull-up make CTL rise fast; weak NAND pull-up and
inverter pull-down make it fall slowly. CTL/CTLB are a CMOS-level differential pair that drives
the data input of the control window's first latch."""
from __future__ import annotations

from ..netlist import Circuit, Mos

NAME = "psg_ctrl_gate"
INPUTS = ("A", "MODE")


def circuit(p: dict) -> Circuit:
    g = p["ctrl_gate"]
    n, i = g["nand"], g["inv"]
    devs = []
    chain = ["CTLB", *(f"s{k}" for k in range(1, len(INPUTS))), "VSS"]
    for k, a in enumerate(INPUTS):
        devs.append(Mos(f"N{a}", "nmos", chain[k], a, chain[k + 1], "VSS", n["wn"], n["l"], n.get("ngn", 1)))
        devs.append(Mos(f"P{a}", "pmos", "CTLB", a, "VDD", "VDD", n["wp"], n["l"], n.get("ngp", 1)))
    devs += [Mos("IN", "nmos", "CTL", "CTLB", "VSS", "VSS", i["wn"], i["l"], i.get("ngn", 1)),
             Mos("IP", "pmos", "CTL", "CTLB", "VDD", "VDD", i["wp"], i["l"], i.get("ngp", 1))]
    return Circuit(NAME, [*INPUTS, "CTL", "CTLB", "VDD", "VSS"], devs,
                   comment="control gate: NAND2 + inverter, fast-rise / slow-fall CTL")


def circuits(p: dict) -> list[Circuit]:
    return [circuit(p)]
