"""The input-rate pair on the CML template (issue 28): psg_sel_latch_cml and psg_fs_div2_cml.

make test runs the whole measurement of psg/verify/cml_pair.py once (both slices signed off by the kit's
DRC, LVS and both QA decks, the abutment arrays, Magic RC extraction, the ÷2's and the kit flip-flop's
toggle series and the pair's series at tt, ss and ff, the capacitance per net) and records it for
params/targets.yaml (build/measured/cml_pair.json). The checks' negative cases: LVS on a schematic with a
device's W or an rppd's w or l one grid step off and on one with two ports swapped (tests/cases/faults/); a
selective latch whose hold switch never closes and a ÷2 without hold pairs (patches applied by the tests to
copies of the extracted netlists); the budget, the accept verdicts, fmax and the worst net on planted numbers at
and just past their limits."""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import sys

import pytest
import yaml

import faults
import lvs_case
from conftest import ROOT
from psg import paths, targets
from psg.circuits import cml_pair as circ
from psg.params import ParamError
from psg.template import load_cml
from psg.verify import cml_pair as C

pytestmark = pytest.mark.xdist_group("cml_pair")      # one worker measures once for the whole module
BENCH = C.Bench.load()


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    out = tmp_path_factory.mktemp("cml_pair")
    res = C.run(out, jobs=1)
    res["signoff"] = C.signoff(out)
    missed = targets.record("cml_pair", res)
    return out, res, missed


def test_accept_figures(measured):
    """Every figure of the Accept (params/cml_pair.yaml bench.*_accept_ghz, dff_ratio, net_budget_ff) met
    by the extracted cells, and every row of params/targets.yaml marked met that reads it."""
    _, res, missed = measured
    bad = {k: v for k, v in res["accept"].items() if not v["pass"]}
    assert not bad, bad
    assert missed == [], [f"{r.id}: {r.measured_text()} vs {r.target}" for r in missed]


def test_signoff(measured):
    _, res, _ = measured
    so = res["signoff"]
    for cell in (circ.SEL_LATCH, circ.DIV2):
        assert so[cell]["drc_errors"] == 0 and so[cell]["lvs_match"], so[cell]
        assert so[cell]["qa_bias_track"] and so[cell]["qa_pair_symmetry"], so[cell]
    assert set(so["arrays"]) == {"psg_cml_abut", "psg_cml_today", "psg_cml_kit"}
    assert all(v["errors"] == 0 for v in so["arrays"].values()), so["arrays"]
    assert so["pass"]


def test_every_point_counted_from_half_a_gigahertz(measured):
    """Each series starts at the grid's first point and passes every point up to its fmax; the pair's
    swallow runs held L through every hold and counted exactly one 3 per SEL pulse."""
    _, res, _ = measured
    for kind, by_corner in res["series"].items():
        for c, pts in by_corner.items():
            fs = sorted(p["f_ghz"] for p in pts)
            assert fs[0] == BENCH.toggle_grid[0] == BENCH.pair_grid[0] == 0.5, (kind, c, fs)
            assert all(p["pass"] for p in pts if p["f_ghz"] <= res["fmax_ghz"][kind][c]), (kind, c)
            assert all(p["supply_ua"] > 0 for p in pts), (kind, c)
    for c, pts in res["series"]["swallow"].items():
        for p in pts:
            if p["pass"]:
                assert p["periods"].count(3) == p["pulses"] >= 1 and p["hold_min_v"] >= BENCH.hold_min_v


# ---- LVS catches a device's W, an rppd's w and l one grid step off, and two swapped ports --------------------
@pytest.mark.parametrize("fault_id", lvs_case.ids("tests/test_cml_pair.py::test_lvs_fails_on_a_changed_schematic"))
def test_lvs_fails_on_a_changed_schematic(measured, tmp_path, fault_id):
    """The signed-off ÷2's layout against a copy of its schematic (tests/cases/faults/psg_fs_div2_cml/): one device
    or one rppd load of the latch (used twice, by position) 5 nm (one grid step) wider, narrower, longer or shorter,
    or D and DB swapped in the latch's .SUBCKT line: the kit LVS as the sign-off runs it does not match, by the
    .lvsdb and by the log. The original's verdict is the sign-off's own run (the measured fixture)."""
    out, _, _ = measured
    folder = out / "cells" / circ.DIV2
    signed = json.loads((folder / "report.json").read_text())["lvs"]
    r = lvs_case.run(fault_id, signed, folder / f"{circ.DIV2}.gds", folder / f"{circ.DIV2}.cdl", circ.DIV2,
                     signed["ports"], tmp_path)
    assert lvs_case.original_matches(signed), signed["problems"]
    assert not r["lvsdb_match"] and not r["log_says_pass"], r


