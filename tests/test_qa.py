"""Project QA decks (qa/bias_track.lydrc, qa/pair_symmetry.lydrc; issue 4): every slice passes,
and each damaged copy fails with the check that names its damage. Each case is one klayout batch
run (~2 s); run with -n 2 to halve the wall time."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

from psg import layout, paths, tech
from psg.cells import bias_mirror, registry
from psg.draw import new_layout
from psg.netlist import Mos
from psg.template import load as load_template
from psg.verify import qa

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import faults  # noqa: E402
import sym_pair_cell  # noqa: E402

REG = registry(demo=True)   # the library and the demonstration slices (psg_fs_latch_r)
T = load_template()


def _gds(s, out: Path) -> Path:
    """Draw slice S to OUT/<name>.gds."""
    ly = new_layout()
    layout.slice_cell(ly, s, T)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{s.name}.gds"
    ly.write(str(path))
    return path


def _run(deck, s, tmp_path, spec=None, pairs=None):
    gds = _gds(s, tmp_path)
    return qa.run(deck, gds, s.name, spec or qa.spec_for(s, T, pairs), tmp_path / deck)


def _checks(r) -> set[str]:
    return {v["check"] for v in r["violations"]}


# ---- bias track: clean slices ------------------------------------------------------------------

@pytest.mark.parametrize("name", list(REG))
def test_bias_track_clean_slices(name, tmp_path):
    r = _run("bias_track", REG[name], tmp_path)
    assert r["pass"] and r["exit"] == 0, r["violations"]
    from psg.slicegen import flat_circuit
    want = qa.bias_expectations(flat_circuit(REG[name]), T.bias_nets)[0]["VBN"]
    assert any(f"{want} gate finger(s) on the net" in n for n in r["notes"]), r["notes"]


def test_bias_track_spec_from_schematic():
    """The gate count is the schematic's: nf_ref + nf_out for the mirror, 0 for tap and fill."""
    p = bias_mirror.params()
    spec = qa.spec_for(REG["psg_bias_mirror"], T)
    assert spec["bias"]["gate_fingers"] == {"VBN": p["nf_ref"] + p["nf_out"]}
    assert spec["bias"]["sd_allowed"] == {"VBN": True}          # the diode drain
    assert qa.spec_for(REG["psg_tap"], T)["bias"] == dict(spec["bias"], gate_fingers={"VBN": 0},
                                                         sd_allowed={"VBN": False})
    assert spec["layers"]["Metal3"] == list(tech.layer("Metal3"))
    assert spec["bias"]["tracks"] == [{"net": "VBN", "y": T.bias_y}]


def test_bias_track_sym_cell_clean(tmp_path):
    """Non-diode gates on the track (the test pair's loads): 4 fingers, no source/drain."""
    r = _run("bias_track", sym_pair_cell.make(), tmp_path)
    assert r["pass"], r["violations"]


# ---- bias track: damaged copies of the mirror (fault scripts in tests/cases/faults/psg_bias_mirror/) ---------

def _fault_run(deck, s, tmp_path, fault_id, says, pairs=None):
    """QA DECK on slice S as drawn and on a copy damaged by FAULT_ID; the original must pass. Records both
    verdicts (tests/faults.py): caught when the copy fails with a message containing SAYS."""
    spec = qa.spec_for(s, T, pairs)
    gds = _gds(s, tmp_path / "original")
    orig = qa.run(deck, gds, s.name, spec, tmp_path / "original" / deck)
    bad_gds = faults.apply(fault_id, gds, tmp_path / "damaged" / gds.name, s.name)
    bad = qa.run(deck, bad_gds, s.name, spec, tmp_path / "damaged" / deck)
    hit = [v["message"] for v in bad["violations"] if says in v["message"]]
    faults.record(fault_id, orig["pass"], not bad["pass"] and bool(hit),
                  "; ".join(hit[:1] or [v["message"] for v in bad["violations"]][:1]) or "clean")
    assert orig["pass"] and orig["exit"] == 0, orig["violations"]
    return bad


