"""Functional checks on the Magic RC-extracted leaf slices (psg/verify/function.py), at tt and ss,
each with a negative case. Every cell is extracted into the test's own folder (Magic, ~0.5 s)."""

import pytest

import faults
from benchcopy import copy_with_fault
from conftest import require_tools
from psg import benches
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


def _netlist_fault(fault: str, net, tmp_path):
    """A copy of the extracted netlist NET with FAULT applied."""
    return faults.apply(fault, net, tmp_path / "damaged" / net.name)


def _bench_fault(fault: str, b: F.Bench, folder) -> F.Bench:
    """The bench B copied into FOLDER with FAULT applied to both its decks."""
    names = [b.op_deck.name, b.deck.name]
    return b.read_from(copy_with_fault(fault, b.deck.parent, names, tuple(names), folder))


@pytest.mark.parametrize("cell", F.DIV2)
def test_div2_fails_with_hold_gate_cut(cell, pex, tmp_path):
    """Hold-pair gates cut (each on a floating node of its own) in both latches, on a copy of the
    extracted netlist (tests/cases/faults/leaves_extracted/xt_<cell>_hold_gates_cut.sed): the ÷2 check
    passes on the original and fails on the copy at tt and ss."""
    net, sub = pex(cell)
    bad = _netlist_fault(f"xt_{cell}_hold_gates_cut", net, tmp_path)
    assert "cut_float" in bad.read_text() and "cut_float" not in net.read_text()
    ok = {c: F.check(cell, c, tmp_path / "original" / c, net, sub)["pass"] for c in CORNERS}
    caught = {c: not F.check(cell, c, tmp_path / "bad" / c, bad, sub)["pass"] for c in CORNERS}
    faults.record(f"xt_{cell}_hold_gates_cut", all(ok.values()), all(caught.values()),
                  ", ".join(f"{c}: {'does not divide' if caught[c] else 'STILL DIVIDES'}" for c in CORNERS))
    assert all(ok.values()) and all(caught.values()), (ok, caught)


def test_sel_latch_fails_with_on_swapped(pex, tmp_path):
    """ON and ONB crossed in the bench (a copy of its decks): the pulse count breaks at tt and ss."""
    net, sub = pex("psg_sel_latch")
    fault = "xt_psg_sel_latch_on_swapped"
    ok, caught, detail = [], [], []
    for c in CORNERS:
        b = F.sel_bench(net, sub, c, tmp_path / "original" / c, pulses=True)
        ok.append(F.sel_result(b)["pass"])
        r = F.sel_result(_bench_fault(fault, b, tmp_path / "bad" / c))
        caught.append(not r["pass"])
        detail.append(f"{c}: swallowed {r['swallowed_periods']} (expected {r['expected_swallowed']})")
    faults.record(fault, all(ok), all(caught), "; ".join(detail))
    assert all(ok) and all(caught), detail


@pytest.mark.parametrize("cell", F.LATCHES + F.FFS)
def test_latch_and_ff_fail_with_clock_swapped(cell, pex, tmp_path):
    """CK and CKB crossed in the bench (a copy of its decks): the latch / flip-flop check fails at tt."""
    net, sub = pex(cell)
    bench, result = (F.latch_bench, F.latch_result) if cell in F.LATCHES else (F.ff_bench, F.ff_result)
    b = bench(cell, net, sub, "tt", tmp_path / "original")
    ok = result(b)["pass"]
    r = result(_bench_fault(f"xt_{cell}_clock_swapped", b, tmp_path / "bad"))
    faults.record(f"xt_{cell}_clock_swapped", ok, not r["pass"], "fails" if not r["pass"] else "STILL PASSES")
    assert ok and not r["pass"]


@pytest.mark.parametrize("cell", F.C2C)
def test_c2c_fails_with_inputs_swapped(cell, pex, tmp_path):
    """IN and INB crossed in the bench (a copy of its decks): OUT no longer follows IN at tt."""
    net, sub = pex(cell)
    b = F.c2c_bench(cell, net, sub, "tt", tmp_path / "original")
    ok = F.c2c_result(b)["pass"]
    r = F.c2c_result(_bench_fault(f"xt_{cell}_inputs_swapped", b, tmp_path / "bad"))
    faults.record(f"xt_{cell}_inputs_swapped", ok, not r["pass"],
                  f"{sum(not x['ok'] for x in r['rows'])}/{len(r['rows'])} bits wrong")
    assert ok and not r["pass"]


def test_ctrl_gate_fails_with_input_a_tied_high(pex, tmp_path):
    net, sub = pex("psg_ctrl_gate")
    fault = "xt_psg_ctrl_gate_a_tied_high"
    bad = _netlist_fault(fault, net, tmp_path)
    ok = F.gate_run(net, sub, "tt", tmp_path / "original")["pass"]
    r = F.gate_run(bad, sub, "tt", tmp_path / "bad")
    wrong = [x["inputs"] for x in r["rows"] if not x["ok"]]
    faults.record(fault, ok, not r["pass"], f"wrong rows {wrong}")
    assert ok and not r["pass"]
    assert wrong == ["01"]   # A low, MODE high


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
    t = benches.tail_devices(TAIL_NET, "top")
    assert [d["device"] for d in t] == ["X0", "X1"]
    assert [(d["drain"], d["group"]) for d in t] == [("MASTER.ntail", "MASTER"), ("SLAVE.ntail", "SLAVE")]
    assert [d["path"] for d in benches.op_devices(t)] == ["n.xdut.x0.nsg13_lv_nmos", "n.xdut.x1.nsg13_lv_nmos"]
    tied = faults.apply_text("xt_psg_b_latch_d2_bias_gates_on_vss", TAIL_NET)
    assert benches.tail_devices(tied, "top") == []


def test_tail_gate_on_vss_reports_no_tail_current(pex, tmp_path):
    """The extracted biased latch with every VBN gate tied to VSS (a copy of its netlist): no tail
    device found, and the operating point draws no supply current (measured with the latch bench of
    the datasheet); the original has its tail and draws current."""
    net, sub = pex("psg_b_latch_d2")
    fault = "xt_psg_b_latch_d2_bias_gates_on_vss"
    bad = _netlist_fault(fault, net, tmp_path)
    o = F.latch_run("psg_b_latch_d2", net, sub, "tt", tmp_path / "original")
    r = F.latch_run("psg_b_latch_d2", bad, sub, "tt", tmp_path / "bad")
    ok = o["tail"] is not None and o["tail"]["ua"] > 1.0 and o["i_static_ua"] > 1.0
    off = r["tail"] is None and abs(r["i_static_ua"]) < 1.0
    faults.record(fault, ok, off, f"tail {r['tail']}, static supply {r['i_static_ua']} uA")
    assert ok, (o["tail"], o["i_static_ua"])
    assert r["tail"] is None
    assert abs(r["i_static_ua"]) < 1.0, r["i_static_ua"]
