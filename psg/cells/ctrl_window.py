"""Control window as two flip-flop slices (a two-row slice holds two latches and the output
inverters): psg_win_ff: CTL -> ON; psg_win_ff_off: ON -> OFF (with the slower off latch).
Together they are psg/circuits/ctrl_window.py's window; the block's LVS compares the
flattened layout against that schematic."""
from __future__ import annotations

from ..circuits import ctrl_window, fs_div2, load_leaves
from ..template import Template, load as load_template
from .base import Slice
from .leaf import leaf_slice

FF_ON = ctrl_window.FF_ON
FF_OFF = ctrl_window.FF_OFF


def slices(t: Template | None = None) -> dict[str, Slice]:
    t = t or load_template()
    p = load_leaves()
    lib = [fs_div2.latch(p)] + ctrl_window.flip_flops(p)
    a = leaf_slice(t, lambda: [c for c in lib if c.name != FF_OFF], FF_ON)
    b = leaf_slice(t, lambda: [c for c in lib if c.name != FF_ON], FF_OFF)
    return {a.name: a, b.name: b}
