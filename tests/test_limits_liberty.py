"""The Liberty checks (psg/views/libcheck.py) at their limits and one least step past, fed numbers and Liberty
texts (no simulation here).

Re-simulation (libcheck.arc_rows, used by resim_compare and resim_check): an entry fails when
|re-simulated - entry| / |entry| > check_tolerance (params/liberty.yaml, 0.10): the error is relative to the
table ENTRY, and the comparison is a strict '>' with no allowance for floating point, so an entry exactly at the
tolerance passes in exact arithmetic but the float quotient lands on either side of 0.1
(test_resim_entry_exactly_at_tolerance records what it does).
Regeneration (libcheck.compare_text): a number fails when |regenerated - committed| > max(rel * |committed|,
abs of its kind) + 1e-12 (params/liberty.yaml regen_tolerance; kinds time, volt, cap from the attribute before
the number): exactly at the tolerance passes.
Numbers are written (psg/views/liberty.py) with 4 decimals of ns for times, 4 of V for voltages, 5 of pF for
capacitances: that last digit is the least step. The table kinds the library writes: the four below
(test_the_libraries_write_these_four_table_kinds)."""
from __future__ import annotations

import re
from decimal import Decimal
from pathlib import Path

import numpy as np
import pytest

import faults
from psg import targets
from psg.views import libcheck as C
from psg.views import liberty as L

CFG = L.config()
TOL = CFG["check_tolerance"]
SI, LI = CFG["check_point"]
RT = CFG["regen_tolerance"]
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
STEP = {"time": Decimal(1).scaleb(-L.TIME_DEC), "volt": Decimal(1).scaleb(-L.VOLT_DEC),
        "cap": Decimal(1).scaleb(-L.CAP_DEC)}
ABS = {"time": Decimal(str(RT["abs_ps"])) / 1000, "volt": Decimal(str(RT["abs_mv"])) / 1000,
       "cap": Decimal(str(RT["abs_ff"])) / 1000}          # in the file's units: ns, V, pF
REL = Decimal(str(RT["rel"]))
NUM = re.compile(r"[-+]?\d+\.\d+(?:[eE][-+]?\d+)?|[-+]?\d+(?:[eE][-+]?\d+)?")   # a number, as the check splits text
FAULT_DIR = faults.FAULTS / "limits_liberty"


def committed_lib(corner: str) -> Path:
    f = L.lib_path(corner)
    assert f.exists(), f"{f} missing: run python -m psg.views.liberty"
    return f


def first_arc(corner: str, cell: str) -> dict:
    return C.arcs(C.library(committed_lib(corner)), cell)[0]


def entry(corner: str, cell: str, q: str) -> Decimal:
    """The written entry of CELL's first arc at the check point, as its text reads."""
    return Decimal(repr(first_arc(corner, cell)["tables"][q][SI][LI]))


def test_the_libraries_write_these_four_table_kinds():
    """Every table of every timing group in lib/liberty/*.lib is one of QUANTITIES, and each of them is there:
    the tests below cover each entry type the library writes."""
    for f in sorted(L.LIB.glob("*.lib")):
        kinds = {t.kind for c in C.library(f).find("cell") for p in c.find("pin") for tg in p.find("timing")
                 for t in tg.groups}
        assert kinds == set(QUANTITIES), (f.name, kinds)


# ---- re-simulation: one entry against its re-simulated value -------------------------------------------

def arc_with(q: str, value: float, base: dict[str, float]) -> dict:
    """An arc whose tables hold BASE's value at the check point (3x the value elsewhere: entries the check does
    not read), Q's entry at the check point set to VALUE."""
    tabs = {}
    for k, v in base.items():
        t = [[3 * v] * 3 for _ in range(3)]
        t[SI][LI] = value if k == q else v
        tabs[k] = t
    return {"pin": "OUT", "related": "IN", "type": "combinational", "tables": tabs}


