"""Control window: two flip-flops on Clk (four tail-less latches: transparent low, high, low, high).
ON = first flip-flop's output: it rises right after a Clk rise once CTL is high; OFF = second
flip-flop's output (the same cell), one Clk period later: it takes the first one's slave outputs
S/SB. The
selective latch holds while ON & OFFB (its hold path), so the select pulse lasts about one Clk
period, independent of frequency.

Each flip-flop drives its select outputs through a cross-coupled NAND2 pair:
* the output that rises always leads the one that falls, so the selective latch's switches make
  before they break. With the latch outputs directly, ONB fell ~100 ps before ON rose at 1 GHz: both
  paths off, L stalled near zero and the ÷2 after it toggled twice (count 8 instead of 9);
* CMOS drive onto the select wires: the tail-less latch's PMOS load alone charged them in 1.5-2 ns
  after extraction at ss, and the selective latch then held a half-swung state;
* with both inputs high (the latch's outputs both drift up while the sine clock crosses) the pair
  keeps its state.

Why the window is needed: while the selective latch holds, everything after it stops, so a control
pulse derived only from the divider outputs would never end; only Clk still runs."""
from __future__ import annotations

from ..netlist import Circuit, Instance, Mos
from .fs_div2 import LATCH

FF = "psg_win_ff"
FF_PORTS = ["D", "DB", "CK", "CKB", "Q", "QB", "S", "SB", "VDD", "VSS"]

NAME = "psg_ctrl_window"


def ff(p: dict, name: str, slave: str) -> Circuit:
    """Master transparent while CKB is high, slave while CK is high: Q takes D at CK's rise.
    Outputs through two cross-coupled NAND2: Q = !(SB & QB), QB = !(S & Q). The output that rises
    always leads the one that falls, so the selective latch's switches make before they break."""
    g = p["ctrl_window"]["out_nand"]
    wn, wp, l = g["wn"], g["wp"], g["l"]
    devs = []
    for out, a, b in (("Q", "SB", "QB"), ("QB", "S", "Q")):
        mid = f"n{out.lower()}"
        devs += [Mos(f"N{out}A", "nmos", out, a, mid, "VSS", wn, l),
                 Mos(f"N{out}B", "nmos", mid, b, "VSS", "VSS", wn, l),
                 Mos(f"P{out}A", "pmos", out, a, "VDD", "VDD", wp, l, g.get("ngp", 1)),
                 Mos(f"P{out}B", "pmos", out, b, "VDD", "VDD", wp, l, g.get("ngp", 1))]
    return Circuit(name, FF_PORTS, devs, instances=[
        Instance("MASTER", LATCH, ("D", "DB", "CKB", "CK", "M", "MB", "VDD", "VSS")),
        Instance("SLAVE", slave, ("M", "MB", "CK", "CKB", "S", "SB", "VDD", "VSS")),
    ], comment="control window flip-flop: two tail-less latches, cross-coupled NAND2 outputs")


def circuit(p: dict) -> Circuit:
    return Circuit(NAME, ["CTL", "CTLB", "CLK", "CLKB", "ON", "ONB", "OFF", "OFFB", "VDD", "VSS"],
                   instances=[
                       Instance("FON", FF, ("CTL", "CTLB", "CLK", "CLKB", "ON", "ONB", "ONS", "ONSB", "VDD", "VSS")),
                       Instance("FOFF", FF, ("ONS", "ONSB", "CLK", "CLKB", "OFF", "OFFB", "OFFS", "OFFSB",
                                                 "VDD", "VSS")),
                   ], comment="control window: ON, and OFF one Clk period later")


def flip_flops(p: dict) -> list[Circuit]:
    """The window flip-flop (the fs latch it uses comes with fs_div2)."""
    return [ff(p, FF, LATCH)]


def circuits(p: dict) -> list[Circuit]:
    return flip_flops(p) + [circuit(p)]
