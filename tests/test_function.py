"""Functional checks on the Magic RC-extracted leaf slices (psg/verify/function.py), at tt and ss,
each with a negative case. Every cell is extracted into the test's own folder (Magic, ~0.5 s)."""
import shutil

import pytest

from psg.verify import function as F

pytestmark = pytest.mark.skipif(not (shutil.which("magic") and shutil.which("ngspice")),
                                reason="magic and ngspice are needed")

CORNERS = ("tt", "ss")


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
    assert [x["a_b_c_mode"] for x in r["rows"] if not x["ok"]] == ["0111"]


def test_dut_line_connects_by_name():
    line = F.dut_line(["x_ctx", "VSS", "Q", "CK"], {"CK": "clk", "Q": "q", "VSS": "0"})
    assert line == "XDUT 0 q clk x_ctx"
    with pytest.raises(ValueError):
        F.dut_line(["x_ctx", "VSS", "Q"], {"VSS": "0"})


def test_max_toggle_stops_at_first_failure():
    pts = [{"f_ghz": 1, "divides": True}, {"f_ghz": 2, "divides": False}, {"f_ghz": 4, "divides": True}]
    assert F.max_toggle(pts) == 1
    assert F.max_toggle([{"f_ghz": 1, "divides": False}]) is None
