"""Control gate: NAND2 plus inverter, skewed for fast rise and slow fall."""
from __future__ import annotations

from ..circuits import ctrl_gate, load_leaves
from ..template import Template, load as load_template
from .base import Slice
from .leaf import leaf_slice


def slices(t: Template | None = None) -> dict[str, Slice]:
    t = t or load_template()
    p = load_leaves()
    s = leaf_slice(t, lambda: ctrl_gate.circuits(p), ctrl_gate.NAME)
    return {s.name: s}
