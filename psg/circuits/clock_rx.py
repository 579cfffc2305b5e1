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
inverter earlier puts the hold start about a quarter period after L's crossing at 4 GHz tt."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Any

from ..netlist import Cap, Circuit, Mos, Res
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


def _inv(name: str, a: str, y: str, g: Inv) -> list[Mos]:
    return [Mos(f"{name}N", "nmos", y, a, "VSS", "VSS", g.wn, g.l, max(1, round(g.wn))),
            Mos(f"{name}P", "pmos", y, a, "VDD", "VDD", g.wp, g.l, max(1, round(g.wp)))]


def circuit(rx: ClockRx) -> Circuit:
    devs: list[Mos] = []
    res: list[Res] = []
    caps: list[Cap] = []
    for side, src, out in (("A", "CLK", "K"), ("B", "CLKB", "KB")):
        nodes = [f"g{side.lower()}"] + [f"o{k}{side.lower()}" for k in range(1, STAGES)] + [out]
        caps.append(Cap(f"C{side}", rx.coupling.model, src, nodes[0], rx.coupling.w, rx.coupling.l))
        # the feedback resistor's body lies in the NWell band like the slices' rppd loads (bulk VDD)
        res.append(Res(f"F{side}", rx.feedback.model, nodes[1], nodes[0], "VDD", rx.feedback.w, rx.feedback.l))
        for k, g in enumerate(rx.stages):
            devs += _inv(f"{side}{k + 1}", nodes[k], nodes[k + 1], g)
    devs += _inv("WA", "o2b", "KW", rx.window_tap) + _inv("WB", "o2a", "KWB", rx.window_tap)
    return Circuit(NAME, PORTS, devs, resistors=res, capacitors=caps,
                   comment="clock receiver: AC-coupled self-biased inverter chains, CLK -> K (4 stages), "
                           "window clock KW one stage earlier")


def circuits(rx: ClockRx) -> list[Circuit]:
    return [circuit(rx)]
