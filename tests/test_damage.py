"""The damage suite (issue 7, issue 29): each planted fault of a leaf or of the 8/9 block is one file in
tests/cases/faults/ (tests/faults.py), applied to a copy of a freshly generated file; the project's real check
runs on the undamaged original and on the damaged copy, and the fault counts as caught when the original passes
and the copy fails. The table of the run: build/measured/damage.md (tests/conftest.py); reports/damage.md:
`make damage`. The faults of the tracking block, the ORFS block and the package are applied by their own tests
(tests/test_tracking.py, tests/test_block.py, tests/test_package.py)."""
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

import copies
import faults
from conftest import require_tools

# each leaf fault: its cell, what the patch is applied to, the checks that must fail on the damaged copy, the
# checks that are run and reported but not required. slice: a KLayout script on the slice's own GDS (the
# context row is made from the damaged slice); row: a script on the flat context row; cdl: a patch on the
# slice's schematic, which the generator then draws
LEAF = {
    "1_c_cb_swapped": ("psg_sel_latch", "slice", ("kit LVS", "extracted simulation"), ()),
    "2_hold_feedback_cut": ("psg_sel_latch", "cdl", ("kit LVS", "extracted simulation"), ()),
    "3_bias_on_vss": ("psg_bdiv2_d2", "slice", ("QA bias track", "kit LVS"), ()),
    "4a_tail_half_width": ("psg_sel_latch", "cdl", ("QA pair symmetry", "kit LVS"), ()),
    "4b_tail_half_finger": ("psg_sel_latch", "cdl", ("QA pair symmetry",), ("kit LVS",)),
    "5_metal1_spacing": ("psg_bias_mirror", "row", ("kit DRC",), ()),
    "6_contact_removed": ("psg_ctrl_gate", "slice", ("kit LVS", "extracted simulation"), ()),
    "7_ctrl_inputs_swapped": ("psg_ctrl_gate", "slice", ("kit LVS",), ()),
}
BLOCK = ("1_c_cb_swapped_block", "2_hold_feedback_cut_block")
OWN = ("8_lef_pin_moved", "9_liberty_delay_halved")
MINE = "tests/test_damage.py::test_damage_is_caught["
IDS = [f.id for f in faults.all_faults() if f.test.startswith(MINE)]


@pytest.fixture(autouse=True)
def _magic_ngspice():
    require_tools("magic", "ngspice")


def _slug(s: str) -> str:
    return "".join(c if c.isalnum() else "_" for c in s.lower()).strip("_")


def _leaf(fault_id: str, out: Path) -> tuple[bool, bool, str]:
    cell, on, required, also = LEAF[fault_id]
    orig = copies.leaf_copy(cell, out / "original")
    if on == "slice":
        bad_slice = faults.apply(fault_id, orig.slice_gds, out / "patched" / orig.slice_gds.name, cell)
        bad = copies.leaf_copy(cell, out / "damaged", slice_gds=bad_slice)
    elif on == "row":
        bad = replace(orig, gds=faults.apply(fault_id, orig.gds, out / "damaged" / orig.gds.name, orig.top))
    else:
        cdl = out / "original" / f"{cell}.cdl"
        cdl.write_text(copies.leaf_cdl(cell))
        bad_cdl = faults.apply(fault_id, cdl, out / "patched" / cdl.name)
        bad = copies.leaf_copy(cell, out / "damaged", drawn=copies.drawn_from_cdl(bad_cdl.read_text(), cell))
    orig_ok, caught, said = True, True, []
    for name in required + also:
        ok, _ = copies.CHECKS[name](orig, out / f"{_slug(name)}_original")
        bad_ok, det = copies.CHECKS[name](bad, out / f"{_slug(name)}_damaged")
        if fault_id == "5_metal1_spacing":          # this fault is M1.b's: another rule alone does not count
            bad_ok = bad_ok or "M1.b" not in det
        orig_ok &= ok
        if name in required:
            caught &= not bad_ok
        said.append(f"{name}: {det}" + ("" if name in required else " (reported, not required)"))
    return orig_ok, caught, "; ".join(said)


