"""Full-speed ÷2 of the all-CML 8/9 on the CML template, clocked by L: two tail-less latches
(params/cml89.yaml fs, cml_pair.div2's structure), master in the lower row, slave in the upper. The
track and hold switches differ in size: each pairs with its like in the other latch (params/layout.yaml)."""
from __future__ import annotations

from ..circuits import cml89
from ..template import Template, load_cml
from .base import Slice
from .leaf import leaf_slice


def slices(t: Template | None = None) -> dict[str, Slice]:
    """T is the library's template, passed by psg.cells.registry; this slice is drawn on the CML one."""
    p = cml89.load()
    s = leaf_slice(load_cml(), lambda: cml89.fs_div2(p), cml89.FS_DIV2, bias_nets=())
    return {s.name: s}
