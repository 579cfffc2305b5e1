"""The Liberty checks (psg/views/libcheck.py) at their limits and one least step past, fed numbers and Liberty
texts (no simulation here).

Re-simulation (libcheck.arc_rows, used by resim_compare and resim_check): an entry fails when
|re-simulated - entry| / |entry| > check_tolerance (params/liberty.yaml, 0.10): the error is relative to the
table ENTRY, and the comparison is a strict '>' with no allowance for floating point, so an entry exactly at the
tolerance passes in exact arithmetic but the float quotient lands on either side of 0.1
(test_resim_entry_exactly_at_tolerance records what it does).
Regeneration (libcheck.compare_text): a number fails when |regenerated - committed| > max(rel * |committed|,
abs of its kind) + 1e-12 (1 + |committed|) (params/liberty.yaml regen_tolerance; kinds time, volt, cap, leak from the
attribute before the number, energy for the entries of psg_energy tables): exactly at the tolerance passes.
Numbers are written (psg/views/liberty.py) with 4 decimals of ns for times, 4 of V for voltages, 5 of pF for
capacitances, 5 of pJ for internal energies, 1 of pW for leakage: that last digit is the least step. The table kinds the library writes: the four below
(test_the_libraries_write_these_four_table_kinds)."""
from __future__ import annotations

import re
import sys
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
        "cap": Decimal(1).scaleb(-L.CAP_DEC), "energy": Decimal(1).scaleb(-L.ENERGY_DEC),
        "leak": Decimal(1).scaleb(-L.LEAK_DEC)}
ABS = {"time": Decimal(str(RT["abs_ps"])) / 1000, "volt": Decimal(str(RT["abs_mv"])) / 1000,
       "cap": Decimal(str(RT["abs_ff"])) / 1000, "energy": Decimal(str(RT["abs_fj"])) / 1000,
       "leak": Decimal(str(RT["abs_pw"]))}          # in the file's units: ns, V, pF, pJ, pW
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
    if kind == "energy":
        return ('  cell (psg_c2c_diff) {\n    pin (OUT) {\n      internal_power () {\n        related_pin : "IN";\n'
                '        rise_power (psg_energy) {\n          values ( \\\n            "0.01000, 0.02000, 0.03000", \\\n'
                f'            "0.01500, {x}, 0.03500", \\\n            "0.02000, 0.03000, 0.04000" \\\n          );\n'
                '        }\n      }\n    }\n  }\n')
    if kind == "leak":
        return f"  cell (psg_c2c_diff) {{\n    cell_leakage_power : {x};\n  }}\n"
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
    ("energy", "absolute", "0.00150"),     # internal energy (pJ): under 2 fJ the absolute 0.01 fJ rules
    ("energy", "relative", "0.04000"),
    ("energy", "absolute", "-0.00150"),    # an internal energy may be negative (the window draws less than static)
    ("leak", "absolute", "120.0"),         # leakage power (pW) of a CMOS cell
    ("leak", "relative", "63415840.0"),    # a CML cell's static power (about ss psg_sel_latch's 63.4 uW)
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
    assert RT == {"rel": 0.005, "abs_ps": 0.2, "abs_mv": 1.0, "abs_ff": 0.01, "abs_fj": 0.01, "abs_pw": 1.0}, \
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


IDD_RUN, IDD_STATIC = 120e-6, 100e-6     # the synthetic VDD current of an arc run and of the static run (A)


def synthetic_waves(levels: dict, si: int, edges: dict | None = None) -> tuple[list[str], np.ndarray]:
    """Waves as the bench's wrdata would hold them: IN/INB toggle as the bench drives them (liberty.simulate's
    times), OUT follows IN (positive unate), OUTB its inverse, each a linear edge centred at its reference + delay
    (EDGES, default EDGES); the VDD supply draws IDD_RUN throughout (ngspice's i(vdd) is negative)."""
    edges = edges or EDGES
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
        dr, rr, df, rf = edges[o]
        lo, hi = min(first, other), max(first, other)
        rise_at, fall_at = (ups, dns) if o == "OUT" else (dns, ups)
        pts = [(0.0, lo if o == "OUT" else hi)]
        for x in sorted([(r + dr, rr, lo, hi) for r in rise_at] + [(f + df, rf, hi, lo) for f in fall_at]):
            pts += [(x[0] - x[1] / 2, x[2]), (x[0] + x[1] / 2, x[3])]
        pts.append((t[-1], pts[-1][1]))
        cols.append(np.interp(t, [p[0] for p in pts], [p[1] for p in pts]))
    cols += [np.full_like(t, 0.61), np.zeros_like(t), np.zeros_like(t), np.full_like(t, -IDD_RUN)]
    return ["time", "v(out)", "v(outb)", "v(vbn)", "i(vin)", "i(vinb)", "i(vdd)"], np.column_stack(cols)


