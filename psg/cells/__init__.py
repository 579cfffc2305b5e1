"""One module per slice. Each exposes slices(template) -> {cell name: Slice}, with layout and
schematic both from parameters (never one from the other)."""
from __future__ import annotations

from . import bdiv2, bias_mirror, c2c, c2c_diff, ctrl_gate, ctrl_window, fill, fs_div2, fs_latch, sel_latch, tap

MODULES = (tap, fill, bias_mirror, fs_latch, fs_div2, sel_latch, bdiv2, ctrl_gate, ctrl_window, c2c, c2c_diff)


def registry() -> dict:
    """cell name -> Slice, every slice of every module."""
    from ..template import load as load_template
    t = load_template()
    out = {}
    for mod in MODULES:
        out.update(mod.slices(t))
    return out
