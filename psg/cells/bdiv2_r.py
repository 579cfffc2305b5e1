"""Tail-biased CML divide-by-2 with rppd loads (demonstration leaf psg_bdiv2_r): master in the lower
row, slave in the upper, each latch's two loads overlaid on its own NMOS devices (params/layout.yaml
'resistors'); sizes from params/leaves.yaml biased_r."""
from __future__ import annotations

from ..circuits import biased_div2, load_leaves
from ..template import Template, load as load_template
from .base import Slice
from .leaf import leaf_slice


def slices(t: Template | None = None) -> dict[str, Slice]:
    t = t or load_template()
    p = load_leaves()
    s = leaf_slice(t, lambda: biased_div2.circuits_r(p), biased_div2.DIV2_R)
    return {s.name: s}
