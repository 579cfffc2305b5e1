"""Small helpers turning parameter entries into Mos cards."""
from __future__ import annotations

from ..netlist import Mos


def nmos(name: str, d: str, g: str, s: str, dev: dict) -> Mos:
    return Mos(name, "nmos", d, g, s, "VSS", float(dev["w"]), float(dev["l"]), int(dev["ng"]))


def pmos(name: str, d: str, g: str, s: str, dev: dict) -> Mos:
    return Mos(name, "pmos", d, g, s, "VDD", float(dev["w"]), float(dev["l"]), int(dev["ng"]))


def cml_core(pre: str, p: dict, d: str, db: str, q: str, qb: str, n_track: str, n_hold: str) -> list[Mos]:
    """PMOS triode loads (gate at VSS), track pair on D/DB and cross-coupled hold pair.

    Track: D high pulls QB low, so Q follows D. Hold: Q high pulls QB low (keeps state).
    """
    return [
        pmos(f"{pre}LP", q, "VSS", "VDD", p["load"]),
        pmos(f"{pre}LN", qb, "VSS", "VDD", p["load"]),
        nmos(f"{pre}TP", qb, d, n_track, p["pair"]),
        nmos(f"{pre}TN", q, db, n_track, p["pair"]),
        nmos(f"{pre}HP", qb, q, n_hold, p["hold"]),
        nmos(f"{pre}HN", q, qb, n_hold, p["hold"]),
    ]
