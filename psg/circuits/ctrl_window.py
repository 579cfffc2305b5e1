"""Control window: four tail-less latches on Clk in a chain (transparent low, high, low, high).
ON = second latch output: a flip-flop, so it rises right after a Clk rise once CTL is high;
OFF = fourth latch output, rises exactly one Clk period later. The selective latch holds while ON & !OFF, so its select pulse
lasts one Clk period plus the latch skew, independent of frequency.

Why it is needed: while the selective latch holds, everything after it stops, so a control pulse
derived only from the divider outputs would never end; only Clk still runs."""
from __future__ import annotations

from ..netlist import Circuit, Instance
from . import fs_div2
from .fs_div2 import LATCH

OFF_LATCH = "psg_win_off_latch"

NAME = "psg_ctrl_window"


def circuit(p: dict) -> Circuit:
    return Circuit(NAME, ["CTL", "CTLB", "CLK", "CLKB", "ON", "ONB", "OFF", "OFFB", "VDD", "VSS"],
                   instances=[
                       Instance("WA", LATCH, ("CTL", "CTLB", "CLKB", "CLK", "W1", "W1B", "VDD", "VSS")),
                       Instance("WB", LATCH, ("W1", "W1B", "CLK", "CLKB", "ON", "ONB", "VDD", "VSS")),
                       Instance("WC", LATCH, ("ON", "ONB", "CLKB", "CLK", "W3", "W3B", "VDD", "VSS")),
                       Instance("WD", OFF_LATCH, ("W3", "W3B", "CLK", "CLKB", "OFF", "OFFB", "VDD", "VSS")),
                   ], comment="control window: ON, and OFF one Clk period later")


def circuits(p: dict) -> list[Circuit]:
    return [fs_div2.latch(p, p["ctrl_window"]["off_latch"], OFF_LATCH), circuit(p)]