def fake_ngspice(monkeypatch, tmp_path: Path, levels: dict, edges: dict | None = None):
    """spice.run replaced: an arc run's deck gets synthetic_waves; the extracted netlist a bare subckt line."""
    pex = tmp_path / "cells" / CELL / "pex"
    pex.mkdir(parents=True, exist_ok=True)
    (pex / f"{CELL}_rc.spice").write_text(f".subckt {CELL} {' '.join(PORTS)}\n.ends\n")

    def fake_run(deck: str, workdir: Path, name: str = "deck", timeout: float = 600) -> dict:
        si = int(re.search(r"_s(\d+)_l\d+$", name).group(1))
        names, data = synthetic_waves(levels, si, edges)
        Path(workdir).mkdir(parents=True, exist_ok=True)
        np.savetxt(Path(workdir) / f"{name}.txt", data, header=" ".join(names), comments="", fmt="%.12e")
        return {}

    monkeypatch.setattr(L.spice, "run", fake_run)


def static_result() -> dict:
    """What a static run of CELL returns: IDD_STATIC (no simulation)."""
    return {"arcs": {}, "levels": {}, "cap": {}, "power": {}, "glitches": [], "idd": IDD_STATIC, "vbn": 0.61}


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
    fake_ngspice(monkeypatch, tmp_path, levels)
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
    results[(CELL, "tt", L.STATIC_RUN, SI, LI)] = static_result()
    text = L.render_lib("tt", L.assemble("tt", [CELL], results, CFG), CFG)
    lib = C.parse(text).find("library")[0]
    og = {g.args: g.attrs for g in lib.groups if g.kind == "output_voltage"}
    for o, (first, other) in levels.items():
        lo, hi = f"{min(first, other):.4f}", f"{max(first, other):.4f}"
        assert og[f"{CELL}_{o}"] == {"vol": lo, "voh": hi, "vomin": lo, "vomax": hi}, og[f"{CELL}_{o}"]
    a = {f"{x['related']}->{x['pin']}": x["tables"] for x in C.arcs(lib, CELL)}
    assert a["IN->OUT"]["cell_rise"][SI][LI] == round(EDGES["OUT"][0] * 1e9, 4)
    assert a["IN->OUTB"]["fall_transition"][SI][LI] == round(0.6 * EDGES["OUTB"][3] * 1e9, 4)


# ---- each output edge timed from the input event that caused it (liberty.simulate, liberty.pair_edges) ---------

def ramp_s(si: int) -> float:
    lo_f, hi_f = CFG["bench"].get("slew_thresholds", [0.2, 0.8])
    return CFG["slews_ps"][si] * 1e-12 / (hi_f - lo_f)


def run_synthetic(monkeypatch, tmp_path: Path, edges: dict) -> dict:
    fake_ngspice(monkeypatch, tmp_path, LEVELS, edges)
    return L.simulate(CELL, "tt", "IN", SI, LI, CFG, tmp_path / "sim", cells_root=tmp_path / "cells")


@pytest.mark.parametrize("delay_ps", [-30.0, "start+1"])
def test_negative_delay_is_stored_negative(delay_ps, monkeypatch, tmp_path):
    """OUT crosses the middle of its swing BEFORE the input's reference (the middle of its ramp): 30 ps before, and
    at the limit, 1 ps after the ramp starts (the earliest point of the window of the input edge that causes it).
    The delay is measured and written negative, never with a period added."""
    half = ramp_s(SI) / 2
    d = -30e-12 if delay_ps == -30.0 else -half + 1e-12
    edges = dict(EDGES, OUT=(d, 20e-12, EDGES["OUT"][2], EDGES["OUT"][3]))
    res = run_synthetic(monkeypatch, tmp_path, edges)
    assert res["arcs"]["IN->OUT"]["cell_rise"] == pytest.approx(d, abs=1e-15)
    results = {(CELL, "tt", "IN", si, li): res for si in range(len(CFG["slews_ps"])) for li in range(len(CFG["loads_ff"]))}
    results[(CELL, "tt", L.STATIC_RUN, SI, LI)] = static_result()
    lib = C.parse(L.render_lib("tt", L.assemble("tt", [CELL], results, CFG), CFG)).find("library")[0]
    a = {f"{x['related']}->{x['pin']}": x["tables"] for x in C.arcs(lib, CELL)}
    assert a["IN->OUT"]["cell_rise"][SI][LI] == round(d * 1e9, 4) < 0


