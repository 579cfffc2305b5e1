"""Every registered slice through kit DRC, kit LVS, Magic RC extraction and its extracted DC test,
plus abutment arrays, the tap policy, and damaged copies that each check must catch."""
import json
from pathlib import Path

import klayout.db as db
import pytest

import faults
import lvs_case
from psg import build, context, layout, netlist
from psg.cells import registry
from psg.cells.base import Slice
from psg.draw import frame, mos
from psg.template import load as load_template
from psg.verify import drc, drc_batch, lvs, pex

REG = registry(demo=True)   # the library and the demonstration slices (psg_fs_latch_r)
T = load_template()


@pytest.fixture(scope="module")
def kit_drc(tmp_path_factory):
    """Kit DRC on every slice as its sign-off checks it (tapless slices between taps, device-less ones
    beside a probe), all in one run of the kit's deck per test worker (psg/verify/drc_batch.py: one deck
    start instead of eighteen; each marker is given back to its slice)."""
    root = tmp_path_factory.mktemp("kit_drc")
    return drc_batch.run(drc_batch.signoff_layouts(list(REG), REG, T, root), root / "run")


@pytest.mark.parametrize("name", list(REG))
def test_slice_verifies(name, tmp_path, kit_drc):
    """DRC clean, LVS match against the parameter-written schematic, extracted DC test at tt and ss."""
    # the leaves' functional benches on the extracted netlists run in tests/test_function.py
    # (with their negative cases); here "sim" is the bias mirror's DC test in each context row
    functional = name in build._function_cells()
    checks = ("lvs", "qa", "pex", "png") + (() if functional else ("sim",))
    assert kit_drc[name]["errors"] == 0, kit_drc[name]["by_rule"]
    # into tmp_path, not build/: a full build there is read by tests/test_datasheet.py meanwhile
    rep = build.check_cell(name, checks, tmp_path / "cells")
    assert rep["lvs"]["match"] and rep["lvs"]["log_says_pass"], rep["lvs"]["problems"]
    assert rep["pex"]["devices"] > 0 and rep["pex"]["resistors"] > 0 and rep["pex"]["capacitors"] > 0
    assert rep["qa_bias_track"]["pass"], rep["qa_bias_track"]["violations"]
    if REG[name].pairs and REG[name].pairs():
        assert rep["qa_pair_symmetry"]["pass"], rep["qa_pair_symmetry"]["violations"]
    if context.context_row(REG[name], REG)[1].dc_test is not None:
        assert set(rep["dc_test"]) == {"tt", "ss"}
        for corner, r in rep["dc_test"].items():
            assert r["pass"], (corner, r)
    assert Path(rep["png"]).stat().st_size > 1000
    saved = json.loads((tmp_path / "cells" / name / "report.json").read_text())
    assert saved["pass"] is True
    for view in (f"{name}.gds", f"{name}.cdl", f"{name}.spice"):
        assert (tmp_path / "cells" / name / view).exists()


def test_schematic_is_written_from_parameters_not_layout():
    """The CDL follows the parameter file: change nf_ref and only the schematic's W moves."""
    from psg.cells import bias_mirror
    p = bias_mirror.params()
    q = dict(p, nf_ref=p["nf_ref"] + 1)
    a = netlist.render([bias_mirror.circuit_of(p)], "cdl")
    b = netlist.render([bias_mirror.circuit_of(q)], "cdl")
    assert f"W={p['nf_ref'] * p['wf']:g}u" in a and f"W={q['nf_ref'] * q['wf']:g}u" in b