# ---- damaged circuits fail the benches --------------------------------------------------------------
def _patched(ex: C.Extracted, tmp_path, fault: str) -> C.Extracted:
    """A copy of EX's extracted netlist with FAULT (tests/cases/faults/psg_sel_latch_cml/, psg_fs_div2_cml/) applied."""
    return C.Extracted(ex.cell, faults.apply(fault, ex.netlist, tmp_path / "damaged" / ex.netlist.name), ex.ports)


@pytest.fixture(scope="module")
def extracted(measured):
    out, _, _ = measured
    sl = C.Extracted(circ.SEL_LATCH, out / "sel_latch" / "pex_rc" / f"{circ.SEL_LATCH}_rc.spice",
                     tuple(C.pex.subckt_line((out / "sel_latch" / "pex_rc" / f"{circ.SEL_LATCH}_rc.spice").read_text(),
                                             circ.SEL_LATCH)[1:]))
    dv = C.Extracted(circ.DIV2, out / "div2" / "pex_rc" / f"{circ.DIV2}_rc.spice",
                     tuple(C.pex.subckt_line((out / "div2" / "pex_rc" / f"{circ.DIV2}_rc.spice").read_text(),
                                             circ.DIV2)[1:]))
    return sl, dv


def test_latch_whose_hold_switch_never_closes_fails_the_swallow(extracted, tmp_path):
    """The hold switch's gate on VSS instead of SEL: L is not held while SEL is high, the swallow check
    fails; the same bench passes the intact latch at the same point."""
    sl, dv = extracted
    f = BENCH.pair_accept["tt"]
    ok = C.pair_run(sl, dv, "tt", f, BENCH, tmp_path / "ok")
    bad = _patched(sl, tmp_path, "sel_latch_cml_hold_switch_open")
    r = C.pair_run(bad, dv, "tt", f, BENCH, tmp_path / "bad")
    caught = not r["pass"] and r["periods"].count(3) != r["pulses"]
    faults.record("sel_latch_cml_hold_switch_open", ok["pass"], caught,
                  f"{r['periods'].count(3)} three-periods for {r['pulses']} SEL pulses at tt {f:g} GHz")
    assert ok["pass"], ok
    assert caught, r


def test_div2_without_hold_pairs_fails_the_toggle(extracted, tmp_path):
    """Both latches' hold pairs with their gates on VSS: the ÷2 loses its state while it holds and the
    toggle bench fails at 0.5 GHz, where the intact ÷2 passes."""
    sl, dv = extracted
    lv = C.l_levels(sl, "tt", tmp_path / "lv")
    ok = C.toggle_run(dv, "tt", 0.5, (lv["lo"], lv["hi"]), BENCH, tmp_path / "ok")
    bad = _patched(dv, tmp_path, "div2_cml_hold_pairs_off")
    r = C.toggle_run(bad, "tt", 0.5, (lv["lo"], lv["hi"]), BENCH, tmp_path / "bad")
    faults.record("div2_cml_hold_pairs_off", ok["pass"], not r["pass"],
                  "toggles at tt 0.5 GHz" if r["pass"] else "does not toggle at tt 0.5 GHz")
    assert ok["pass"], ok
    assert not r["pass"], r


# ---- verdicts at and just past their limits (planted numbers) ------------------------------------------
def _res(toggle: dict, pair: dict, dff_tt: float, worst_ff: float) -> dict:
    caps = {circ.DIV2: [{"net": "Q", "wire_coupling_ff": worst_ff}, {"net": "M", "wire_coupling_ff": 1.0}],
            circ.SEL_LATCH: [{"net": "L", "wire_coupling_ff": 2.0}]}
    return {"fmax_ghz": {"toggle": toggle, "dff": {"tt": dff_tt}}, "pair_fmax_ghz": pair, "caps_worst": C.worst_net(caps)}


AT_LIMIT = dict(toggle=dict(BENCH.toggle_accept), pair=dict(BENCH.pair_accept),
                dff_tt=BENCH.toggle_accept["tt"] / BENCH.dff_ratio, worst_ff=BENCH.net_budget_ff)