# A track moved off its template y also misses both edges at that y; moved a whole pitch, its
# label moves with it and the net found from the label no longer reaches the riser (gates 0).
MIRROR_FAULTS = [
    ("mirror_m2_via_stub_to_vss", {"rails"}, "connected to the VSS rail at y=0"),
    ("mirror_m1_short_to_vss", {"rails"}, "connected to the VSS rail at y=0"),
    ("mirror_track_up_0_48", {"placement", "edges", "gates"}, "no Metal3 at the track position"),
    ("mirror_track_down_0_02", {"placement", "edges"}, "full-width Metal3 spans y=0.81..1.07, template says 0.83..1.09"),
    ("mirror_track_short_of_left_edge", {"edges", "placement"}, "does not reach the cell edge x=0"),
    ("mirror_track_wider", {"placement"}, "full-width Metal3 spans y=0.83..1.14, template says 0.83..1.09"),
    ("mirror_out_gate_bar_cut", {"gates"}, f"{bias_mirror.params()['nf_ref']} gate finger(s) reach the track"),
]


@pytest.mark.parametrize("fault,expect,says", MIRROR_FAULTS, ids=[f[0] for f in MIRROR_FAULTS])   # the fault headers' ids
def test_bias_track_damaged_mirror_fails(fault, expect, says, tmp_path):
    r = _fault_run("bias_track", REG["psg_bias_mirror"], tmp_path, fault, says)
    assert not r["pass"] and r["exit"] == 1
    assert _checks(r) == expect, r["violations"]
    assert any(says in v["message"] for v in r["violations"]), r["violations"]
    assert Path(r["report"]).read_text().count("<item>") == len(r["violations"])


def test_bias_track_gate_count_names_the_numbers(tmp_path):
    p = bias_mirror.params()
    s = REG["psg_bias_mirror"]
    gds = faults.apply("mirror_out_gate_bar_cut", _gds(s, tmp_path / "original"), tmp_path / "bad.gds", s.name)
    r = qa.run("bias_track", gds, s.name, qa.spec_for(s, T), tmp_path / "bias_track")
    msg = [v["message"] for v in r["violations"] if v["check"] == "gates"]
    assert msg and f"{p['nf_ref']} gate finger(s)" in msg[0] and f"has {p['nf_ref'] + p['nf_out']}" in msg[0]


def test_bias_track_shortened_fill_fails(tmp_path):
    r = _fault_run("bias_track", REG["psg_fill_4"], tmp_path, "fill4_track_short_of_left_edge", "x=0")
    assert not r["pass"] and "edges" in _checks(r), r["violations"]
    assert any("x=0" in v["message"] for v in r["violations"] if v["check"] == "edges")


def test_bias_track_sd_not_in_schematic_fails(tmp_path):
    """Same mirror layout, schematic where REF is no diode (drain on IOUT): the track now reaches a
    source/drain the schematic does not have."""
    s = REG["psg_bias_mirror"]
    c = s.circuit()
    c.devices = [Mos(d.name, d.kind, "IOUT" if d.name == "REF" else d.d, d.g, d.s, d.b, d.w, d.l, d.ng)
                 for d in c.devices]
    r = _run("bias_track", s, tmp_path, spec=qa.spec_for(s, T, circuit=c))
    assert not r["pass"] and _checks(r) == {"sd"}, r["violations"]


def test_bias_track_exit_status_in_batch(tmp_path):
    """klayout -b really exits 1 on a violation and 0 when clean (not only the report says so)."""
    s = REG["psg_bias_mirror"]
    for tag, rc in (("clean", 0), ("bad", 1)):
        gds = _gds(s, tmp_path / tag)
        if tag == "bad":
            gds = faults.apply("mirror_m2_via_stub_to_vss", gds, tmp_path / tag / "bad.gds", s.name)
        spec = tmp_path / tag / "spec.json"
        spec.write_text(json.dumps(qa.spec_for(s, T)))
        p = subprocess.run(["klayout", "-b", "-r", str(paths.QA / "bias_track.lydrc"), "-rd", f"gds={gds}",
                            "-rd", f"top={s.name}", "-rd", f"spec={spec}", "-rd", f"report={tmp_path / tag}/r.lyrdb",
                            "-rd", f"text={tmp_path / tag}/r.txt"], capture_output=True, text=True, timeout=120)
        assert p.returncode == rc, (tag, p.stdout, p.stderr)
        assert ("RESULT\tPASS" in (tmp_path / tag / "r.txt").read_text()) == (rc == 0)


# ---- pair symmetry -----------------------------------------------------------------------------

