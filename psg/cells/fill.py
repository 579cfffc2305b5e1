"""Fill slices: rails, NWell and bias tracks only, to close gaps in a row."""
from __future__ import annotations

from .. import paths
from ..draw import frame
from ..netlist import Circuit
from ..params import ParamError, get
from ..template import Template, check_width, load as load_template
from .base import Slice, load_cell_params


def slices(t: Template | None = None) -> dict[str, Slice]:
    t = t or load_template()
    p = load_cell_params("fill")
    src = f"{paths.PARAMS / 'cells.yaml'}: fill"
    out = {}
    for n in get(p, "widths_sites", list, src=src):
        if not isinstance(n, int) or isinstance(n, bool) or n <= 0:
            raise ParamError(f"{src}: 'widths_sites' entries must be positive integers, got {n!r}")
        name = f"psg_fill_{n}"
        width = check_width(t, n * t.pitch, src)

        def draw(cell, t: Template, width=width) -> None:
            frame(cell, t, width)

        def circuit(name=name) -> Circuit:
            return Circuit(name, [*t.bias_nets, "VDD", "VSS"], comment="fill: no devices")

        out[name] = Slice(name, width, tapless=True, draw=draw, circuit=circuit)
    return out
