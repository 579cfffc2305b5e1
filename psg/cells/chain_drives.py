"""The tracking swallow path's chain after its full-speed ÷2: the library's CML-to-CMOS converter,
biased ÷2 and control gate at the integer multiples params/swallow.yaml `chain` names (drives x2,
x4, x8 of params/leaves.yaml's sizes)."""
from __future__ import annotations

from ..circuits import load_leaves, swallow
from ..template import Template, load as load_template
from .base import Slice
from .leaf import leaf_slice


def slices(t: Template | None = None) -> dict[str, Slice]:
    t = t or load_template()
    sq = swallow.load()
    circs = swallow.chain(sq.chain, load_leaves())
    lib = {c.name: c for c in circs}
    used = set(swallow.chain_names(sq.chain).values())     # the cells the 8/9 instances (not their latches)
    out = {}
    for c in (c for c in circs if c.name in used):
        subs = list({i.subckt: lib[i.subckt] for i in c.instances if i.subckt in lib}.values())
        s = leaf_slice(t, lambda c=c, subs=subs: [*subs, c], c.name)
        out[s.name] = s
    return out
