"""Typed device sizes: parameter entries read and validated once into dataclasses (µm fields).

Every reader raises ParamError naming the file and the dotted key of the first bad entry, so a
broken parameter file stops with one line before anything is written.
"""
from __future__ import annotations

from dataclasses import dataclass, fields
from pathlib import Path
from typing import Any

from ..netlist import CAP_MODELS, RES_MODELS
from ..params import ParamError


def _num(raw: Any, key: str, src: Path | str, positive: bool = True) -> float:
    if isinstance(raw, bool) or not isinstance(raw, (int, float)):
        raise ParamError(f"{src}: '{key}' must be a number, got {raw!r}")
    if positive and raw <= 0:
        raise ParamError(f"{src}: '{key}' must be > 0, got {raw}")
    return float(raw)


def _int(raw: Any, key: str, src: Path | str) -> int:
    if isinstance(raw, bool) or not isinstance(raw, int) or raw <= 0:
        raise ParamError(f"{src}: '{key}' must be an integer > 0, got {raw!r}")
    return raw


def _map(raw: Any, key: str, src: Path | str, want: tuple[str, ...], optional: tuple[str, ...] = ()) -> dict:
    if not isinstance(raw, dict):
        raise ParamError(f"{src}: '{key}' must be a mapping with {', '.join(want)}, got {raw!r}")
    for k in want:
        if k not in raw:
            raise ParamError(f"{src}: missing key '{key}.{k}'")
    extra = set(raw) - set(want) - set(optional)
    if extra:
        raise ParamError(f"{src}: '{key}' has unknown key(s) {sorted(extra)} (expected {', '.join(want + optional)})")
    return raw


def read_fields(cls, raw: Any, key: str, src: Path | str, read) -> dict:
    """Every field of dataclass CLS from the mapping RAW (no other key allowed), each value read by
    READ(value, 'KEY.field', src): the keyword arguments of CLS."""
    names = tuple(f.name for f in fields(cls))
    m = _map(raw, key, src, names)
    return {n: read(m[n], f"{key}.{n}", src) for n in names}


@dataclass(frozen=True)
class Dev:
    """One MOS entry: total width w (all fingers), length l, fingers ng (µm, µm, count)."""
    w: float
    l: float
    ng: int

    @classmethod
    def read(cls, raw: Any, key: str, src: Path | str) -> "Dev":
        m = _map(raw, key, src, ("w", "l", "ng"))
        return cls(_num(m["w"], f"{key}.w", src), _num(m["l"], f"{key}.l", src), _int(m["ng"], f"{key}.ng", src))

    def as_dict(self) -> dict:
        return {"w": self.w, "l": self.l, "ng": self.ng}


@dataclass(frozen=True)
class Inv:
    """A CMOS inverter (or gate) entry: NMOS and PMOS widths, length (µm), and optionally the finger
    counts ngn/ngp (default: 1 µm fingers, round(w)). A laid-out inverter names them: the slice
    template holds NMOS fingers up to 0.96 µm and PMOS fingers up to 1.24 µm (docs/template.md)."""
    wn: float
    wp: float
    l: float
    ngn: int = 0
    ngp: int = 0

    @classmethod
    def read(cls, raw: Any, key: str, src: Path | str) -> "Inv":
        m = _map(raw, key, src, ("wn", "wp", "l"), optional=("ngn", "ngp"))
        return cls(*(_num(m[k], f"{key}.{k}", src) for k in ("wn", "wp", "l")),
                   *(_int(m[k], f"{key}.{k}", src) if k in m else 0 for k in ("ngn", "ngp")))

    def fingers(self) -> tuple[int, int]:
        """(NMOS, PMOS) finger counts."""
        return self.ngn or max(1, round(self.wn)), self.ngp or max(1, round(self.wp))

    def devices(self, name: str, a: str, y: str) -> list:
        """The inverter NAME from A to Y: devices NAME+N, NAME+P, bulks on the rails."""
        from ..netlist import Mos
        ngn, ngp = self.fingers()
        return [Mos(f"{name}N", "nmos", y, a, "VSS", "VSS", self.wn, self.l, ngn),
                Mos(f"{name}P", "pmos", y, a, "VDD", "VDD", self.wp, self.l, ngp)]


@dataclass(frozen=True)
class Passive:
    """A kit resistor or MIM capacitor entry: model, body w and l (µm)."""
    model: str
    w: float
    l: float

    @classmethod
    def read(cls, raw: Any, key: str, src: Path | str, models: tuple[str, ...]) -> "Passive":
        m = _map(raw, key, src, ("model", "w", "l"))
        if m["model"] not in models:
            raise ParamError(f"{src}: '{key}.model' must be one of {models}, got {m['model']!r}")
        return cls(m["model"], _num(m["w"], f"{key}.w", src), _num(m["l"], f"{key}.l", src))


def resistor(raw: Any, key: str, src: Path | str) -> Passive:
    return Passive.read(raw, key, src, RES_MODELS)


def capacitor(raw: Any, key: str, src: Path | str) -> Passive:
    return Passive.read(raw, key, src, CAP_MODELS)


@dataclass(frozen=True)
class RatioedLatch:
    """Tail-less CML latch (psg/circuits/devices.cml_core + clock switches to VSS): PMOS triode loads
    (gate at VSS), track pair, cross-coupled hold pair, clock switches."""
    load: Dev
    track: Dev
    hold: Dev
    clk: Dev

    @classmethod
    def read(cls, raw: Any, key: str, src: Path | str) -> "RatioedLatch":
        return cls(**read_fields(cls, raw, key, src, Dev.read))

    def core(self) -> dict:
        """The dict form devices.cml_core() and fs_div2.latch() read (pair/hold/clk/load)."""
        return {"pair": self.track.as_dict(), "hold": self.hold.as_dict(), "clk": self.clk.as_dict(),
                "load": self.load.as_dict()}