def test_edge_before_its_event_is_not_timed_from_another(monkeypatch, tmp_path):
    """One least step past the limit above: OUT crosses 1 ps before the input's ramp starts, so in the window of the
    input's previous (falling) edge, where OUT also falls: that window holds OUT falling and rising again, and OUTB
    does not keep its order, so the run stops naming the arc; it does not time the edge from the falling input edge
    or add a period."""
    edges = dict(EDGES, OUT=(-ramp_s(SI) / 2 - 1e-12, 20e-12, EDGES["OUT"][2], EDGES["OUT"][3]))
    with pytest.raises(RuntimeError, match=r": OUT crosses the middle of its swing and back in the window of IN falling "
                                           r"at .* while its complement does not keep its order: arc IN->OUT cannot be "
                                           r"measured at this point"):
        run_synthetic(monkeypatch, tmp_path, edges)


def test_internal_energy_and_leakage_from_the_vdd_current(monkeypatch, tmp_path):
    """The synthetic run draws IDD_RUN from VDD, the static run IDD_STATIC: leakage = VDD x IDD_STATIC (pW, in both
    cell_leakage_power and leakage_power), and each output transition's energy = VDD x (IDD_RUN - IDD_STATIC) x the
    event window (half a period) shared between OUT and OUTB, which both switch in every window (pJ)."""
    res = run_synthetic(monkeypatch, tmp_path, EDGES)
    results = {(CELL, "tt", "IN", si, li): res for si in range(len(CFG["slews_ps"])) for li in range(len(CFG["loads_ff"]))}
    results[(CELL, "tt", L.STATIC_RUN, SI, LI)] = static_result()
    vdd = float(L.corners()["tt"]["vdd"])
    T = CFG["cells"][CELL].get("period_ps", CFG["bench"]["period_ps"]) * 1e-12
    lib = C.parse(L.render_lib("tt", L.assemble("tt", [CELL], results, CFG), CFG)).find("library")[0]
    lk = C.leakage(lib, CELL)
    want = round(vdd * IDD_STATIC * 1e12, 1)
    assert lk == {"cell_leakage_power": want, "leakage_power": [("VDD", want)]}
    e = round(vdd * (IDD_RUN - IDD_STATIC) * T / 2 / 2 * 1e12, 5)
    pw = {(x["related"], x["pin"]): x["tables"] for x in C.internal_power(lib, CELL)}
    assert set(pw) == {("IN", "OUT"), ("IN", "OUTB")}
    for tabs in pw.values():
        assert tabs["rise_power"] == [[e] * 3] * 3 and tabs["fall_power"] == [[e] * 3] * 3, tabs
    assert C.power_check(lib, [CELL])["ok"] is False     # the synthetic inputs draw no charge: capacitance 0
    assert all("no input capacitance" in p for p in C.power_check(lib, [CELL])["problems"])


def test_missing_inputs_to_the_writer_stop_it(monkeypatch, tmp_path):
    """A run without the VDD current, a cell without its static run, an input pin without a measured capacitance
    and an arc without its energies: each stops with one line naming the cell (and pin), nothing written."""
    res = run_synthetic(monkeypatch, tmp_path, EDGES)
    grid = [(si, li) for si in range(len(CFG["slews_ps"])) for li in range(len(CFG["loads_ff"]))]
    results = {(CELL, "tt", "IN", si, li): res for si, li in grid}
    with pytest.raises(RuntimeError, match=f"{CELL} tt: no static run"):
        L.assemble("tt", [CELL], results, CFG)
    results[(CELL, "tt", L.STATIC_RUN, SI, LI)] = static_result()
    data = L.assemble("tt", [CELL], results, CFG)
    no_cap = {CELL: dict(data[CELL], cap={k: v for k, v in data[CELL]["cap"].items() if k != "INB"})}
    with pytest.raises(RuntimeError, match=f"^{CELL} tt: input pin INB has no measured capacitance$"):
        L.render_lib("tt", no_cap, CFG)
    no_pw = {CELL: dict(data[CELL], power={k: v for k, v in data[CELL]["power"].items() if k != "IN->OUTB"})}
    with pytest.raises(RuntimeError, match=f"^{CELL} tt: output OUTB has 1 timing arcs and 0 internal power tables$"):
        L.render_lib("tt", no_pw, CFG)
    no_leak = {CELL: dict(data[CELL], leakage=float("nan"))}
    with pytest.raises(RuntimeError, match=f"^{CELL} tt: no measured leakage power$"):
        L.render_lib("tt", no_leak, CFG)
    # the wave file without i(vdd)
    orig = synthetic_waves

    def without_idd(levels, si, edges=None):
        names, data_ = orig(levels, si, edges)
        return names[:-1], data_[:, :-1]

    monkeypatch.setattr(sys.modules[__name__], "synthetic_waves", without_idd)
    with pytest.raises(RuntimeError, match="holds no VDD current"):
        L.simulate(CELL, "tt", "IN", SI, LI, CFG, tmp_path / "sim2", cells_root=tmp_path / "cells")