def test_batched_drc_names_the_one_damaged_slice(tmp_path):
    """Three slices in one batched kit DRC, the middle one with two Metal1 boxes 0.1 µm apart (M1.b is
    0.18 µm; tests/cases/faults/psg_bias_mirror/batch_m1_spacing.py): it alone has the M1.b marker, the others none."""
    lays = drc_batch.signoff_layouts(["psg_tap", "psg_bias_mirror", "psg_fill_1"], REG, T, tmp_path / "lays")
    orig = drc_batch.run(lays, tmp_path / "run_original")
    name, gds, top = lays[1]
    lays[1] = (name, faults.apply("batch_m1_spacing", gds, tmp_path / "bad.gds", top), top)
    r = drc_batch.run(lays, tmp_path / "run")
    faults.record("batch_m1_spacing", all(v["errors"] == 0 for v in orig.values()),
                  r["psg_bias_mirror"]["by_rule"] == {"M1.b": 1} and r["psg_tap"]["errors"] == 0
                  and r["psg_fill_1"]["errors"] == 0, ", ".join(f"{n}: {v['by_rule'] or 'clean'}" for n, v in r.items()))
    assert all(v["errors"] == 0 for v in orig.values()), orig
    assert r["psg_bias_mirror"]["by_rule"] == {"M1.b": 1}, r
    assert r["psg_tap"]["errors"] == 0 and r["psg_fill_1"]["errors"] == 0, r


def test_batched_drc_refuses_a_marker_it_cannot_place():
    boxes = {"a": db.DBox(0, 0, 10, 10), "b": db.DBox(0, 50, 10, 60)}
    owner = {"a__batch": "a", "b__batch": "b"}
    got = drc_batch.attribute([("M1.b", "b__batch", [(1, 51)]), ("M1.a", drc_batch.TOP, [(1, 1), (2, 2)])], boxes, owner)
    assert got["a"] == {"M1.a": 1} and got["b"] == {"M1.b": 1}
    for bad in [("M1.b", "nokit_cell", [(1, 1)]), ("M1.b", drc_batch.TOP, [(1, 30)]),
                ("M1.b", drc_batch.TOP, [(1, 1), (1, 55)]), ("M1.b", drc_batch.TOP, [])]:
        with pytest.raises(drc_batch.BatchError):
            drc_batch.attribute([bad], boxes, owner)


def test_abutment_arrays_drc_clean(tmp_path):
    """Every abutment array through the kit's DRC, in one run of the deck (psg/verify/drc_batch.py)."""
    lays = [(name, layout.write_array(name, rows, T, tmp_path / f"{name}.gds"), name)
            for name, rows in build.arrays(T, REG).items()]
    assert len(lays) >= 2
    r = drc_batch.run(lays, tmp_path / "run")
    assert {n: v["by_rule"] for n, v in r.items() if v["errors"]} == {}


# ---- tap policy: the longest tapless run keeps LU.b clean, a longer one does not --------------

def _probe() -> Slice:
    """A tapless slice with one small NMOS island: the worst case for LU.b (test-only)."""
    width = 1.44

    def draw(cell, t):
        frame(cell, t, width)
        mos(cell, "nmos", 0.3, t.nmos_y0, 0.5, 0.13, 1)
    return Slice("lu_probe", width, True, draw, lambda: netlist.Circuit("lu_probe", []))


