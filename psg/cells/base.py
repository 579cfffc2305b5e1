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


def load_cell_params(key: str) -> dict:
    from .. import paths
    from ..params import ParamError, load_yaml
    path = paths.PARAMS / "cells.yaml"
    d = load_yaml(path)
    if key not in d or not isinstance(d[key], dict):
        raise ParamError(f"{path}: missing section '{key}'")
    return d[key]