def test_verdicts_pass_at_their_limits():
    v = C.verdicts(_res(**AT_LIMIT), BENCH)
    assert all(x["pass"] for x in v.values()), v


@pytest.mark.parametrize("corner", sorted(BENCH.toggle_accept))
@pytest.mark.parametrize("kind", ["toggle", "pair"])
def test_one_corner_just_below_fails_alone(kind, corner):
    """One corner one bisection step below its Accept figure, every other figure at its limit: only that
    verdict fails."""
    case = {k: (dict(v) if isinstance(v, dict) else v) for k, v in AT_LIMIT.items()}
    case[kind][corner] -= BENCH.bisect_ghz
    if kind == "toggle" and corner == "tt":
        case["dff_tt"] = case["toggle"]["tt"] / BENCH.dff_ratio      # keep the ratio at its limit
    v = C.verdicts(_res(**case), BENCH)
    assert [k for k, x in v.items() if not x["pass"]] == [f"{kind}_{corner}"], v


@pytest.mark.parametrize("field,delta,verdict", [("worst_ff", 0.01, "net_caps"), ("dff_tt", 0.01, "vs_dff_tt")])
def test_budget_and_ratio_just_past_fail(field, delta, verdict):
    case = dict(AT_LIMIT, **{field: AT_LIMIT[field] + delta})
    v = C.verdicts(_res(**case), BENCH)
    assert [k for k, x in v.items() if not x["pass"]] == [verdict], v


def test_a_corner_not_measured_fails():
    case = {k: (dict(v) if isinstance(v, dict) else v) for k, v in AT_LIMIT.items()}
    del case["pair"]["ss"]
    v = C.verdicts(_res(**case), BENCH)
    assert not v["pair_ss"]["pass"]


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_worst_net_is_the_largest_in_either_order(order):
    rows = [{"net": "A", "wire_coupling_ff": 3.0}, {"net": "B", "wire_coupling_ff": 9.0},
            {"net": "C", "wire_coupling_ff": 5.0}]
    rows = rows if order == "ascending" else rows[::-1]
    assert C.worst_net({"x": rows})["net"] == "B"
    with pytest.raises(ValueError):
        C.worst_net({"x": []})


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_fmax_stops_at_the_first_failing_point(order):
    pts = [{"f_ghz": 0.5, "pass": True}, {"f_ghz": 1, "pass": True}, {"f_ghz": 2, "pass": False},
           {"f_ghz": 3, "pass": True}]
    assert C.fmax(pts if order == "ascending" else pts[::-1]) == 1
    assert C.fmax([{"f_ghz": 0.5, "pass": False}, {"f_ghz": 1, "pass": True}]) is None
    assert C.fmax([]) is None


def test_series_bisects_between_the_last_pass_and_the_first_fail():
    calls = []

    def one(f):
        calls.append(f)
        return {"f_ghz": f, "pass": f <= 6.3}
    pts = C.series(one, (0.5, 1, 2, 4, 8, 16), 0.125)
    assert calls[:5] == [0.5, 1, 2, 4, 8] and 16 not in calls
    assert C.fmax(pts) == 6.25


def test_periods_in_clocks():
    import numpy as np
    T = 100e-12
    clk = np.arange(0, 40) * T
    assert C.periods_in_clocks(clk, np.array([0, 2, 4, 7, 9]) * T + 3e-12, T) == [2, 2, 3, 2]
    assert C.periods_in_clocks(clk, np.array([0, 1.5, 3.5]) * T, T) == [0, 2]       # off the clock: 0


# ---- parameters and command line --------------------------------------------------------------------
@pytest.mark.parametrize("edit,message", [
    (lambda d: d["bench"].pop("net_budget_ff"), "net_budget_ff"),
    (lambda d: d["bench"].update(sel_phase=1.0), "sel_phase"),
    (lambda d: d["bench"].update(pair_grid_ghz=[1, 0.5]), "pair_grid_ghz"),
    (lambda d: d["bench"].update(swallow_every=3), "swallow_every"),
    (lambda d: d["div2"]["load"].update(model="rsil"), "div2.load.model"),
    (lambda d: d["sel_latch"].pop("hold"), "sel_latch.hold"),
])
def test_bad_parameters_give_one_line(tmp_path, edit, message):
    d = {**yaml.safe_load(circ.CML_PAIR_YAML.read_text()), **yaml.safe_load(C.CML_BENCH_YAML.read_text())}
    edit(d)
    sizes, bench = tmp_path / "cml_pair.yaml", tmp_path / "cml_bench.yaml"
    sizes.write_text(yaml.safe_dump({k: d[k] for k in ("sel_latch", "div2")}))
    bench.write_text(yaml.safe_dump({"bench": d["bench"]}))
    with pytest.raises(ParamError, match=re.escape(message)) as info:
        circ.load(sizes)
        C.Bench.load(bench)
    assert "\n" not in str(info.value)


