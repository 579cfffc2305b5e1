"""Control window flip-flop slice (a two-row slice holds its two latches and the output NAND
pair): psg_win_ff, placed twice in the block (CTL -> ON, then ON's S/SB -> OFF). Together they
are psg/circuits/ctrl_window.py's window; the block's LVS compares the flattened layout against
that schematic."""
from __future__ import annotations

from ..circuits import ctrl_window, fs_div2, load_leaves
from ..template import Template, load as load_template
from .base import Slice
from .leaf import leaf_slice


def slices(t: Template | None = None) -> dict[str, Slice]:
    t = t or load_template()
    p = load_leaves()
    s = leaf_slice(t, lambda: [fs_div2.latch(p)] + ctrl_window.flip_flops(p), ctrl_window.FF)
    return {s.name: s}
