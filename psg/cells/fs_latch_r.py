"""Tail-less full-speed CML latch with rppd poly-resistor loads (the resistor-load demonstration
leaf: psg_fs_latch with its PMOS triode loads replaced by params fs_latch_r.load)."""
from __future__ import annotations

from ..circuits import fs_div2, load_leaves
from ..template import Template, load as load_template
from .base import Slice
from .leaf import leaf_slice


def slices(t: Template | None = None) -> dict[str, Slice]:
    t = t or load_template()
    p = load_leaves()
    s = leaf_slice(t, lambda: [fs_div2.latch_r(p)], fs_div2.LATCH_R)
    return {s.name: s}
