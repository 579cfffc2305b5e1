"""Project QA decks (qa/bias_track.lydrc, qa/pair_symmetry.lydrc; issue 4): every slice passes,
and each damaged copy fails with the check that names its damage. Each case is one klayout batch
run (~2 s); run with -n 2 to halve the wall time."""
import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from psg import layout, paths, tech
from psg.cells import bias_mirror, registry
from psg.draw import box, mos, mos_width, new_layout, snap, upper_y, via1
from psg.netlist import Mos
from psg.template import load as load_template
from psg.verify import qa

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import sym_pair_cell  # noqa: E402

REG = registry(demo=True)   # the library and the demonstration slices (psg_fs_latch_r)
T = load_template()


def _gds(s, out: Path, damage=None) -> Path:
    """Draw slice S to OUT/<name>.gds; DAMAGE(cell) edits the drawn cell before writing."""
    ly = new_layout()
    cell = layout.slice_cell(ly, s, T)
    if damage:
        damage(cell)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{s.name}.gds"
    ly.write(str(path))
    return path


def _run(deck, s, tmp_path, damage=None, spec=None, pairs=None):
    gds = _gds(s, tmp_path, damage)
    return qa.run(deck, gds, s.name, spec or qa.spec_for(s, T, pairs), tmp_path / deck)


def _checks(r) -> set[str]:
    return {v["check"] for v in r["violations"]}


def _li(cell, name):
    return cell.layout().layer(*tech.layer(name))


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


# ---- bias track: damaged copies of the mirror ----------------------------------------------------

def _mirror_geom():
    p = bias_mirror.params()
    x0 = snap(p["margin"])
    w_out = mos_width(p["nf_out"], p["l"])
    vx = snap(x0 + max(mos_width(p["nf_ref"], p["l"]), w_out) + p["gap"] / 2)
    ly = db.Layout()
    g = mos(ly.create_cell("probe"), "nmos", x0, T.nmos_y0, p["wf"], p["l"], p["nf_out"]).gate_bar_y
    return {"x0": x0, "w_out": w_out, "vx": vx, "gy": snap(sum(g) / 2), "by": T.bias_track_y("VBN")}


def _stub_to_vss(cell):
    """A Metal2 stub down from the track's Via2 with a Via1 onto the VSS rail."""
    g = _mirror_geom()
    box(cell, "Metal2", g["vx"] - 0.1, 0, g["vx"] + 0.1, g["by"])
    via1(cell, g["vx"], 0)


def _m1_short_to_vss(cell):
    """Metal1 from the lower gate bar down to the VSS rail, away from the track itself:
    no bias-track shape touches a rail shape, only connectivity sees it."""
    g = _mirror_geom()
    box(cell, "Metal1", g["vx"] - 0.1, 0, g["vx"] + 0.1, g["gy"])


def _move_track(dy):
    def f(cell):
        n = 0
        for sh in cell.shapes(_li(cell, "Metal3")).each():
            if sh.is_box() and sh.box.left == 0:
                n += 1
        assert n == 1
        for name in ("Metal3", "Metal3.pin", "Metal3.text"):
            for sh in list(cell.shapes(_li(cell, name)).each()):
                if sh.is_text() or (sh.is_box() and sh.box.left == 0):
                    sh.transform(db.Trans(0, round(dy / cell.layout().dbu)))
    return f


def _shorten_track(cell):
    """The track stops 0.3 µm short of the left edge (drawing and pin)."""
    for name in ("Metal3", "Metal3.pin"):
        for sh in list(cell.shapes(_li(cell, name)).each()):
            if sh.is_box() and sh.box.left == 0:
                b = sh.box
                sh.box = db.Box(300, b.bottom, b.right, b.top)


def _widen_track(cell):
    """The track 0.05 µm wider on top: still covers the template box, so only the full-width band
    check (exact y extent) sees it."""
    for sh in list(cell.shapes(_li(cell, "Metal3")).each()):
        if sh.is_box() and sh.box.left == 0:
            b = sh.box
            sh.box = db.Box(b.left, b.bottom, b.right, b.top + 50)


