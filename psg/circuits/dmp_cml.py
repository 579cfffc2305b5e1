"""The all-CML divide-by-8/9 (circuit.design: cml), schematic level: every input-rate stage a CML slice of
the CML template, sizes from params/cml89.yaml (and the selective latch's from params/cml_pair.yaml).

    CLK/CLKB (sine) -> receiver RX -> K/KB -> selective latch SL -> L -> full-speed ÷2 FS -> X2
      -> tailed ÷2 B2 -> X4 -> tailed ÷2 B4 -> F -> CML-to-CMOS CF -> FOUT
    CTL = FOUT AND MODE (CMOS control gate CG); EN = X4 AND CTL (enable gate EG)
    window: W1 samples EN on the fall of K (S1), W2 samples S1 one period later (S2, slower on purpose)
    SEL = S1 AND NOT S2 (control gate SG): one K period (a little more), the selective latch holds L.

Why EN is sampled on the fall of K: X4 changes a fixed delay (L, FS, B2) after a K fall, and EN one gate
later; sampled on the following K fall, it has nearly a whole period of set-up and that delay of hold at every
frequency up to the corner's maximum, so the window never samples it on its edge. CTL changes long before X4
rises while F is high, and MODE once. The window's output edges come a flip-flop delay after a K fall, so the
hold starts a fixed, short time after L's crossing, and the pulse is the two stages' difference: one period,
widened by the slower second stage.
"""
from __future__ import annotations

from pathlib import Path

from ..netlist import Circuit, Instance
from . import c2c, cml89, cml_pair, ctrl_gate

PORTS = ["CLK", "CLKB", "MODE", "FOUT", "FOUTB", "VBN", "VDD", "VSS"]


def circuits(p: dict, d: dict) -> list[Circuit]:
    """Every subcircuit of the all-CML 8/9, leaves first, then the top (d['name']). P: the leaf parameters
    (params/leaves.yaml: the CML-to-CMOS converter and the control gate); D: the circuit section, whose
    'sizes_path' and 'pair_path' name the CML sizes."""
    sz = cml89.load(d["sizes_path"])
    pair = cml_pair.load(d["pair_path"])
    subs = [cml89.rx(sz.rx), cml_pair.sel_latch(pair.sel_latch), *cml89.fs_div2(sz),
            *cml89.bdiv2(sz, "b2"), *cml89.bdiv2(sz, "b4"), *cml89.dff(sz), *cml89.dff(sz, skew=True),
            cml89.and2(sz.gate), cml89.and2(sz.gate_en, cml89.AND2_EN), *c2c.circuits(p), *ctrl_gate.circuits(p)]
    I = Instance
    inst = [
        I("RX", cml89.RX, ("CLK", "CLKB", "K", "KB", "VBN", "VDD", "VSS")),
        I("SL", cml_pair.SEL_LATCH, ("K", "KB", "SEL", "SELB", "L", "LB", "VDD", "VSS")),
        I("FS", cml89.FS_DIV2, ("L", "LB", "X2", "X2B", "X2M", "X2MB", "VDD", "VSS")),
        I("B2", cml89.BDIV2["b2"], ("X2", "X2B", "X4", "X4B", "VBN", "VDD", "VSS")),
        I("B4", cml89.BDIV2["b4"], ("X4", "X4B", "F", "FB", "VBN", "VDD", "VSS")),
        I("CF", c2c.DIFF, ("F", "FB", "FOUT", "FOUTB", "VBN", "VDD", "VSS")),
        I("CG", ctrl_gate.NAME, ("FOUT", "MODE", "CTL", "CTLB", "VDD", "VSS")),
        I("EG", cml89.AND2_EN, ("X4", "X4B", "CTL", "CTLB", "EN", "ENB", "VBN", "VDD", "VSS")),
        I("W1", cml89.DFF, ("EN", "ENB", "KB", "K", "S1", "S1B", "VBN", "VDD", "VSS")),
        I("W2", cml89.DFF_SKEW, ("S1", "S1B", "KB", "K", "S2", "S2B", "VBN", "VDD", "VSS")),
        I("SG", cml89.AND2, ("S1", "S1B", "S2B", "S2", "SEL", "SELB", "VBN", "VDD", "VSS")),
    ]
    top = Circuit(d["name"], list(PORTS), instances=inst,
                  comment="all-CML divide-by-8/9: MODE low -> 8, MODE high -> 9 Clk cycles per FOUT period")
    return subs + [top]


def size_files(path: Path, c: dict) -> dict:
    """The circuit section's size files (circuit.sizes, circuit.pair, files beside PATH) as paths."""
    return {"sizes_path": str(Path(path).parent / c["sizes"]), "pair_path": str(Path(path).parent / c["pair"])}