def resim_verdict(q: str, lib_entry: Decimal, sim: float, base: dict[str, float]) -> tuple[list[dict], list[str]]:
    """arc_rows on one arc whose Q entry is LIB_ENTRY and re-simulates to SIM; every other entry re-simulates to
    itself."""
    sim_ns = {k: (sim if k == q else v) for k, v in base.items()}
    return C.arc_rows("psg_c2c_diff", arc_with(q, float(lib_entry), base), sim_ns, SI, LI, TOL)


def sim_at_tolerance(e: Decimal, side: str) -> float:
    """The re-simulated value with |sim - e| / e = check_tolerance exactly (in decimal): the entry E lies ABOVE
    or BELOW it."""
    t = Decimal(str(TOL))
    return float(e * (1 - t) if side == "above" else e * (1 + t))


@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("q", QUANTITIES)
def test_resim_entry_one_step_inside_and_one_step_past(q, side):
    """The committed tt entry of psg_c2c_diff's first arc sits exactly at check_tolerance of a re-simulated value,
    above it or below it; moved one written step (0.1 ps) towards that value it passes, one step away it fails,
    and only that entry is reported."""
    base = {k: first_arc("tt", "psg_c2c_diff")["tables"][k][SI][LI] for k in QUANTITIES}
    e = entry("tt", "psg_c2c_diff", q)
    sim = sim_at_tolerance(e, side)
    inside, past = (e - STEP["time"], e + STEP["time"]) if side == "above" else (e + STEP["time"], e - STEP["time"])
    rows, probs = resim_verdict(q, inside, sim, base)
    assert len(rows) == 4 and probs == [], (inside, sim, rows)
    rows, probs = resim_verdict(q, past, sim, base)
    assert len(probs) == 1 and f" {q}: Liberty {float(past)} ns" in probs[0], (past, sim, probs)
    assert [r["quantity"] for r in rows if r["err"] != 0] == [q]


def test_resim_entry_exactly_at_tolerance():
    """An entry exactly at check_tolerance of its re-simulated value is 'within' the tolerance (docs/liberty.md
    (c)), so it passes. Measured on every entry type of psg_c2c_diff's first arc in each committed corner file,
    with the re-simulated value 10 % below and 10 % above the entry (both written to the 0.1 ps the library uses):
    the float quotient |sim - entry| / entry lands on either side of 0.1 by a few 1e-17, and every one passes.
    Recorded in build/measured/limits_liberty_resim_at_tolerance.json."""
    cases = []
    for corner in CFG["default_corners"]:
        base = {k: first_arc(corner, "psg_c2c_diff")["tables"][k][SI][LI] for k in QUANTITIES}
        for q in QUANTITIES:
            e = entry(corner, "psg_c2c_diff", q)
            for side in ("above", "below"):
                sim = sim_at_tolerance(e, side)
                rows, probs = resim_verdict(q, e, sim, base)
                row = next(r for r in rows if r["quantity"] == q)
                assert len(rows) == 4 and row["err"] == pytest.approx(TOL, abs=1e-9), row   # ran to a verdict
                cases.append({"corner": corner, "quantity": q, "entry_above_or_below_sim": side, "entry_ns": float(e),
                              "sim_ns": sim, "err": abs(sim - float(e)) / float(e), "passes": not probs,
                              "problem": probs[0] if probs else ""})
    rejected = [c for c in cases if not c["passes"]]
    targets.record("limits_liberty_resim_at_tolerance", {
        "at_limit_passes": not rejected, "rejected": len(rejected), "of": len(cases), "cases": cases})
    print(f"entries exactly at check_tolerance reported by arc_rows: {len(rejected)} of {len(cases)}")
    assert len(cases) == 2 * len(QUANTITIES) * len(CFG["default_corners"])
    assert not rejected, rejected


# ---- regeneration: one number against its committed value -----------------------------------------------

