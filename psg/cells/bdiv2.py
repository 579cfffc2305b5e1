"""Biased CML divide-by-2 in each drive (tail on the bias track, current scaled to its input rate),
and its latch."""
from __future__ import annotations

from ..circuits import biased_div2, load_leaves
from ..template import Template, load as load_template
from .base import Slice
from .leaf import leaf_slice


def slices(t: Template | None = None) -> dict[str, Slice]:
    t = t or load_template()
    p = load_leaves()
    out = {}
    for drive in p["biased"]["drives"]:
        latch = leaf_slice(t, lambda d=drive: [biased_div2.latch(p, d)], biased_div2.latch_name(drive))
        div = leaf_slice(t, lambda d=drive: [biased_div2.latch(p, d), biased_div2.circuit(p, d)],
                         biased_div2.name(drive))
        out[latch.name] = latch
        out[div.name] = div
    return out
