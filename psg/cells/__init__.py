"""One module per slice. Each exposes slices(template) -> {cell name: Slice}, with layout and
schematic both from parameters (never one from the other)."""
from __future__ import annotations

from . import (bdiv2, bdiv2_r, bias_mirror, c2c, c2c_diff, chain_drives, clock_rx, cml_and2, cml_bdiv2, cml_dff,
               cml_dlatch, cml_fill, cml_fs_div2, cml_rx, ctrl_gate, ctrl_window, fill, fs_div2, fs_div2_cml, fs_div2_k,
               fs_latch, fs_latch_r, sel_ff, sel_latch, sel_latch_cml, sel_latch_k, tap, win_sync_ff)

# The library: every slice here gets views (LEF, Verilog, Liberty, datasheet) and a place in the block.
MODULES = (tap, fill, bias_mirror, fs_latch, fs_div2, sel_latch, bdiv2, ctrl_gate, ctrl_window, c2c, c2c_diff)
# Slices built and signed off like the library's (kit DRC between taps, kit LVS, QA decks, extraction,
# function) but not yet part of it (no views, not in the block): the rppd-load latch and the
# tail-biased rppd-load ÷2 (resistors overlaid on the NMOS devices).
DEMO_MODULES = (fs_latch_r, bdiv2_r)
# The tracking swallow path's slices (the issue "The new swallow path laid out compact"): checked as placed in their block (params/dmp8_9_sq.yaml:
# kit DRC, kit LVS, both QA decks; tests/test_tracking.py) and one by one by `python -m psg.build cells
# --cells NAME`; not in the library's abutment arrays (35-112 µm wide, they carry their own ties) and
# without views yet.
TRACKING_MODULES = (sel_latch_k, fs_div2_k, win_sync_ff, sel_ff, chain_drives, clock_rx)
# The input-rate pair on the CML template (the issue "The input-rate pair fast after extraction", params/template_cml.yaml) and that template's fill
# slices: signed off one by one and in abutment arrays (tests/test_cml_pair.py); without views yet.
CML_MODULES = (sel_latch_cml, fs_div2_cml, cml_fill)
# The new CML slices of the all-CML divide-by-8/9 on the same template (params/cml89.yaml): clock receiver,
# window flip-flop and latch, the chain's tailed ÷2 in two drives, the full-speed ÷2, the control gate;
# signed off one by one and in abutment arrays (tests/test_cml89_cells.py); without views yet.
CML89_MODULES = (cml_rx, cml_dff, cml_dlatch, cml_bdiv2, cml_fs_div2, cml_and2)


def registry(demo: bool = False, tracking: bool = False, cml: bool = False) -> dict:
    """cell name -> Slice, every slice of every library module (DEMO: and the demonstration slices;
    TRACKING: and the tracking swallow path's slices; CML: and the CML template's, the 8/9's new CML
    slices (CML89_MODULES) included)."""
    from ..template import load as load_template
    t = load_template()
    out = {}
    for mod in MODULES + (DEMO_MODULES if demo else ()) + (TRACKING_MODULES if tracking else ()) + \
            (CML_MODULES + CML89_MODULES if cml else ()):
        out.update(mod.slices(t))
    return out
