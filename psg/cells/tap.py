"""Tap slice: substrate ties under both VSS rails, well tie under the VDD rail."""
from __future__ import annotations

from .. import paths
from ..draw import frame, tie_strip
from ..netlist import Circuit
from ..params import get
from ..template import Template, check_width, load as load_template
from .base import Slice, load_cell_params

NAME = "psg_tap"


def slices(t: Template | None = None) -> dict[str, Slice]:
    t = t or load_template()
    p = load_cell_params("tap")
    src = f"{paths.PARAMS / 'cells.yaml'}: tap"
    width = check_width(t, get(p, "width", src=src, positive=True), src)

    def draw(cell, t: Template) -> None:
        frame(cell, t, width)
        for i, net in enumerate(t.rail_nets):
            tie_strip(cell, t, t.edge_keepout, width - t.edge_keepout, t.rail_y(i),
                      "p" if net == "VSS" else "n", psd_x=(0.0, width))

    def circuit() -> Circuit:
        return Circuit(NAME, [*t.bias_nets, "VDD", "VSS"], comment="ties only: no devices")

    return {NAME: Slice(NAME, width, tapless=False, draw=draw, circuit=circuit)}