def fragment(kind: str, x: str) -> str:
    """A small Liberty text holding X where the library writes a number of KIND."""
    if kind == "time":
        return ('  cell (psg_c2c_diff) {\n    pin (OUT) {\n      timing () {\n        related_pin : "IN";\n'
                '        cell_rise (psg_slew_load) {\n          values ( \\\n            "0.1000, 0.2000, 0.3000", \\\n'
                f'            "0.1500, {x}, 0.3500", \\\n            "0.2000, 0.3000, 0.4000" \\\n          );\n'
                '        }\n      }\n    }\n  }\n')
    if kind == "volt":
        return f"  output_voltage (psg_c2c_diff_OUT) {{\n    vol : {x};\n    voh : 1.1000;\n  }}\n" if \
            Decimal(x) < Decimal("0.5") else f"  output_voltage (psg_c2c_diff_OUT) {{\n    vol : 0.1000;\n    voh : {x};\n  }}\n"
    return f"  cell (psg_c2c_diff) {{\n    pin (IN) {{\n      direction : input;\n      capacitance : {x};\n    }}\n  }}\n"


# (kind, branch, committed value as written): the relative branch where rel * |b| > abs, else the absolute one.
# Committed ones from lib/liberty/ where the limit lands on a written digit; the others chosen so it does (a
# relative limit of 0.5 % is a whole number of steps only for multiples of 0.02 ns / 0.02 V / 0.002 pF).
REGEN = [
    ("time", "absolute", "0.0237"),        # ff psg_c2c INB->OUTB fall_transition [0][0]
    ("time", "relative", "0.4600"),
    ("volt", "absolute", "0.0477"),        # ss psg_b_latch_d2_Q vol
    ("volt", "absolute", "-0.0571"),       # ss psg_c2c_OUT vol (below VSS)
    ("volt", "relative", "1.1000"),        # ss psg_b_latch_d2_Q voh
    ("cap", "absolute", "0.00150"),        # no committed input capacitance is under 2 fF
    ("cap", "relative", "0.00400"),
]


def regen_limit(kind: str, b: Decimal) -> Decimal:
    return max(REL * abs(b), ABS[kind])


@pytest.mark.parametrize("direction", ["up", "down"])
@pytest.mark.parametrize("kind,branch,b", REGEN, ids=[f"{k}-{br}-{b}" for k, br, b in REGEN])
def test_regen_number_at_tolerance_and_one_step_past(kind, branch, b, direction):
    b = Decimal(b)
    lim = regen_limit(kind, b)
    assert (REL * abs(b) > ABS[kind]) == (branch == "relative"), (b, lim)
    assert lim % STEP[kind] == 0, f"{b}: the limit {lim} is not a whole number of written steps"
    sign = 1 if direction == "up" else -1
    at, past = (b + sign * lim).quantize(STEP[kind]), (b + sign * (lim + STEP[kind])).quantize(STEP[kind])
    old = fragment(kind, str(b))
    assert C.compare_text(old, old, RT) == []
    assert C.compare_text(fragment(kind, str(at)), old, RT) == [], (kind, b, at)
    probs = C.compare_text(fragment(kind, str(past)), old, RT)
    assert len(probs) == 1 and f"({kind}," in probs[0] and f"regenerated {past} vs committed {b}" in probs[0], probs


# ---- a single item past the limit in a whole ss / ff library (tests/cases/faults/limits_liberty/) --------------

# fault id: (corner, cell, arc related->pin, quantity, the planted entry above or below the committed one)
RESIM_SINGLE = {
    "liberty_ss_resim_cell_rise_above": ("ss", "psg_sel_latch", "CLK->Q", "cell_rise", "above"),
    "liberty_ss_resim_fall_transition_below": ("ss", "psg_win_ff", "CK->Q", "fall_transition", "below"),
    "liberty_ff_resim_cell_fall_below": ("ff", "psg_bdiv2_d2", "CK->Q", "cell_fall", "below"),
    "liberty_ff_resim_rise_transition_above": ("ff", "psg_ctrl_gate", "A->CTL", "rise_transition", "above"),
}
# fault id: (corner, kind, the attribute text just before the number, direction)
REGEN_SINGLE = {
    "liberty_ss_regen_time_up": ("ss", "time", '"', "up"),
    "liberty_ff_regen_time_down": ("ff", "time", '"', "down"),
    "liberty_ss_regen_volt_down": ("ss", "volt", "vol : ", "down"),
    "liberty_ff_regen_volt_up": ("ff", "volt", "voh : ", "up"),
    "liberty_ss_regen_cap_up": ("ss", "cap", "capacitance : ", "up"),
    "liberty_ff_regen_cap_down": ("ff", "cap", "capacitance : ", "down"),
}


