"""Selective latch on the CML template (issue 28): pass pair on the receiver's K/KB over the SELB
switch, cross-coupled hold pair over the SEL switch, rppd loads (params/cml_pair.yaml)."""
from __future__ import annotations

from ..circuits import cml_pair
from ..template import Template, load_cml
from .base import Slice
from .leaf import leaf_slice


def slices(t: Template | None = None) -> dict[str, Slice]:
    """T is the library's template, passed by psg.cells.registry; this slice is drawn on the CML one."""
    p = cml_pair.load()
    s = leaf_slice(load_cml(), lambda: [cml_pair.sel_latch(p.sel_latch)], cml_pair.SEL_LATCH, bias_nets=())
    return {s.name: s}
