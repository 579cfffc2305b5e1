"""Window flip-flop of the tracking swallow path (S1 synchronises CTL, S2 is S1 one period later):
two ratioed latches on the window clock KW (params/swallow.yaml sync_ff)."""
from __future__ import annotations

from ..circuits import swallow
from ..template import Template, load as load_template
from .base import Slice
from .leaf import leaf_slice


def slices(t: Template | None = None) -> dict[str, Slice]:
    t = t or load_template()
    sq = swallow.load()
    s = leaf_slice(t, lambda: swallow.sync_ff(sq.sync_ff), swallow.SYNC_FF)
    return {s.name: s}
