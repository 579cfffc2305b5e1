"""Selective latch: CML mux passing Clk, or feeding its own outputs back (hold) while ON & !OFF.

Track path: Clk pair over two parallel switches (ONB, OFF) to VSS.
Hold path: cross-coupled pair over two series switches (ON, OFFB) to VSS.
ON / OFF come from the control window (psg_ctrl_window): ON rises at a Clk edge and OFF
exactly one Clk period later, so exactly one input pulse is swallowed.
"""
from __future__ import annotations

from ..netlist import Circuit
from .devices import cml_core, nmos

NAME = "psg_sel_latch"


def circuit(p: dict) -> Circuit:
    q = p["sel_latch"]
    devs = cml_core("", q, "CLK", "CLKB", "Q", "QB", "nt", "nh")
    devs += [
        nmos("STA", "nt", "ONB", "VSS", q["sw_track"]),
        nmos("STB", "nt", "OFF", "VSS", q["sw_track"]),
        nmos("SHA", "nh", "ON", "nhx", q["sw_hold"]),
        nmos("SHB", "nhx", "OFFB", "VSS", q["sw_hold"]),
    ]
    return Circuit(NAME, ["CLK", "CLKB", "ON", "ONB", "OFF", "OFFB", "Q", "QB", "VDD", "VSS"], devs,
                   comment="selective latch: Q follows CLK unless ON & !OFF, then holds")


def circuits(p: dict) -> list[Circuit]:
    return [circuit(p)]
