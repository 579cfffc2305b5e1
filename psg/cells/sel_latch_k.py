"""Selective latch of the tracking swallow path: pass pair on the squared clock K/KB over one switch
(SELB), cross-coupled hold pair over one switch (SEL), PMOS triode loads (params/swallow.yaml)."""
from __future__ import annotations

from ..circuits import swallow
from ..template import Template, load as load_template
from .base import Slice
from .leaf import leaf_slice


def slices(t: Template | None = None) -> dict[str, Slice]:
    t = t or load_template()
    sq = swallow.load()
    s = leaf_slice(t, lambda: [swallow.sel_latch(sq.sel_latch)], swallow.SL)
    return {s.name: s}