def _cut_out_gates(cell):
    """A slit through the upper (OUT) gate bar between its last gate and the riser: OUT's fingers
    no longer reach the track; LVS would see it, here the gate count must."""
    g = _mirror_geom()
    x = g["x0"] + g["w_out"] + 0.05
    y = upper_y(T, g["gy"])
    m1 = db.Region(cell.begin_shapes_rec(_li(cell, "Metal1")))
    slit = db.Region(db.DBox(x, y - 0.3, x + 0.03, y + 0.3).to_itype(cell.layout().dbu))
    cut = m1 - slit                      # evaluated before the shapes it reads are cleared
    cut.flatten()
    polys = list(cut.each())
    cell.shapes(_li(cell, "Metal1")).clear()
    for poly in polys:
        cell.shapes(_li(cell, "Metal1")).insert(poly)


# A track moved off its template y also misses both edges at that y; moved a whole pitch, its
# label moves with it and the net found from the label no longer reaches the riser (gates 0).
@pytest.mark.parametrize("damage,expect,says", [
    (_stub_to_vss, {"rails"}, "connected to the VSS rail at y=0"),
    (_m1_short_to_vss, {"rails"}, "connected to the VSS rail at y=0"),
    (_move_track(0.48), {"placement", "edges", "gates"}, "no Metal3 at the track position"),
    (_move_track(-0.02), {"placement", "edges"}, "full-width Metal3 spans y=0.81..1.07, template says 0.83..1.09"),
    (_shorten_track, {"edges", "placement"}, "does not reach the cell edge x=0"),
    (_widen_track, {"placement"}, "full-width Metal3 spans y=0.83..1.14, template says 0.83..1.09"),
    (_cut_out_gates, {"gates"}, f"{bias_mirror.params()['nf_ref']} gate finger(s) reach the track"),
], ids=["m2_via_stub_to_vss", "m1_short_to_vss_in_device_area", "track_up_0.48", "track_down_0.02",
        "track_short_of_left_edge",
        "track_wider", "out_gate_bar_cut"])
def test_bias_track_damaged_mirror_fails(damage, expect, says, tmp_path):
    r = _run("bias_track", REG["psg_bias_mirror"], tmp_path, damage)
    assert not r["pass"] and r["exit"] == 1
    assert _checks(r) == expect, r["violations"]
    assert any(says in v["message"] for v in r["violations"]), r["violations"]
    assert Path(r["report"]).read_text().count("<item>") == len(r["violations"])


def test_bias_track_gate_count_names_the_numbers(tmp_path):
    p = bias_mirror.params()
    r = _run("bias_track", REG["psg_bias_mirror"], tmp_path, _cut_out_gates)
    msg = [v["message"] for v in r["violations"] if v["check"] == "gates"]
    assert msg and f"{p['nf_ref']} gate finger(s)" in msg[0] and f"has {p['nf_ref'] + p['nf_out']}" in msg[0]


def test_bias_track_shortened_fill_fails(tmp_path):
    r = _run("bias_track", REG["psg_fill_4"], tmp_path, _shorten_track)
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
    for tag, damage, rc in (("clean", None, 0), ("bad", _stub_to_vss, 1)):
        gds = _gds(s, tmp_path / tag, damage)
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


def _move_one_contact(cell):
    """The right-most contact of the lower row (DB half's outer source) 0.02 µm up."""
    li = _li(cell, "Cont")
    low = [sh for sh in cell.shapes(li).each() if sh.box.top < T.row_h * 1000]
    sh = max(low, key=lambda s: (s.box.right, s.box.bottom))
    sh.transform(db.Trans(0, 20))


def test_pair_moved_contact_fails(tmp_path):
    r = _run("pair_symmetry", sym_pair_cell.make(), tmp_path, _move_one_contact, pairs=PAIRS)
    assert any("Cont" in m for m in _msgs(r, "symmetry", "in")), r["violations"]
    assert _checks(r) == {"symmetry"}, r["violations"]


def _qb_metal2_jog(cell):
    """A Metal2 stub on QB's drain riser, mid-height: outside every device window."""
    s = sym_pair_cell.make()
    ly = db.Layout()
    probe = ly.create_cell("p")
    p = sym_pair_cell.HALF
    xm = mos(probe, "nmos", sym_pair_cell.X0, T.nmos_y0, p["wf"], p["l"], p["nf"]).drains()[0]
    xb = s.width - xm
    box(cell, "Metal2", xb + 0.1, T.row_h + 0.3, xb + 0.5, T.row_h + 0.5)


def test_pair_drain_routing_changed_fails(tmp_path):
    r = _run("pair_symmetry", sym_pair_cell.make(), tmp_path, _qb_metal2_jog, pairs=PAIRS)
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