def test_every_fault_of_this_file_is_run_here():
    on_disk = {p.stem for p in FAULT_DIR.iterdir()}
    assert on_disk == set(RESIM_SINGLE) | set(REGEN_SINGLE)
    for f in faults.all_faults():
        if f.path.parent == FAULT_DIR:
            test = ("test_resim_reports_only_the_entry_past_tolerance" if f.id in RESIM_SINGLE
                    else "test_regen_reports_only_the_number_past_tolerance")
            assert f.test == f"tests/test_limits_liberty.py::{test}[{f.id}]", f.test


def changed_numbers(new: str, old: str) -> list[tuple[int, str, str]]:
    """(index, old, new) of every number that differs; the text outside numbers must be the same."""
    assert NUM.split(new) == NUM.split(old)
    return [(k, b, a) for k, (a, b) in enumerate(zip(NUM.findall(new), NUM.findall(old))) if a != b]


def with_number(text: str, k: int, value: str) -> str:
    it = iter(range(10 ** 9))
    return NUM.sub(lambda m: value if next(it) == k else m.group(0), text)


@pytest.mark.parametrize("fault_id", sorted(RESIM_SINGLE))
def test_resim_reports_only_the_entry_past_tolerance(fault_id, tmp_path):
    """A copy of the committed ss or ff library with one checked entry of one cell's first arc moved to the least
    written value past check_tolerance, above or below; the committed numbers stand for the re-simulated ones.
    The original passes resim_compare; on the copy only that entry of that cell is reported; one step back it
    passes again."""
    corner, cell, arc, q, side = RESIM_SINGLE[fault_id]
    assert TOL == 0.10 and (SI, LI) == (1, 1), "the limits_liberty resim faults move the entry [1][1] past 10 %"
    src = committed_lib(corner)
    bad = faults.apply(fault_id, src, tmp_path / src.name)
    fresh = C.library(src)
    orig = C.resim_compare(fresh, C.library(src))
    dmg = C.resim_compare(fresh, C.library(bad))
    assert {r["cell"] for r in orig["rows"]} == set(CFG["cells"]) and len(dmg["rows"]) == len(orig["rows"])
    [(_, was, now)] = changed_numbers(bad.read_text(), src.read_text())
    was, now = Decimal(was), Decimal(now)
    assert (now > was) == (side == "above")
    only = (len(dmg["problems"]) == 1 and dmg["problems"][0].startswith(f"{cell} {arc} {q}:")
            and [(r["cell"], r["quantity"]) for r in dmg["rows"] if r["lib_ns"] != r["sim_ns"]] == [(cell, q)])
    caught = orig["ok"] and not dmg["ok"] and only
    faults.record(fault_id, orig["ok"], not dmg["ok"] and only, "; ".join(dmg["problems"]) or "passes")
    targets.record(f"limits_{fault_id}", {"caught": caught, "original_passes": orig["ok"],
                                          "problems": dmg["problems"], "entry_ns": [float(was), float(now)]})
    assert orig["ok"], orig["problems"]
    assert caught, dmg["problems"]
    # the least step past: one written step back towards the committed value passes
    back = now - STEP["time"] if side == "above" else now + STEP["time"]
    a = next(x for x in C.arcs(C.library(bad), cell) if f"{x['related']}->{x['pin']}" == arc)
    a["tables"][q][SI][LI] = float(back)
    _, probs = C.arc_rows(cell, a, {k: t[SI][LI] for k, t in first_arc(corner, cell)["tables"].items()}, SI, LI, TOL)
    assert probs == [], (back, probs)