def _block(fault_id: str, out: Path) -> tuple[bool, bool, str]:
    """The fault in the 8/9 block: the block schematic patched, the block assembled from it; the block's kit LVS
    against the original schematic and the 8/9 count on its Magic RC extraction, beside the undamaged block of
    this worker (prescaler.shared_build, which make test's block tests read too)."""
    from psg import prescaler
    from psg.verify import lvs, pex
    rep = prescaler.shared_build(copies.shared_dir())
    name = rep["block"]
    cdl = copies.shared_dir() / name / f"{name}.cdl"
    bad_cdl = faults.apply(fault_id, cdl, out / "patched" / cdl.name)
    gds, top = copies.block_from_cdl(bad_cdl.read_text(), out / "damaged")
    p, d, _ = prescaler.load()

    def said(c: dict) -> str:
        return f"mode low {sorted(set(c['counts_mode_low']))}, mode high {sorted(set(c['counts_mode_high']))}" + \
            (f", L held (min |L-LB| {min(c['hold_min_diff_v']):.2f} V)" if c["holds"] else
             f", L NOT held (min |L-LB| {min(c['hold_min_diff_v'], default=0):.2f} V)")

    def damaged():
        r = lvs.run(gds, cdl, top, out / "lvs_damaged")
        x = pex.run(gds, top, out / "pex_damaged", mode="rc")
        c = prescaler.count_run(p, d, Path(x["netlist"]), x["subckt"], *copies.BLOCK_COUNT, out / "count_damaged")
        return bool(r["match"]) and r["log_says_pass"], c["pass"], said(c)
    with ThreadPoolExecutor(2) as ex:
        o = ex.submit(prescaler.shared_count, rep, *copies.BLOCK_COUNT)
        b = ex.submit(damaged)
        c_orig, (lvs_bad, count_bad, counts) = o.result(), b.result()
    lvs_orig = bool(rep["lvs"]["match"]) and rep["lvs"]["log_says_pass"]
    corner, f = copies.BLOCK_COUNT
    return (lvs_orig and c_orig["pass"], not lvs_bad and not count_bad,
            f"kit LVS (8/9 block): {'match' if lvs_bad else 'mismatch'}; extracted 8/9 count ({corner} {f:g} GHz): "
            f"{counts}")


def _lef(fault_id: str, out: Path) -> tuple[bool, bool, str]:
    from psg import paths
    from psg.views import lefcheck
    cell = "psg_sel_latch"
    lef = paths.ROOT / "lib" / "lef" / f"{cell}.lef"
    c = copies.leaf_copy(cell, out / "original")
    orig = lefcheck.check(lef, c.slice_gds, cell)
    probs = lefcheck.check(faults.apply(fault_id, lef, out / "patched" / lef.name), c.slice_gds, cell)
    return not orig, bool(probs), "; ".join(probs[:2]) or "no problem found"


def _liberty(fault_id: str, out: Path) -> tuple[bool, bool, str]:
    from psg.views import libcheck
    from psg.views import liberty as L
    corner, cell = "tt", "psg_c2c_diff"
    # the patch halves the entry at check_point [1, 1]: the one the re-simulation compares
    assert L.config()["check_point"] == [1, 1], "9_liberty_delay_halved.awk's SI, LI no longer name the check point"
    lib = L.lib_path(corner)
    orig = libcheck.resim_check(corner, lib, cells=[cell], jobs=1, work=out / "resim_original")
    bad = faults.apply(fault_id, lib, out / "patched" / lib.name)
    r = libcheck.resim_check(corner, bad, cells=[cell], jobs=1, work=out / "resim_damaged")
    return orig["ok"], not r["ok"], "; ".join(r["problems"][:1]) or "within tolerance"


# the faults in the 8/9 block read the undamaged block of their worker (prescaler.shared_build), as the block
# tests of tests/test_prescaler.py do: one xdist group keeps them on one worker
@pytest.mark.parametrize("fault_id", [pytest.param(i, marks=pytest.mark.xdist_group("block_8_9")) if i in BLOCK
                                      else i for i in IDS])
def test_damage_is_caught(fault_id, tmp_path):
    run = {**{i: _leaf for i in LEAF}, **{i: _block for i in BLOCK}, OWN[0]: _lef, OWN[1]: _liberty}
    assert fault_id in run, f"{fault_id}: its file names this test, the test has no way to apply it"
    original_passes, damaged_fails, detail = run[fault_id](fault_id, tmp_path)
    faults.record(fault_id, original_passes, damaged_fails, detail)
    assert original_passes, f"{fault_id}: the undamaged original fails its check: {detail}"
    assert damaged_fails, f"{fault_id}: the check does not see it: {detail}"


# no product module can plant a fault, and every fault file names its test: tests/test_faults.py


def test_every_fault_of_this_suite_has_a_file():
    assert set(IDS) == set(LEAF) | set(BLOCK) | set(OWN), set(IDS) ^ (set(LEAF) | set(BLOCK) | set(OWN))


def test_the_block_from_its_own_schematic_is_the_block():
    """block_from_cdl on the unpatched schematic places every slice of the row as make prescaler does, with the
    same nets: the faults in the block differ from the original by their patch alone."""
    from psg import netlist, prescaler
    p, d, lay = prescaler.load()
    circs = prescaler.block_schematic(p, d)
    parsed = copies.parse_cdl(netlist.render(circs, "cdl"))
    a = prescaler.placements(circs[-1], {c.name: c for c in circs}, lay["row"], lay["src"])
    b = prescaler.placements(parsed[-1], {c.name: c for c in parsed}, lay["row"], lay["src"])
    assert [(x.inst, x.slice.name, x.nets) for x in a] == [(x.inst, x.slice.name, x.nets) for x in b]


def test_a_patch_that_changes_nothing_is_an_error(tmp_path):
    """A fault whose pattern is not in the generated file must not pass for one."""
    f = tmp_path / "other.cdl"
    f.write_text(".SUBCKT other A B\n.ENDS other\n")
    with pytest.raises(faults.FaultError, match="changed nothing"):
        faults.apply("2_hold_feedback_cut", f, tmp_path / "copy.cdl")
