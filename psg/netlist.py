"""Circuit description written from parameters, rendered to CDL (LVS) and SPICE (ngspice).

A schematic here is never derived from a layout: cell modules build a Circuit from their
parameters, and LVS compares the layout against it.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import jinja2

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
# Poly resistors: the kit's model names (ngspice subcircuit `rppd 1 2 bn`, KLayout LVS device class
# of the same name, Magic `rsubcircuit rppd`). The slice generator draws rppd and rhigh (draw.poly_res).
RES_MODELS = ("rppd", "rsil", "rhigh")
TEMPLATES = Path(__file__).resolve().parent / "views" / "templates"


@dataclass(frozen=True)
class Mos:
    name: str          # without the M/XM prefix, e.g. "REF"
    kind: str          # "nmos" | "pmos"
    d: str
    g: str
    s: str
    b: str
    w: float           # total width in µm (all fingers)
    l: float           # µm
    ng: int = 1        # fingers
    m: int = 1         # parallel devices

    @property
    def model(self) -> str:
        return MODELS[self.kind]


@dataclass(frozen=True)
class Res:
    """A poly resistor between nets A and B. The kit's poly resistors are three-terminal: BULK is the
    well or substrate under the body (the NWell band, VDD, for a resistor in a PMOS zone)."""
    name: str          # without the R/XR prefix, e.g. "LP"
    model: str         # "rppd" (RES_MODELS)
    a: str
    b: str
    bulk: str
    w: float           # µm, body width
    l: float           # µm, body length (between the salicide-block edges)
    m: int = 1         # parallel devices

    def __post_init__(self):
        if self.model not in RES_MODELS:
            raise ValueError(f"resistor {self.name}: model {self.model!r} is not one of {RES_MODELS}")


@dataclass(frozen=True)
class Cap:
    """A kit MIM capacitor (cap_cmim, 1.5 fF/µm² typ) between PLUS (top plate) and MINUS; w, l of the
    plate in µm. Schematic level so far (the clock receiver's AC coupling); not drawn by the slice
    generator yet."""
    name: str          # without the C/XC prefix
    model: str         # "cap_cmim"
    a: str             # PLUS
    b: str             # MINUS
    w: float
    l: float
    m: int = 1

    def __post_init__(self):
        if self.model not in CAP_MODELS:
            raise ValueError(f"capacitor {self.name}: model {self.model!r} is not one of {CAP_MODELS}")


CAP_MODELS = ("cap_cmim",)
Device = Mos | Res


@dataclass(frozen=True)
class Instance:
    name: str          # without the X prefix
    subckt: str
    nets: tuple[str, ...]


@dataclass
class Circuit:
    name: str
    ports: list[str]
    devices: list[Mos] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)
    comment: str = ""
    resistors: list[Res] = field(default_factory=list)
    capacitors: list[Cap] = field(default_factory=list)

    def nets(self) -> set[str]:
        out = set(self.ports)
        for d in self.devices:
            out |= {d.d, d.g, d.s, d.b}
        for r in self.resistors:
            out |= {r.a, r.b, r.bulk}
        for c in self.capacitors:
            out |= {c.a, c.b}
        for i in self.instances:
            out |= set(i.nets)
        return out


def split(devices: list[Device]) -> tuple[list[Mos], list[Res]]:
    """(transistors, resistors) of a mixed device list, each in its order."""
    return [d for d in devices if isinstance(d, Mos)], [d for d in devices if isinstance(d, Res)]


def _env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, trim_blocks=True,
                              lstrip_blocks=True, keep_trailing_newline=True)


def fmt(x: float) -> str:
    """µm value with no float noise: 4.0 -> '4', 0.13 -> '0.13'."""
    return f"{x:.4f}".rstrip("0").rstrip(".")


def render(circuits: list[Circuit], flavour: str) -> str:
    """flavour 'cdl' (M cards, kit LVS) or 'spice' (X cards, ngspice)."""
    if flavour not in ("cdl", "spice"):
        raise ValueError(f"unknown netlist flavour '{flavour}'")
    return _env().get_template(f"{flavour}.j2").render(circuits=circuits, fmt=fmt)