# pair_edges fed crossings directly: events CK rising at 0, falling at 1 ns, rising at 2 ns, falling at 3 ns; Q's arc
# is CK rising (both of Q's edges).
EVENTS = [(0.0, "CK", True), (1e-9, "CK", False), (2e-9, "CK", True), (3e-9, "CK", False)]
RISE_CAUSE = {True: ("CK", True), False: ("CK", True)}


def windows(crossings: list[tuple[float, bool]]) -> dict[int, list]:
    starts = np.array([e[0] for e in EVENTS])
    out: dict[int, list] = {k: [] for k in range(len(EVENTS))}
    for x, up in crossings:
        out[L.window_index(starts, x)].append((x, up))
    return out


def test_pair_edges_window_start_is_the_limit():
    """A crossing exactly at an event's ramp start belongs to that event; one femtosecond before, to the previous one."""
    edges, gl = L.pair_edges(windows([(2e-9, False)]), EVENTS, RISE_CAUSE, lambda k: True, "Q", "CK->Q")
    assert edges == {True: [], False: [(2e-9, 2)]} and gl == []
    with pytest.raises(RuntimeError, match=r"Q falls at 2\.000 ns in the window of CK falling at 1\.000 ns"):
        L.pair_edges(windows([(2e-9 - 1e-15, False)]), EVENTS, RISE_CAUSE, lambda k: True, "Q", "CK->Q")


@pytest.mark.parametrize("held", [True, False, None])
def test_pair_edges_glitch_in_another_window(held):
    """Q rises after CK rises, dips through its middle and back after CK falls, falls after the next CK rise. The dip
    is recorded as a glitch (not an edge) only when Q and its complement kept their order (held True); when they did
    not (False), or Q has no complement (None), the arc cannot be measured: RuntimeError."""
    cr = [(0.2e-9, True), (1.3e-9, False), (1.4e-9, True), (2.2e-9, False)]
    if held:
        edges, gl = L.pair_edges(windows(cr), EVENTS, RISE_CAUSE, lambda k: held, "Q", "CK->Q")
        assert edges == {True: [(0.2e-9, 0)], False: [(2.2e-9, 2)]} and gl == [(1, 1.3e-9, False)]
    else:
        with pytest.raises(RuntimeError, match=r"Q crosses the middle of its swing and back in the window of CK "
                                               r"falling at 1\.000 ns.*arc CK->Q cannot be measured"):
            L.pair_edges(windows(cr), EVENTS, RISE_CAUSE, lambda k: held, "Q", "CK->Q")


def test_pair_edges_ambiguous_window_and_wrong_sense():
    """Three crossings with a net change in one window (a glitch and an edge: which is the edge cannot be told), and a
    falling edge of a positive-unate output after its input rises: each stops naming the arc."""
    with pytest.raises(RuntimeError, match="3 times in the window of CK rising at 0.000 ns"):
        L.pair_edges(windows([(0.2e-9, True), (0.3e-9, False), (0.4e-9, True)]), EVENTS, RISE_CAUSE,
                     lambda k: True, "Q", "CK->Q")
    unate = {True: ("CK", True), False: ("CK", False)}
    edges, _ = L.pair_edges(windows([(0.2e-9, True), (1.2e-9, False)]), EVENTS, unate, lambda k: True, "OUT", "CK->OUT")
    assert edges == {True: [(0.2e-9, 0)], False: [(1.2e-9, 1)]}
    with pytest.raises(RuntimeError, match=r"OUT falls at 0\.200 ns in the window of CK rising .* not after CK falling"):
        L.pair_edges(windows([(0.2e-9, False)]), EVENTS, unate, lambda k: True, "OUT", "CK->OUT")
