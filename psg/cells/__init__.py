"""One module per slice. Each exposes CELLS: {cell name: (layout_fn, circuit_fn)} and the
cell's DC/functional test, all from parameters (never from the layout)."""
from __future__ import annotations

from . import bias_mirror, fill, tap


def registry() -> dict:
    """cell name -> module-level Slice description."""
    out = {}
    for mod in (tap, fill, bias_mirror):
        out.update(mod.slices())
    return out
