"""Functional checks on the Magic RC-extracted leaf slices (psg/verify/function.py), at tt and ss,
each with a negative case. Every cell is extracted into the test's own folder (Magic, ~0.5 s)."""

import pytest

from conftest import require_tools
from psg.verify import function as F


@pytest.fixture(autouse=True)
def _magic_ngspice():
    require_tools("magic", "ngspice")

CORNERS = ("tt", "ss")
BIASED = ("psg_bdiv2_d2", "psg_bdiv2_d4", "psg_b_latch_d2", "psg_b_latch_d4", "psg_c2c_diff")


@pytest.fixture(scope="module")
def pex(tmp_path_factory):
    root = tmp_path_factory.mktemp("pex")
    cache = {}

    def get(cell):
        if cell not in cache:
            cache[cell] = F.extracted(cell, root)
        return cache[cell]
    return get


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", F.CELLS)
def test_extracted_function(cell, corner, pex, tmp_path):
    net, sub = pex(cell)
    r = F.check(cell, corner, tmp_path, net, sub)
    assert r["pass"], f"{cell} {corner}: {F.verdict(cell, r)}"
    if cell in F.DIV2:
        for x in r["runs"]:
            assert x["clock_periods_per_out_period"] == [2]
            assert x["swing_diff_pp"] > 1.0, x       # the next stage's switches turn fully off
    # the figures the datasheets show, from the same runs: tail current (operating point) on the
    # biased cells only, per latch in the ÷2s; clock/input->output delay and supply of the others
    b = r["runs"][0] if cell in F.DIV2 else r.get("with_pulses", r)
    if cell in BIASED:
        assert b["tail"] and b["tail"]["ua"] > 1.0, b["tail"]
        if cell in F.DIV2:
            assert set(b["tail"]["by_group"]) == {"MASTER", "SLAVE"}
            lo, hi = sorted(b["tail"]["by_group"].values())
            assert hi < 1.2 * lo, b["tail"]             # both latches in a state (not the metastable point)
    else:
        assert b["tail"] is None
    assert b["i_static_ua"] >= 0
    if cell not in F.DIV2:
        assert b["delay_ps"] and 0 < b["delay_ps"] < 2000, b["delay_ps"]
        assert b["i_cell_ua"] > 0


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", F.DIV2)
def test_div2_fails_with_hold_gate_cut(cell, corner, pex, tmp_path):
    """Hold-pair gates cut (renamed to floating nodes) in both latches. Measured: one floating
    hold device alone still lets the extracted ÷2s divide at the check frequency, so the damage
    covers every hold device."""
    net, sub = pex(cell)
    text, what = F.damage_cut_hold_gate(net.read_text(), "MASTER", both=True)
    text, what2 = F.damage_cut_hold_gate(text, "SLAVE", both=True)
    bad = tmp_path / "damaged.spice"
    bad.write_text(text)
    assert "cut_float" in text and "cut_float" not in net.read_text()
    r = F.check(cell, corner, tmp_path, bad, sub)
    assert not r["pass"], f"{cell} {corner} still divides with {what}"


@pytest.mark.parametrize("corner", CORNERS)
def test_sel_latch_fails_with_on_swapped(corner, pex, tmp_path):
    net, sub = pex("psg_sel_latch")
    r = F.sel_run(net, sub, corner, tmp_path, pulses=True, swap_on=True)
    assert not r["pass"], r["swallowed_periods"]


@pytest.mark.parametrize("cell", F.LATCHES + F.FFS)
def test_latch_and_ff_fail_with_clock_swapped(cell, pex, tmp_path):
    net, sub = pex(cell)
    run = F.latch_run if cell in F.LATCHES else F.ff_run
    r = run(cell, net, sub, "tt", tmp_path, swap_clock=True)
    assert not r["pass"]


@pytest.mark.parametrize("cell", F.C2C)
def test_c2c_fails_with_inputs_swapped(cell, pex, tmp_path):
    net, sub = pex(cell)
    assert not F.c2c_run(cell, net, sub, "tt", tmp_path, swap_in=True)["pass"]


