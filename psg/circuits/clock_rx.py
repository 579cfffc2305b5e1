"""Clock receiver: the VCO's small differential sine squared to CMOS clocks for the swallow path.

Per side an AC-coupled, self-biased inverter chain: a MIM capacitor from CLK (CLKB) to the first
inverter's gate, a high-ohmic poly resistor from its output back to its gate (the inverter sits at
its own switching threshold at every corner, so the duty cycle stays near 50 % whatever the
incoming common mode), then three more inverters: K (KB) follows CLK (CLKB) after four inversions.

Why square the clock (measured, docs/circuits.md "The tracking swallow path"): with the sine on the
latches' clock switches, the slow crossing at 0.5 GHz and -40 °C left both switches half on, the
window latches lost their state and the ÷2 raced on L's slow edges; and the select delay did not
track the selective latch over corners. With CMOS clocks every latch switches fully on one edge,
and the selective latch and the select flip-flop race from the same edges.

KW/KWB clock the control window one inverter ahead of K/KB: each is an inverter on the *other*
side's second stage (three inversions of CLKB are in phase with CLK). The select path (flip-flop
slave plus its CMOS driver) is slower than the selective latch's own response to K; starting it one
inverter earlier puts the hold start about a quarter period after L's crossing at 4 GHz tt.

Hierarchy (issue 20): each window tap sits on ONE side's own second stage and makes the OTHER phase's
window clock, so the receiver is two identical halves with no wiring between them. psg_clk_rx_half
(CIN, K, KWX, VDD, VSS): CIN -cmim- g, the feedback resistor o1 -> g, inverters g -> o1 -> o2 -> o3
-> K, and the tap o2 -> KWX. psg_clk_rx is two of them: A (CLK, K, KWB) and B (CLKB, KB, KW); its
flattened devices and nets are those of the flat receiver of issue 18 (tests/test_clock_rx.py)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Any

from ..netlist import Cap, Circuit, Instance, Mos, Res
from ..params import ParamError
from .sizes import Inv, Passive, _map, capacitor, resistor

NAME = "psg_clk_rx"
PORTS = ["CLK", "CLKB", "K", "KB", "KW", "KWB", "VDD", "VSS"]
STAGES = 4          # inversions from the coupled gate to K: even, so K is in phase with CLK


@dataclass(frozen=True)
class ClockRx:
    coupling: Passive        # cap_cmim, CLK -> first gate
    feedback: Passive        # rhigh (or another kit poly resistor), first inverter's output -> gate
    stages: tuple[Inv, ...]  # STAGES inverters, gate -> K
    window_tap: Inv          # KW = this inverter on the other side's second stage

    @classmethod
    def read(cls, raw: Any, key: str, src: Path | str) -> "ClockRx":
        m = _map(raw, key, src, ("coupling", "feedback", "stages", "window_tap"))
        st = m["stages"]
        if not isinstance(st, list) or len(st) != STAGES:
            raise ParamError(f"{src}: '{key}.stages' must list {STAGES} inverters (K in phase with CLK), got {st!r}")
        return cls(capacitor(m["coupling"], f"{key}.coupling", src), resistor(m["feedback"], f"{key}.feedback", src),
                   tuple(Inv.read(x, f"{key}.stages[{i}]", src) for i, x in enumerate(st)),
                   Inv.read(m["window_tap"], f"{key}.window_tap", src))


HALF = "psg_clk_rx_half"
HALF_PORTS = ["CIN", "K", "KWX", "VDD", "VSS"]
# the two halves: instance, its CIN, K and KWX (the tap on this side's o2 makes the other phase's KW)
SIDES = (("A", "CLK", "K", "KWB"), ("B", "CLKB", "KB", "KW"))


def half(rx: ClockRx) -> Circuit:
    """One side: CIN -C- g (cap_cmim, PLUS on CIN), F (feedback resistor) o1 -> g with its body in the
    NWell band (bulk VDD, like the slices' rppd loads), inverters I1..I4 g -> o1 -> o2 -> o3 -> K, and
    the window tap W o2 -> KWX."""
    nodes = ["g"] + [f"o{k}" for k in range(1, STAGES)] + ["K"]
    devs: list[Mos] = []
    for k, g in enumerate(rx.stages):
        devs += g.devices(f"I{k + 1}", nodes[k], nodes[k + 1])
    devs += rx.window_tap.devices("W", "o2", "KWX")
    return Circuit(HALF, list(HALF_PORTS), devs,
                   resistors=[Res("F", rx.feedback.model, "o1", "g", "VDD", rx.feedback.w, rx.feedback.l)],
                   capacitors=[Cap("C", rx.coupling.model, "CIN", "g", rx.coupling.w, rx.coupling.l)],
                   comment="clock receiver half: AC-coupled self-biased inverter chain CIN -> K (4 stages), "
                           "window tap KWX on the second stage")


def circuit(rx: ClockRx) -> Circuit:
    """The receiver: two halves, A on CLK (K, and KWB from its tap) and B on CLKB (KB, KW)."""
    return Circuit(NAME, list(PORTS), instances=[Instance(side, HALF, (cin, k, kwx, "VDD", "VSS"))
                                                 for side, cin, k, kwx in SIDES],
                   comment="clock receiver: two AC-coupled self-biased inverter chains, CLK -> K (4 stages), "
                           "window clock KW one stage earlier (the tap on the other side)")


def circuits(rx: ClockRx) -> list[Circuit]:
    """The half, then the receiver."""
    return [half(rx), circuit(rx)]
