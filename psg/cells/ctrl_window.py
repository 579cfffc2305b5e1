"""Control window as two flip-flop slices (a two-row slice holds two latches):
psg_win_ff: CTL -> ON (latches WA, WB); psg_win_ff_off: ON -> OFF (WC and the slower WD).
Together they are psg/circuits/ctrl_window.py's four-latch chain; the block's LVS compares the
flattened layout against that schematic."""
from __future__ import annotations

from ..circuits import ctrl_window, fs_div2, load_leaves
from ..netlist import Circuit, Instance
from ..template import Template, load as load_template
from .base import Slice
from .leaf import leaf_slice

FF_ON = "psg_win_ff"
FF_OFF = "psg_win_ff_off"
PORTS = ["D", "DB", "CK", "CKB", "Q", "QB", "VDD", "VSS"]


def ff(name: str, slave: str) -> Circuit:
    """Master transparent while CKB is high, slave while CK is high: Q takes D at CK's rise."""
    return Circuit(name, PORTS, instances=[
        Instance("MASTER", fs_div2.LATCH, ("D", "DB", "CKB", "CK", "M", "MB", "VDD", "VSS")),
        Instance("SLAVE", slave, ("M", "MB", "CK", "CKB", "Q", "QB", "VDD", "VSS")),
    ], comment="flip-flop of two tail-less latches (control window half)")


def slices(t: Template | None = None) -> dict[str, Slice]:
    t = t or load_template()
    p = load_leaves()
    lib = [fs_div2.latch(p)] + ctrl_window.circuits(p)[:-1]     # fs latch, off latch
    a = leaf_slice(t, lambda: lib + [ff(FF_ON, fs_div2.LATCH)], FF_ON)
    b = leaf_slice(t, lambda: lib + [ff(FF_OFF, ctrl_window.OFF_LATCH)], FF_OFF)
    return {a.name: a, b.name: b}
