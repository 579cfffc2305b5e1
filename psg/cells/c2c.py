"""CML-to-CMOS converter: two inverters per side."""
from __future__ import annotations

from ..circuits import c2c, load_leaves
from ..template import Template, load as load_template
from .base import Slice
from .leaf import leaf_slice


def slices(t: Template | None = None) -> dict[str, Slice]:
    t = t or load_template()
    p = load_leaves()
    s = leaf_slice(t, lambda: [c2c.circuit(p)], c2c.NAME)
    return {s.name: s}
