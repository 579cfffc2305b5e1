"""Full-speed ÷2 of the tracking swallow path, clocked by L: two ratioed latches (params/swallow.yaml
fs_div2), master in the lower row, slave in the upper."""
from __future__ import annotations

from ..circuits import swallow
from ..template import Template, load as load_template
from .base import Slice
from .leaf import leaf_slice


def slices(t: Template | None = None) -> dict[str, Slice]:
    t = t or load_template()
    sq = swallow.load()
    s = leaf_slice(t, lambda: swallow.div2(sq.fs_div2), swallow.DIV2)
    return {s.name: s}
