"""The chain's tailed ÷2 stages of the all-CML 8/9 on the CML template, drives b2 (f/2) and b4 (f/4)
(params/cml89.yaml div): master in the lower row, slave in the upper, each drive with its own latch
subcircuit. VBN is a Metal3 pin like a signal (the CML template has no bias track)."""
from __future__ import annotations

from ..circuits import cml89
from ..template import Template, load_cml
from .base import Slice
from .leaf import leaf_slice


def slices(t: Template | None = None) -> dict[str, Slice]:
    """T is the library's template, passed by psg.cells.registry; these slices are drawn on the CML one."""
    p = cml89.load()
    tc = load_cml()
    out = {}
    for d in cml89.DRIVES:
        s = leaf_slice(tc, lambda d=d: cml89.bdiv2(p, d), cml89.BDIV2[d], bias_nets=())
        out[s.name] = s
    return out
