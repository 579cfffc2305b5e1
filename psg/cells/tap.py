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
            # edge to edge, contacts on the site grid: the ties of kit cells sharing these
            # rails (rows above and below, cells abutted at a row end) coincide with ours
            tie_strip(cell, t, 0.0, width, t.rail_y(i), "p" if net == "VSS" else "n",
                      psd_x=(0.0, width), site_cuts=True)

    def circuit() -> Circuit:
        return Circuit(NAME, [*t.bias_nets, "VDD", "VSS"], comment="ties only: no devices")

    return {NAME: Slice(NAME, width, tapless=False, draw=draw, circuit=circuit)}
