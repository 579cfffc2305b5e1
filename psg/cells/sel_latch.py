"""Selective latch: CML mux that passes Clk or holds its own outputs for one Clk period."""
from __future__ import annotations

from ..circuits import sel_latch, load_leaves
from ..template import Template, load as load_template
from .base import Slice
from .leaf import leaf_slice


def slices(t: Template | None = None) -> dict[str, Slice]:
    t = t or load_template()
    p = load_leaves()
    s = leaf_slice(t, lambda: sel_latch.circuits(p), sel_latch.NAME)
    return {s.name: s}
