"""Select flip-flop of the tracking swallow path as three slices: the master computing S1 & !S2
(psg_sel_and_latch), the slave latch (psg_sel_slave_latch) and its skewed CMOS drivers SEL/SELB
(psg_sel_out)."""
from __future__ import annotations

from ..circuits import swallow
from ..template import Template, load as load_template
from .base import Slice
from .leaf import leaf_slice


def slices(t: Template | None = None) -> dict[str, Slice]:
    t = t or load_template()
    sq = swallow.load()
    circs = {c.name: c for c in swallow.select_ff(sq.select_ff)}
    master = leaf_slice(t, lambda: [circs[swallow.AND_LATCH]], swallow.AND_LATCH)
    slave = leaf_slice(t, lambda: [circs[swallow.SLAVE_LATCH]], swallow.SLAVE_LATCH)
    out = leaf_slice(t, lambda: [circs[swallow.SEL_OUT]], swallow.SEL_OUT)
    return {s.name: s for s in (master, slave, out)}
