"""Full-speed ÷2 on the CML template (issue 28), clocked by L: two tail-less rppd latches
(params/cml_pair.yaml div2), master in the lower row, slave in the upper."""
from __future__ import annotations

from ..circuits import cml_pair
from ..template import Template, load_cml
from .base import Slice
from .leaf import leaf_slice


def slices(t: Template | None = None) -> dict[str, Slice]:
    """T is the library's template, passed by psg.cells.registry; this slice is drawn on the CML one."""
    p = cml_pair.load()
    s = leaf_slice(load_cml(), lambda: cml_pair.div2(p.div2), cml_pair.DIV2, bias_nets=())
    return {s.name: s}