PAIRS = sym_pair_cell.PAIRS


def test_pair_symmetry_clean(tmp_path):
    r = _run("pair_symmetry", sym_pair_cell.make(), tmp_path, pairs=PAIRS)
    assert r["pass"] and r["exit"] == 0, r["violations"]
    assert any("pair in: D has 1 device island(s), 2 gate region(s)" in n for n in r["notes"]), r["notes"]
    assert any("pair load: Q has 2 device island(s)" in n for n in r["notes"]), r["notes"]


def _msgs(r, check, pair):
    return [v["message"] for v in r["violations"] if v["check"] == check and f"pair {pair}:" in v["message"]]


def test_pair_one_finger_fewer_same_w_fails(tmp_path):
    """DB: one 1.0 µm finger instead of two 0.5 µm fingers; total W equal (the schematic says so)."""
    s = sym_pair_cell.make({"nf": 1, "wf": 1.0})
    c = s.circuit()
    assert [d.w for d in c.devices if d.name in ("MA", "MB")] == [1.0, 1.0]
    r = _run("pair_symmetry", s, tmp_path, pairs=PAIRS)
    assert not r["pass"] and r["exit"] == 1
    assert any("GatPoly" in m for m in _msgs(r, "symmetry", "in")), r["violations"]


def test_pair_other_finger_width_fails(tmp_path):
    r = _run("pair_symmetry", sym_pair_cell.make({"wf": 0.6}), tmp_path, pairs=PAIRS)
    assert any("Activ" in m for m in _msgs(r, "symmetry", "in")), r["violations"]


def test_pair_other_load_width_fails(tmp_path):
    """The load half (found by drain Q/QB) with wider fingers: the input pair window is clean."""
    r = _run("pair_symmetry", sym_pair_cell.make({"load_wf": 0.6}), tmp_path, pairs=PAIRS)
    assert any("Activ" in m for m in _msgs(r, "symmetry", "load")), r["violations"]
    assert not _msgs(r, "symmetry", "in"), r["violations"]


def test_pair_moved_contact_fails(tmp_path):
    r = _fault_run("pair_symmetry", sym_pair_cell.make(), tmp_path, "sympair_contact_moved", "Cont", pairs=PAIRS)
    assert any("Cont" in m for m in _msgs(r, "symmetry", "in")), r["violations"]
    assert _checks(r) == {"symmetry"}, r["violations"]


def test_pair_drain_routing_changed_fails(tmp_path):
    r = _fault_run("pair_symmetry", sym_pair_cell.make(), tmp_path, "sympair_qb_metal2_jog", "Metal2", pairs=PAIRS)
    assert _checks(r) == {"routing"}, r["violations"]
    assert any("Metal2" in m for m in _msgs(r, "routing", "load")), r["violations"]
    assert any("Metal2" in m for m in _msgs(r, "routing", "in")), r["violations"]   # Q is the pair's drain


def test_pair_missing_label_fails(tmp_path):
    """A pair net without a label is a violation, never a silent pass."""
    s = sym_pair_cell.make()
    spec = qa.spec_for(s, T, PAIRS)
    spec["pairs"][0]["nets"] = ["D", "DX"]
    r = _run("pair_symmetry", s, tmp_path, spec=spec)
    assert _checks(r) == {"labels"}, r["violations"]


def test_pair_wrong_axis_fails(tmp_path):
    """The same symmetric cell compared about a line one site off the centre."""
    s = sym_pair_cell.make()
    spec = qa.spec_for(s, T, PAIRS)
    spec["axis_x"] += T.pitch
    r = _run("pair_symmetry", s, tmp_path, spec=spec)
    assert not r["pass"] and "symmetry" in _checks(r)


def test_pairs_checked_against_schematic():
    s = sym_pair_cell.make()
    with pytest.raises(ValueError, match="not in schematic"):
        qa.spec_for(s, T, [{"name": "in", "nets": ["D", "DX"], "by": "gate"}])
    with pytest.raises(ValueError, match="has its drain"):
        qa.spec_for(s, T, [{"name": "in", "nets": ["D", "DB"], "by": "drain"}])
    with pytest.raises(ValueError, match="'by'"):
        qa.spec_for(s, T, [{"name": "in", "nets": ["D", "DB"], "by": "source"}])
