"""Small helpers turning parameter entries into Mos / Res cards."""
from __future__ import annotations

from ..netlist import RES_MODELS, Device, Mos, Res

LOAD_KINDS = ("pmos",) + RES_MODELS


def nmos(name: str, d: str, g: str, s: str, dev: dict) -> Mos:
    return Mos(name, "nmos", d, g, s, "VSS", float(dev["w"]), float(dev["l"]), int(dev["ng"]))


def pmos(name: str, d: str, g: str, s: str, dev: dict) -> Mos:
    return Mos(name, "pmos", d, g, s, "VDD", float(dev["w"]), float(dev["l"]), int(dev["ng"]))


def res(name: str, a: str, b: str, dev: dict, model: str = "rppd", bulk: str = "VDD") -> Res:
    """A poly resistor A-B; BULK is the well under it (VDD: the slice puts resistors in the NWell band)."""
    return Res(name, model, a, b, bulk, float(dev["w"]), float(dev["l"]))


def cml_core(pre: str, p: dict, d: str, db: str, q: str, qb: str, n_track: str, n_hold: str,
             load: str = "pmos") -> list[Device]:
    """Loads, track pair on D/DB and cross-coupled hold pair (netlist.split() sorts the list into a
    Circuit's devices and resistors).

    LOAD 'pmos': PMOS triode loads (gate at VSS), all Mos; a poly-resistor model (e.g. 'rppd'):
    resistors from Q/QB to VDD, sized by p['load'] (w, l in µm).
    Track: D high pulls QB low, so Q follows D. Hold: Q high pulls QB low (keeps state).
    """
    if load not in LOAD_KINDS:
        raise ValueError(f"CML load kind {load!r} is not one of {LOAD_KINDS}")
    if load == "pmos":
        loads: list[Device] = [pmos(f"{pre}LP", q, "VSS", "VDD", p["load"]), pmos(f"{pre}LN", qb, "VSS", "VDD", p["load"])]
    else:
        loads = [res(f"{pre}LP", q, "VDD", p["load"], load), res(f"{pre}LN", qb, "VDD", p["load"], load)]
    return loads + [
        nmos(f"{pre}TP", qb, d, n_track, p["pair"]),
        nmos(f"{pre}TN", q, db, n_track, p["pair"]),
        nmos(f"{pre}HP", qb, q, n_hold, p["hold"]),
        nmos(f"{pre}HN", q, qb, n_hold, p["hold"]),
    ]
