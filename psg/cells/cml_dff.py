"""Window flip-flop of the all-CML 8/9 on the CML template: two tailed latches (params/cml89.yaml win),
master in the lower row, slave in the upper; Q takes D on the rise of CK. VBN is a Metal3 pin like a
signal (the CML template has no bias track). psg_cml_dff_skew: the same with the win_skew latch."""
from __future__ import annotations

from ..circuits import cml89
from ..template import Template, load_cml
from .base import Slice
from .leaf import leaf_slice


def slices(t: Template | None = None) -> dict[str, Slice]:
    """T is the library's template, passed by psg.cells.registry; this slice is drawn on the CML one."""
    p = cml89.load()
    out = {}
    for skew, top in ((False, cml89.DFF), (True, cml89.DFF_SKEW)):
        s = leaf_slice(load_cml(), lambda skew=skew: cml89.dff(p, skew), top, bias_nets=())
        out[s.name] = s
    return out
