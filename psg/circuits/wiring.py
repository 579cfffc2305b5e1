"""Wiring capacitance on a schematic: the 8/9 flattened into one subcircuit with a capacitor to VSS
on every net that drives a gate (issue 18: schematic figures are judged with wiring on every net).

Which nets: every net connected to at least one MOS gate, after flattening, except the supplies, the
bias and the static mode input; the clock inputs take their own value. Source and tail nodes inside
a cell drive no gate and get none (studies C and D, ../shared/studies/, used the same rule).
"""
from __future__ import annotations

from dataclasses import dataclass

from ..netlist import Cap, Circuit, Mos, Res, render

SEP = "_"                      # instance/net separator in flat names (ngspice keeps '.' for its own)
NO_WIRE = ("VDD", "VSS", "VBN", "MODE")
CLOCK_NETS = ("CLK", "CLKB")


@dataclass(frozen=True)
class Wiring:
    net_ff: float              # on every gate-driving internal net
    clock_ff: float            # on CLK and CLKB

    def label(self) -> str:
        return f"+{self.net_ff:g} fF/net, +{self.clock_ff:g} fF on CLK/CLKB"


def flatten(circuits: list[Circuit], top: str) -> Circuit:
    """TOP with every instance expanded: devices named INST_DEV, internal nets INST_net; the ports
    of TOP keep their names."""
    lib = {c.name: c for c in circuits}
    if top not in lib:
        raise ValueError(f"no subcircuit '{top}' among {sorted(lib)}")
    out = Circuit(top, list(lib[top].ports))

    def walk(c: Circuit, prefix: str, net) -> None:
        for d in c.devices:
            out.devices.append(Mos(prefix + d.name, d.kind, net(d.d), net(d.g), net(d.s), net(d.b), d.w, d.l, d.ng, d.m))
        for r in c.resistors:
            out.resistors.append(Res(prefix + r.name, r.model, net(r.a), net(r.b), net(r.bulk), r.w, r.l, r.m))
        for k in c.capacitors:
            out.capacitors.append(Cap(prefix + k.name, k.model, net(k.a), net(k.b), k.w, k.l, k.m))
        for i in c.instances:
            sub = lib[i.subckt]
            if len(sub.ports) != len(i.nets):
                raise ValueError(f"{c.name}: instance {i.name} has {len(i.nets)} nets, {sub.name} {len(sub.ports)} ports")
            m = {p: net(n) for p, n in zip(sub.ports, i.nets)}
            pre = f"{prefix}{i.name}{SEP}"
            walk(sub, pre, lambda n, m=m, pre=pre: m.get(n, f"{pre}{n}"))

    walk(lib[top], "", lambda n: n)
    return out


def gate_nets(c: Circuit) -> set[str]:
    return {d.g for d in c.devices}


def caps(flat: Circuit, w: Wiring) -> list[tuple[str, float]]:
    """(net, fF) of every wiring capacitor, sorted by net."""
    out: dict[str, float] = {}
    for n in gate_nets(flat) | set(CLOCK_NETS):
        if n in NO_WIRE:
            continue
        c = w.clock_ff if n in CLOCK_NETS else w.net_ff
        if c > 0:
            out[n] = c
    return sorted(out.items())


def render_wired(circuits: list[Circuit], top: str, w: Wiring, name: str | None = None) -> tuple[str, list]:
    """SPICE text of one flat subcircuit NAME (default TOP) with the wiring capacitors inside it, and
    the capacitor list."""
    flat = flatten(circuits, top)
    flat.name = name or top
    cs = caps(flat, w)
    text = render([flat], "spice")
    cards = "".join(f"CW{SEP}{n} {n} VSS {c:g}f\n" for n, c in cs)
    end = f".ends {flat.name}"
    if end not in text:
        raise ValueError(f"rendered netlist has no '{end}'")
    return text.replace(end, f"* wiring: {w.label()}, {len(cs)} capacitors\n{cards}{end}"), cs
