"""Control gate of the all-CML 8/9 on the CML template: OUT = A AND B, the A pair over the B switch, the
BB switch from OUT, one tail on VBN (params/cml89.yaml gate). OUT carries one drain more than OUTB (the BB
switch), so OUT/OUTB are no mirror nets: the pair-symmetry deck compares the pairs' geometry only
(params/layout.yaml). VBN is a Metal3 pin like a signal (no bias track). psg_cml_and2_en: the same
gate with the gate_en sizes (the 8/9's enable X4 AND CTL)."""
from __future__ import annotations

from ..circuits import cml89
from ..template import Template, load_cml
from .base import Slice
from .leaf import leaf_slice


def slices(t: Template | None = None) -> dict[str, Slice]:
    """T is the library's template, passed by psg.cells.registry; this slice is drawn on the CML one."""
    p = cml89.load()
    out = {}
    for g, top in ((p.gate, cml89.AND2), (p.gate_en, cml89.AND2_EN)):
        s = leaf_slice(load_cml(), lambda g=g, top=top: [cml89.and2(g, top)], top, bias_nets=())
        out[s.name] = s
    return out