def _run_row(run: float) -> list:
    """tap | fill... | probe | fill... | tap with the probe centred in a tapless run of RUN µm."""
    probe, f4, f1 = _probe(), REG["psg_fill_4"], REG["psg_fill_1"]
    side = (run - probe.width) / 2
    fills = []
    n4 = int(side // f4.width)
    fills += [f4] * n4
    fills += [f1] * round((side - n4 * f4.width) / f1.width)
    assert abs(sum(s.width for s in fills) - side) < 1e-6
    return [REG["psg_tap"], *fills, probe, *fills, REG["psg_tap"]]


@pytest.mark.parametrize("extra,expect_lu", [(0.0, False), (4.8, True)], ids=["max_run", "max_run_plus_4.8"])
def test_tapless_run_limit(tmp_path, extra, expect_lu):
    run = T.max_tapless_run + extra
    gds = layout.write_array("lu_row", [_run_row(run)], T, tmp_path / "lu_row.gds")
    r = drc.run(gds, "lu_row", tmp_path / "drc")
    assert ("LU.b" in r["by_rule"]) == expect_lu, r["by_rule"]
    assert set(r["by_rule"]) <= {"LU.b"}


# ---- damaged copies -------------------------------------------------------------------------

def _context(tmp_path, name="psg_bias_mirror"):
    out = tmp_path / name
    out.mkdir()
    return context.write_context(REG[name], REG, T, out)


# A Metal1 spacing cut below M1.b: the damage suite (tests/test_damage.py, 5_metal1_spacing).


def test_lvs_catches_changed_width(tmp_path):
    """The mirror's output device 1 µm wider in a copy of its schematic (tests/cases/faults/psg_bias_mirror/): the
    kit LVS as the sign-off runs it does not match, by the .lvsdb and by the log; the original matches."""
    top, gds, cdl = _context(tmp_path)
    ports = REG["psg_bias_mirror"].circuit().ports
    ok = lvs.signoff(gds, cdl, top, ports, tmp_path / "lvs_ok")
    r = lvs_case.run("lvs_bias_mirror_out_w_doubled", ok, gds, cdl, top, ports, tmp_path)
    assert lvs_case.original_matches(ok), ok["problems"]
    assert not r["lvsdb_match"] and not r["log_says_pass"], r


@pytest.mark.parametrize("cell,fault_id", [("psg_tap", "lvs_tap_without_substrate_ties"),
                                           ("psg_fill_2", "lvs_fill_with_cut_rail")],
                         ids=["tap_without_substrate_ties", "fill_with_cut_rail"])
def test_lvs_catches_broken_device_less_slice(tmp_path, cell, fault_id):
    """A tap that ties nothing, or a fill that cuts the VSS rail (KLayout patches of tests/cases/faults/ on a copy of
    the flat sign-off row), leaves the probe's bulk or sources apart: the context LVS as the sign-off runs it
    fails, by the .lvsdb and by the log; the original matches."""
    top, gds, cdl = _context(tmp_path, cell)
    ports = context.context_row(REG[cell], REG)[1].circuit().ports
    ok = lvs.signoff(gds, cdl, top, ports, tmp_path / "lvs_ok")
    x, spans = 0.0, []
    for e in context.context_row(REG[cell], REG)[0]:
        s = e[0] if isinstance(e, tuple) else e
        if s.name == cell:
            spans.append(f"{x:g}:{x + s.width:g}")
        x += s.width
    r = lvs_case.run(fault_id, ok, gds, cdl, top, ports, tmp_path, top, f"{T.height:g}", *spans)
    assert lvs_case.original_matches(ok), ok["problems"]
    assert not r["lvsdb_match"] and not r["log_says_pass"], r


def test_dc_test_catches_missing_output_fingers(tmp_path):
    """Remove one output finger from the extracted netlist: the mirror check must fail."""
    from psg.cells import bias_mirror
    top, gds, _ = _context(tmp_path)
    res = pex.run(gds, top, tmp_path / "pex")
    corners = build.corners()
    p = bias_mirror.params()
    ok = bias_mirror.dc_test(p, res["netlist"], res["subckt"], corners["tt"], "tt", tmp_path / "sim_ok")
    assert ok["pass"], ok
    bad = faults.apply("mirror_out_finger_removed", Path(res["netlist"]), tmp_path / "damaged.spice")
    assert sum(ln.startswith("* deliberately removed: X") for ln in bad.read_text().splitlines()) == 1
    r = bias_mirror.dc_test(p, bad, res["subckt"], corners["tt"], "tt", tmp_path / "sim_bad")
    faults.record("mirror_out_finger_removed", ok["pass"], not r["pass"] and r["max_error"] > 0.15,
                  f"max error {r['max_error']:.2f} (limit 0.15)")
    assert not r["pass"] and r["max_error"] > 0.15, r
