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
    extra_ff: tuple[tuple[str, float], ...] = ()   # (net, fF) added on top (negative cases)

    def label(self) -> str:
        return f"+{self.net_ff:g} fF/net, +{self.clock_ff:g} fF on CLK/CLKB" + \
            "".join(f", +{c:g} fF more on {n}" for n, c in self.extra_ff)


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
    for n, c in w.extra_ff:
        if n not in flat.nets():
            raise ValueError(f"extra wiring on '{n}': no such net in {flat.name}")
        out[n] = out.get(n, 0.0) + c
    return sorted(out.items())


@dataclass(frozen=True)
class Delay:
    """An ideal delay inserted in front of the gates that NET drives inside instance PREFIX (a negative
    case of the bench, not a circuit element): those gates see NET delayed by PS; NET keeps its own
    wiring capacitance. Made of a unity voltage buffer, a matched lossless line of delay PS and a
    second buffer, so the gates' own load stays on the delayed node."""
    net: str
    prefix: str
    ps: float


def _delay_cards(d: Delay) -> str:
    a, b, o = f"{d.net}{SEP}DIN", f"{d.net}{SEP}DLINE", f"{d.net}{SEP}DLY"
    return (f"E{SEP}{d.net}{SEP}IN {a} 0 {d.net} 0 1\n"
            f"T{SEP}{d.net} {a} 0 {b} 0 Z0=50 TD={d.ps:g}p\n"
            f"R{SEP}{d.net}{SEP}END {b} 0 50\n"
            f"E{SEP}{d.net}{SEP}OUT {o} 0 {b} 0 1\n")


def render_wired(circuits: list[Circuit], top: str, w: Wiring, name: str | None = None,
                 delays: tuple[Delay, ...] = ()) -> tuple[str, list]:
    """SPICE text of one flat subcircuit NAME (default TOP) with the wiring capacitors inside it, and
    the capacitor list. DELAYS re-route gates behind an ideal delay (see Delay)."""
    flat = flatten(circuits, top)
    flat.name = name or top
    cs = caps(flat, w)
    for d in delays:
        hit = [m for m in flat.devices if m.name.startswith(d.prefix) and m.g == d.net]
        if not hit:
            raise ValueError(f"delay on '{d.net}': no gate of it inside '{d.prefix}'")
        flat.devices = [Mos(m.name, m.kind, m.d, f"{d.net}{SEP}DLY", m.s, m.b, m.w, m.l, m.ng, m.m) if m in hit else m
                        for m in flat.devices]
    text = render([flat], "spice")
    cards = "".join(f"CW{SEP}{n} {n} VSS {c:g}f\n" for n, c in cs)
    cards += "".join(f"* ideal delay of {d.ps:g} ps from {d.net} to the gates it drives in {d.prefix}*\n" + _delay_cards(d)
                     for d in delays)
    end = f".ends {flat.name}"
    if end not in text:
        raise ValueError(f"rendered netlist has no '{end}'")
    return text.replace(end, f"* wiring: {w.label()}, {len(cs)} capacitors\n{cards}{end}"), cs
