"""Clock receiver of the all-CML 8/9 on the CML template: input pair with its sources at VSS, cross-coupled
pair over a VBN-biased switch (snap action), rppd loads (params/cml89.yaml rx). VBN is a Metal3 pin like a
signal (the CML template has no bias track)."""
from __future__ import annotations

from ..circuits import cml89
from ..template import Template, load_cml
from .base import Slice
from .leaf import leaf_slice


def slices(t: Template | None = None) -> dict[str, Slice]:
    """T is the library's template, passed by psg.cells.registry; this slice is drawn on the CML one."""
    p = cml89.load()
    s = leaf_slice(load_cml(), lambda: [cml89.rx(p.rx)], cml89.RX, bias_nets=())
    return {s.name: s}