def test_cli_refuses_an_unknown_corner_before_writing(tmp_path):
    out = tmp_path / "out"
    r = subprocess.run([sys.executable, "-m", "psg.verify.cml_pair", "--corners", "tt,nocorner", "--out", str(out),
                        "--report", str(tmp_path / "r.md")], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 2 and r.stderr.count("\n") == 1 and "nocorner" in r.stderr, r.stderr
    assert not out.exists() and not (tmp_path / "r.md").exists()


def test_cml_template_numbers_checked_on_load(tmp_path):
    """The CML template refuses an NMOS zone whose gate bar reaches within M1.b of the VDD rail, and a
    keepout that lets Activ into a neighbour's NWell."""
    t = load_cml()
    assert t.nw_y0 is None and t.pmos_y0 is None and t.bias_nets == () and t.res_vertical
    src = yaml.safe_load((paths.PARAMS / "template_cml.yaml").read_text())
    for key, value, message in ((("device_zones", "nmos", "y_top"), 3.1, "y_top"),
                                (("device_zones", "edge_keepout"), 0.5, "edge_keepout"),
                                (("resistors", "zone", "y_bottom"), 0.45, "resistors.zone.y_bottom")):
        d = yaml.safe_load(yaml.safe_dump(src))
        cur = d
        for k in key[:-1]:
            cur = cur[k]
        cur[key[-1]] = value
        p = tmp_path / "template_cml.yaml"
        p.write_text(yaml.safe_dump(d))
        with pytest.raises(ParamError, match=re.escape(message)):
            load_cml(p)
    shutil.rmtree(tmp_path, ignore_errors=True)


def test_bench_sel_phase_lies_inside_every_corners_window(measured):
    """The series' SEL phase is one at which the pair swallows right at every corner's Accept frequency,
    with a passing phase on both sides of it (it is not the window's edge)."""
    _, res, _ = measured
    for c, w in res["sel_window"].items():
        assert w["window"] is not None, (c, w)
        lo, hi = w["window"]
        assert lo < BENCH.sel_phase < hi, (c, w)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_window_is_the_longest_run_of_passing_phases(order):
    rows = [(0.1, True), (0.15, False), (0.2, True), (0.25, True), (0.3, True), (0.35, False), (0.4, True)]
    assert C.window(rows if order == "ascending" else rows[::-1]) == [0.2, 0.3]
    assert C.window([(0.1, False), (0.2, False)]) is None


# ---- missing or garbled inputs are errors, never a pass -------------------------------------------------
def test_net_caps_without_the_c_only_netlist_is_an_error(tmp_path):
    net = tmp_path / "pex_rc" / f"{circ.DIV2}_rc.spice"
    net.parent.mkdir()
    net.write_text(f".subckt {circ.DIV2} CK CKB Q QB M MB VDD VSS\n.ends\n")
    with pytest.raises(C.pex.PexError, match="C-only"):
        C.net_caps(C.Extracted(circ.DIV2, net, ("CK", "CKB", "Q", "QB", "M", "MB", "VDD", "VSS")), "tt", tmp_path)


def test_a_netlist_that_lost_a_port_is_an_error(tmp_path):
    ex = C.Extracted(circ.DIV2, tmp_path / "x.spice", ("CK", "CKB", "Q", "QB", "M", "VDD", "VSS", "NEW"))
    with pytest.raises(C.pex.PexError, match="NEW"):
        ex.instance("DUT", {"CK": "ck", "CKB": "ckb", "Q": "q", "QB": "qb", "M": "m", "VDD": "vdd", "VSS": "0"})


def test_a_bench_whose_simulation_breaks_is_an_error_not_a_fail(tmp_path):
    """A netlist ngspice cannot read (the subcircuit is gone): the toggle bench raises, it does not report
    a measured point."""
    net = tmp_path / "broken.spice"
    net.write_text("* deliberate test bug: the subcircuit is missing\n")
    ex = C.Extracted(circ.DIV2, net, ("CK", "CKB", "Q", "QB", "M", "MB", "VDD", "VSS"))
    with pytest.raises(C.spice.SimulationError):
        C.toggle_run(ex, "tt", 1.0, (0.3, 1.2), BENCH, tmp_path / "run")


# ---- the benches' verdicts at and just past their limits ---------------------------------------------
N = BENCH.count_periods


@pytest.mark.parametrize("case,ok", [
    ((N * [2], N * [BENCH.min_swing_v]), True),                        # swing at its limit
    ((N * [2], (N - 1) * [1.0] + [BENCH.min_swing_v - 0.001]), False),  # one cycle just below
    (((N - 1) * [2], (N - 1) * [1.0]), False),                         # one period short
    (((N - 1) * [2] + [3], N * [1.0]), False),                         # one period of 3
    ((N * [2], []), False),                                            # no swing measured
])
def test_toggle_verdict(case, ok):
    assert C.toggle_verdict(*case, BENCH) is ok


@pytest.mark.parametrize("periods,swallows,holds,ok", [
    ([2, 3, 2, 2, 2, 3, 2, 2, 3, 2], 3, [BENCH.hold_min_v] * 3, True),        # holds at their limit
    ([2, 3, 2, 2, 2, 3, 2, 2, 3, 2], 3, [1.0, BENCH.hold_min_v - 0.001, 1.0], False),   # one hold just below
    ([2, 3, 2, 2, 2, 2, 2, 2, 3, 2], 3, [1.0] * 3, False),                    # one swallow missing
    ([2, 3, 3, 2, 2, 3, 2, 2, 3, 2], 3, [1.0] * 3, False),                    # one more
    ([2, 3, 2, 2, 2, 3, 2, 1, 3, 2], 3, [1.0] * 3, False),                    # a period of 1
    ([2, 3, 2, 2, 2, 3, 2, 2, 3, 2], 3, [1.0] * 2, False),                    # a hold not measured
    ([2] * N, 0, [], True),                                                   # tracking
    ([2] * (N - 1), 0, [], False),                                            # one period short
])
def test_pair_verdict(periods, swallows, holds, ok):
    assert C.pair_verdict(periods, swallows, holds, BENCH) is ok


# ---- an independent bench: the leaves' toggle bench (psg.verify.function.div2_run, bench/x_div2.sp.j2) ----
@pytest.mark.parametrize("who", ["div2", "dff"])
def test_independent_toggle_bench_agrees_within_a_factor_of_two(measured, tmp_path, who):
    """The ÷2's and the kit flip-flop's tt toggle fmax of this module's bench, checked on the leaves' own
    toggle bench (a rail-to-rail clock with 10 % edges, its own counting): both toggle at half their
    reported fmax and at it, and neither at twice it. A fmax read as the minimum of another series, or off
    by a factor of 2, fails here."""
    from psg.verify import function, reference
    out, res, _ = measured
    f = res["fmax_ghz"]["toggle" if who == "div2" else "dff"]["tt"]
    if who == "div2":
        net = out / "div2" / "pex_rc" / f"{circ.DIV2}_rc.spice"
        cell, sub, nodes = circ.DIV2, C.pex.subckt_line(net.read_text(), circ.DIV2), None
    else:
        dff = C.kit_dff(out)
        net, cell, nodes = dff.netlist, reference.CELL, reference.NODES
        sub = [C.DFF, *dff.ports]
    got = {k: function.div2_run(cell, net, sub, "tt", k * f, tmp_path / f"x{k:g}", nodes=nodes)["divides"]
           for k in (0.5, 1, 2)}
    assert got == {0.5: True, 1: True, 2: False}, (f, got)


@pytest.mark.parametrize("cell,net", [(circ.DIV2, "Q"), (circ.SEL_LATCH, "L")])
def test_wire_and_coupling_match_an_ac_measurement(measured, tmp_path, cell, net):
    """A net's wire + coupling of the table, against ngspice: Magic's capacitor cards alone, every other
    node held at AC ground, 1 A at 1 GHz into the net: C = 1 / (2 pi f |V|). Within 1 %."""
    import math
    from psg import spice
    out, res, _ = measured
    folder = "div2" if cell == circ.DIV2 else "sel_latch"
    text = (out / folder / "pex_rc" / "c_only" / f"{cell}_c.spice").read_text()
    caps, nodes = [], set()
    for line in text.splitlines():
        card = C.pex.cap_card(line)
        if card and card[3] > 0:
            caps.append(card)
            nodes |= {card[1], card[2]}
    ident = {n: f"n{i}" for i, n in enumerate(sorted(nodes))}
    ident.update({"VSS": "0", "0": "0"})
    deck = ["* wire + coupling of one net, measured", *[f"{nm} {ident[a]} {ident[b]} {c:.6e}" for nm, a, b, c in caps]]
    deck += [f"V{i} {ident[n]} 0 0" for i, n in enumerate(sorted(nodes)) if n not in (net, "VSS", "0")]
    deck += [f"I1 0 {ident[net]} ac 1", f"R1 {ident[net]} 0 1e12", ".ac lin 1 1g 1g", ".control", "run",
             f"let z = abs(v({ident[net]}))", "print z", ".endc", ".end"]
    meas = spice.run("\n".join(deck) + "\n", tmp_path, "ac")
    c_ff = 1 / (2 * math.pi * 1e9 * meas["z"]) * 1e15
    row = next(r for r in res["caps"][cell] if r["net"] == net)
    assert c_ff == pytest.approx(row["wire_coupling_ff"], rel=0.01), (c_ff, row)


# ---- least and greatest values, on unequal inputs in both orders ----------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_pair_fmax_is_the_lower_series(order):
    a, b = (3.0, 5.5)[::order]
    assert C._min_or_none(a, b) == 3.0
    assert C._min_or_none(None, b) is None and C._min_or_none(a, None) is None


@pytest.mark.parametrize("first,second", [(0.8, 0.5), (0.5, 0.8)])
def test_hold_level_is_the_least_of_the_second_half(first, second):
    """A hold from t = 1 to 2 whose L - LB is FIRST over its first half and SECOND over its second: the
    level is SECOND (the least over the second half: 0.5 one way round, 0.8 the other), and 0 when L - LB
    changes sign while the switch is on."""
    import numpy as np
    t = np.linspace(0, 2, 2001)
    lv = np.where(t < 1.5, first, second)
    assert C.hold_levels(t, lv, [1.0], 1.0, 0.01) == [second]
    flipped = np.where((t > 1.2) & (t < 1.3), -0.4, 0.8)
    assert C.hold_levels(t, flipped, [1.0], 1.0, 0.01) == [0.0]


@pytest.mark.parametrize("order", [1, -1])
def test_devices_by_nets_sums_current_and_keeps_the_least_margin(order):
    rows = [{"device": "X1", "d": "Q", "g": "CK", "s": "nt", "ids_ua": 100.0, "vds_v": 0.2, "margin_v": -0.1},
            {"device": "X2", "d": "nt", "g": "CK", "s": "Q", "ids_ua": 50.0, "vds_v": 0.2, "margin_v": -0.3}][::order]
    (r,) = C.devices_by_nets(rows)
    assert r["ids_ua"] == 150.0 and r["margin_v"] == -0.3 and r["fingers"] == 2


@pytest.mark.parametrize("order", [1, -1])
def test_cycle_swing_is_each_periods_peak_to_peak(order):
    import numpy as np
    t = np.linspace(0, 2, 2001)
    diff = np.where(t < 1, np.sin(2 * np.pi * 4 * t) * 0.6, np.sin(2 * np.pi * 4 * t) * 0.2)
    swings = C._cycle_swings(t, diff if order == 1 else diff[::-1], np.array([0.0, 1.0, 2.0]))
    assert sorted(round(x, 2) for x in swings) == [0.4, 1.2]
    assert min(swings) == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("v_l,v_lb", [(0.31, 1.2), (1.2, 0.31)])
def test_l_levels_low_and_high_in_either_order(monkeypatch, tmp_path, v_l, v_lb):
    """L's low and high level come out right whichever of L and LB the DC point leaves low (ngspice stood in
    by its measurement values)."""
    monkeypatch.setattr(C.spice, "run", lambda deck, workdir, name, timeout=600: {"v_l": v_l, "v_lb": v_lb,
                                                                                  "i_vdd": -1e-3})
    ex = C.Extracted(circ.SEL_LATCH, tmp_path / "x.spice", ("K", "KB", "SEL", "SELB", "L", "LB", "VDD", "VSS"))
    lv = C.l_levels(ex, "tt", tmp_path)
    assert (lv["lo"], lv["hi"], lv["supply_ua"]) == (0.31, 1.2, pytest.approx(1000.0))