@pytest.mark.parametrize("fault_id", sorted(REGEN_SINGLE))
def test_regen_reports_only_the_number_past_tolerance(fault_id, tmp_path):
    """A copy of the committed ss or ff library with one number (a delay or transition, an output level, an input
    capacitance) moved up or down by the least written step past regen_tolerance, against the committed library
    as the regenerated one: compare_text passes the original, reports only that number on the copy, and passes it
    one step back."""
    corner, kind, before, direction = REGEN_SINGLE[fault_id]
    assert RT == {"rel": 0.005, "abs_ps": 0.2, "abs_mv": 1.0, "abs_ff": 0.01}, \
        "the limits_liberty regen faults compute their least step past these tolerances"
    src = committed_lib(corner)
    bad = faults.apply(fault_id, src, tmp_path / src.name)
    old, new = src.read_text(), bad.read_text()
    orig = C.compare_text(old, old, RT)
    probs = C.compare_text(new, old, RT)
    [(k, was, now)] = changed_numbers(new, old)
    only = len(probs) == 1 and probs[0].startswith(f"number #{k} ({kind},") and \
        f"regenerated {now} vs committed {was}" in probs[0]
    caught = orig == [] and only
    faults.record(fault_id, orig == [], bool(probs) and only, "; ".join(probs) or "passes")
    targets.record(f"limits_{fault_id}", {"caught": caught, "original_passes": orig == [], "problems": probs})
    assert orig == [], orig[:3]
    assert caught, probs
    # the number written in the file's own form and least step past the limit
    w, n = Decimal(was), Decimal(now)
    assert NUM.split(new)[k].endswith(before) and (n > w) == (direction == "up")
    assert abs(n - w) > regen_limit(kind, w) >= abs(n - w) - STEP[kind], (was, now)
    back = n - STEP[kind] if direction == "up" else n + STEP[kind]
    assert C.compare_text(with_number(new, k, str(back)), old, RT) == []


# ---- the levels written to Liberty: min and max of each output over the settled runs ----------------------

CELL = "psg_c2c_diff"
PORTS = ["IN", "INB", "OUT", "OUTB", "VDD", "VSS", "VBN"]
# per output: (level first seen after the settle time, other level), delay and 0-100 % edge time of rise, fall (s)
LEVELS = {"OUT": (0.25, 0.95), "OUTB": (0.90, 0.20)}
EDGES = {"OUT": (40e-12, 100e-12, 55e-12, 150e-12), "OUTB": (45e-12, 120e-12, 50e-12, 80e-12)}


def synthetic_waves(levels: dict, si: int) -> tuple[list[str], np.ndarray]:
    """Waves as the bench's wrdata would hold them: IN/INB toggle as the bench drives them (liberty.simulate's
    times), OUT follows IN (positive unate), OUTB its inverse, each a linear edge centred at its reference + delay."""
    c, b = CFG["cells"][CELL], CFG["bench"]
    T = c.get("period_ps", b["period_ps"]) * 1e-12
    t0, n = 0.1 * T, b["periods"]
    lo_f, hi_f = b.get("slew_thresholds", [0.2, 0.8])
    ramp = CFG["slews_ps"][si] * 1e-12 / (hi_f - lo_f)
    ups = [t0 + k * T + ramp / 2 for k in range(n)]
    dns = [t0 + k * T + T / 2 + ramp / 2 for k in range(n)]
    t = np.arange(0, round(n * T * 1e12) + 1) * 1e-12
    cols = [t]
    for o, (first, other) in levels.items():
        dr, rr, df, rf = EDGES[o]
        lo, hi = min(first, other), max(first, other)
        rise_at, fall_at = (ups, dns) if o == "OUT" else (dns, ups)
        pts = [(0.0, lo if o == "OUT" else hi)]
        for x in sorted([(r + dr, rr, lo, hi) for r in rise_at] + [(f + df, rf, hi, lo) for f in fall_at]):
            pts += [(x[0] - x[1] / 2, x[2]), (x[0] + x[1] / 2, x[3])]
        pts.append((t[-1], pts[-1][1]))
        cols.append(np.interp(t, [p[0] for p in pts], [p[1] for p in pts]))
    cols += [np.full_like(t, 0.61), np.zeros_like(t), np.zeros_like(t)]
    return ["time", "v(out)", "v(outb)", "v(vbn)", "i(vin)", "i(vinb)"], np.column_stack(cols)


