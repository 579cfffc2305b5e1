"""What every slice provides."""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import klayout.db as db

from ..netlist import Circuit
from ..template import Template


@dataclass
class Slice:
    name: str
    width: float
    tapless: bool                                  # checked between tap slices
    draw: Callable[[db.Cell, Template], None]      # draws into an empty cell
    circuit: Callable[[], Circuit]                 # schematic from parameters
    dc_test: Callable | None = None                # (netlist, subckt line, corner, name, workdir) -> dict
    test_corners: tuple[str, ...] = ("tt", "ss")
    subcircuits: Callable[[], list[Circuit]] | None = None   # library under a hierarchical schematic
    pairs: Callable[[], list[dict]] | None = None            # differential/load pairs for the QA deck
    template: Template | None = None               # the template it is drawn on (None: params/template.yaml)

    def schematic(self, top_name: str | None = None) -> list[Circuit]:
        """Subcircuits then the top circuit (optionally renamed), ready for netlist.render."""
        import copy
        top = copy.copy(self.circuit())
        if top_name:
            top.name = top_name
        return [*(self.subcircuits() if self.subcircuits else []), top]

    def has_devices(self) -> bool:
        c = self.circuit()
        return bool(c.devices or c.resistors or c.instances)


def load_cell_params(key: str) -> dict:
    from .. import paths
    from ..params import ParamError, load_yaml
    path = paths.PARAMS / "cells.yaml"
    d = load_yaml(path)
    if key not in d or not isinstance(d[key], dict):
        raise ParamError(f"{path}: missing section '{key}'")
    return d[key]