def test_ctrl_gate_fails_with_input_a_tied_high(pex, tmp_path):
    net, sub = pex("psg_ctrl_gate")
    text, what = F.damage_tie_gate(net.read_text(), "A", "VDD")
    assert "gates on A" in what and not what.startswith("0 ")
    bad = tmp_path / "damaged.spice"
    bad.write_text(text)
    r = F.gate_run(bad, sub, "tt", tmp_path)
    assert not r["pass"]
    assert [x["inputs"] for x in r["rows"] if not x["ok"]] == ["01"]   # A low, MODE high


def test_dut_line_connects_by_name():
    line = F.dut_line(["x_ctx", "VSS", "Q", "CK"], {"CK": "clk", "Q": "q", "VSS": "0"})
    assert line == "XDUT 0 q clk x_ctx"
    with pytest.raises(ValueError):
        F.dut_line(["x_ctx", "VSS", "Q"], {"VSS": "0"})


def test_max_toggle_stops_at_first_failure():
    pts = [{"f_ghz": 1, "divides": True}, {"f_ghz": 2, "divides": False}, {"f_ghz": 4, "divides": True}]
    assert F.max_toggle(pts) == 1
    assert F.max_toggle([{"f_ghz": 1, "divides": False}]) is None


TAIL_NET = """* two latches' tails, Magic names and D/S order
.subckt top VSS VDD VBN CK Q
X0 MASTER.ntail.t4 VBN.t0 VSS VSS sg13_lv_nmos w=0.5u l=0.5u
X1 VSS.t20 VBN.t1 SLAVE.ntail.t7 VSS.t19 sg13_lv_nmos w=0.5u l=0.5u
X2 MASTER.ntail.t3 CK.t0 MASTER.nh.t1 VSS sg13_lv_nmos w=0.5u l=0.13u
X3 MASTER.nh VBN.t2 Q.t1 VSS sg13_lv_nmos w=0.5u l=0.13u
X4 VSS VBN VSS.t3 VSS sg13_lv_nmos w=0.5u l=0.5u
X5 Q.t2 VBN.t3 VSS VDD sg13_lv_pmos w=0.5u l=0.13u
X6 nt.t1 CK.t2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt other VSS VBN
X0 n1 VBN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
.ends
"""


def test_tail_devices_selected_by_connectivity():
    """NMOS, gate on VBN, VSS on either source/drain terminal, in the asked subcircuit: X0, X1.
    Not: a clock switch to VSS (X2, X6), a VBN-gated device between signal nets (X3), one shorted
    to VSS (X4), a PMOS (X5), another subcircuit's device."""
    t = F.tail_devices(TAIL_NET, "top")
    assert [d["device"] for d in t] == ["X0", "X1"]
    assert [(d["drain"], d["group"]) for d in t] == [("MASTER.ntail", "MASTER"), ("SLAVE.ntail", "SLAVE")]
    assert [d["path"] for d in F.op_devices(t)] == ["n.xdut.x0.nsg13_lv_nmos", "n.xdut.x1.nsg13_lv_nmos"]
    tied, what = F.damage_tie_gate(TAIL_NET, "VBN", "VSS")
    assert F.tail_devices(tied, "top") == [] and not what.startswith("0 ")


def test_tail_gate_on_vss_reports_no_tail_current(pex, tmp_path):
    """The extracted biased latch with every VBN gate tied to VSS: no tail device found, and the
    operating point draws no supply current (measured with the latch bench of the datasheet)."""
    net, sub = pex("psg_b_latch_d2")
    text, what = F.damage_tie_gate(net.read_text(), "VBN", "VSS")
    assert not what.startswith("0 ")
    bad = tmp_path / "tail_off.spice"
    bad.write_text(text)
    r = F.latch_run("psg_b_latch_d2", bad, sub, "tt", tmp_path)
    assert r["tail"] is None
    assert abs(r["i_static_ua"]) < 1.0, r["i_static_ua"]