@pytest.mark.parametrize("order", ["as_given", "swapped"])
def test_written_levels_are_min_and_max_of_each_output(order, tmp_path, monkeypatch):
    """liberty.simulate takes each output's levels as (min, max) of its settled wave (vl, vh = v.min(), v.max()),
    and the transition's threshold crossings as the last one before and the first one after the middle crossing
    (b1.max(), a2.min()), the delay from the last reference before it (prior.max()). Fed waves instead of an
    ngspice run (spice.run replaced for this test): OUT starts low after the settle time and OUTB high, with unequal
    levels, and the same with the two outputs' levels swapped; render_lib must write vol = vomin = the minimum and
    voh = vomax = the maximum of each pin, and the delays and 20-80 % transitions of the waves."""
    levels = dict(LEVELS) if order == "as_given" else {"OUT": (LEVELS["OUTB"][1], LEVELS["OUTB"][0]),
                                                       "OUTB": (LEVELS["OUT"][1], LEVELS["OUT"][0])}
    pex = tmp_path / "cells" / CELL / "pex"
    pex.mkdir(parents=True)
    (pex / f"{CELL}_rc.spice").write_text(f".subckt {CELL} {' '.join(PORTS)}\n.ends\n")

    def fake_run(deck: str, workdir: Path, name: str = "deck", timeout: float = 600) -> dict:
        si = int(re.search(r"_s(\d+)_l\d+$", name).group(1))
        names, data = synthetic_waves(levels, si)
        Path(workdir).mkdir(parents=True, exist_ok=True)
        np.savetxt(Path(workdir) / f"{name}.txt", data, header=" ".join(names), comments="", fmt="%.12e")
        return {}

    monkeypatch.setattr(L.spice, "run", fake_run)
    res = L.simulate(CELL, "tt", "IN", SI, LI, CFG, tmp_path / "sim", cells_root=tmp_path / "cells")
    for o, (first, other) in levels.items():
        assert res["levels"][o] == pytest.approx((min(first, other), max(first, other)), abs=1e-12), (o, res["levels"])
    arcs = res["arcs"]
    for o in ("OUT", "OUTB"):
        dr, rr, df, rf = EDGES[o]
        got = arcs[f"IN->{o}"]
        assert got["cell_rise"] == pytest.approx(dr, abs=1e-15) and got["cell_fall"] == pytest.approx(df, abs=1e-15)
        assert got["rise_transition"] == pytest.approx(0.6 * rr, abs=1e-15), got
        assert got["fall_transition"] == pytest.approx(0.6 * rf, abs=1e-15), got
    # written: every grid point from this one run (the tables are not the point here)
    results = {(CELL, "tt", "IN", si, li): res for si in range(len(CFG["slews_ps"])) for li in range(len(CFG["loads_ff"]))}
    text = L.render_lib("tt", L.assemble("tt", [CELL], results, CFG), CFG)
    lib = C.parse(text).find("library")[0]
    og = {g.args: g.attrs for g in lib.groups if g.kind == "output_voltage"}
    for o, (first, other) in levels.items():
        lo, hi = f"{min(first, other):.4f}", f"{max(first, other):.4f}"
        assert og[f"{CELL}_{o}"] == {"vol": lo, "voh": hi, "vomin": lo, "vomax": hi}, og[f"{CELL}_{o}"]
    a = {f"{x['related']}->{x['pin']}": x["tables"] for x in C.arcs(lib, CELL)}
    assert a["IN->OUT"]["cell_rise"][SI][LI] == round(EDGES["OUT"][0] * 1e9, 4)
    assert a["IN->OUTB"]["fall_transition"][SI][LI] == round(0.6 * EDGES["OUTB"][3] * 1e9, 4)
