"""The project's QA decks at their limit and one grid step past (qa/pair_symmetry.lydrc, qa/bias_track.lydrc).

Neither deck has a tolerance: the pair deck XORs each half's layers against the other half mirrored about the
cell's centre line (inside the devices' window, and over the halves' own nets), so its limit is an exact mirror;
the bias deck wants the full-width part of the track to be exactly the template's box (psg/template: y, width).
So the case at the limit is the exact layout (and, for the pair deck, both halves changed alike: still a
mirror), and the case one least step past is one half (or one edge of the track) moved by the kit's grid,
0.005 µm. Every damaged copy is a planted fault of tests/cases/faults/limits_qa/ applied to a copy of the slice's
GDS (tests/faults.py), the edits are tests/cases/limits_qa/qa_edits.py.

Pair cases run on the CML window latch (psg_cml_dlatch): four pairs (loads LN/LP by resistor, TP/TN, HP/HN,
CK/CKB by gate), one of them damaged at a time, so each case is also the single-item case: the deck must name
that pair alone. A wider and a narrower half are the two orders of the window's extent (the greater of the two
halves' boxes must set it). The deck's one length, the window's margin around a pair's devices (the spec's
margin, psg/verify/qa.py), gets its own cases: an unmatched shape exactly that far from the devices on each side
passes, one grid step closer fails. Bias cases run on the bias mirror (psg_bias_mirror), whose template has one
bias track. Each case records whether it was caught (build/measured/limits_qa_<fault>.json, psg.targets.record)."""
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

from psg import layout, targets
from psg.build import qa_spec
from psg.cells import registry
from psg.draw import new_layout
from psg.template import load as load_template
from psg.verify import qa

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "limits_qa"))
import faults  # noqa: E402
import qa_edits  # noqa: E402

REG = registry(cml=True)
DLATCH = REG["psg_cml_dlatch"]
MIRROR = REG["psg_bias_mirror"]
T = load_template()
STEP = qa_edits.GRID


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """(gds, spec, verdict of DECK on the unmodified layout) per slice: drawn and checked once for the module."""
    cache = {}

    def get(s, deck):
        if (s.name, deck) not in cache:
            out = tmp_path_factory.mktemp(s.name)
            t = s.template or T
            spec, _ = qa_spec(s, t)
            ly = new_layout()
            layout.slice_cell(ly, s, t)
            gds = out / f"{s.name}.gds"
            ly.write(str(gds))
            cache[(s.name, deck)] = (gds, spec, qa.run(deck, gds, s.name, spec, out / deck))
        return cache[(s.name, deck)]
    return get


def _pairs_named(r) -> set[str]:
    return {m.group(1) for v in r["violations"] if (m := re.match(r"pair (.+?): ", v["message"]))}


def _record(fault: str, caught: bool, **what) -> None:
    """build/measured/limits_qa_<fault>.json: {"caught": ...} (no targets row marked met reads it today)."""
    assert targets.record(f"limits_qa_{fault}", {"caught": bool(caught), **what}) == []


# ---- pair symmetry: at the limit (an exact mirror) --------------------------------------------------------------

def test_pair_at_limit_exact_mirror_passes(drawn):
    """The unmodified latch: every pair an exact mirror, every pair found and compared."""
    _, spec, r = drawn(DLATCH, "pair_symmetry")
    assert r["pass"] and r["exit"] == 0, r["violations"]
    assert [p["name"] for p in spec["pairs"]] == ["LN/LP", "TP/TN", "HP/HN", "CK/CKB"]
    for p in spec["pairs"]:
        for net in p["nets"]:
            assert any(n.startswith(f"pair {p['name']}: {net} has 1 device island(s)") for n in r["notes"]), r["notes"]


# both halves changed by the same grid step, mirror-wise: the halves still mirror each other exactly
BOTH_HALVES = {
    "width": lambda c: (qa_edits.activ_top(c, "D", STEP), qa_edits.activ_top(c, "DB", STEP)),
    "contact": lambda c: (qa_edits.move_contact(c, "D", -STEP, STEP), qa_edits.move_contact(c, "DB", STEP, STEP)),
    "resistor": lambda c: (qa_edits.res_far_end(c, "QB", STEP), qa_edits.res_far_end(c, "Q", STEP)),
}


@pytest.mark.parametrize("term", list(BOTH_HALVES))
def test_pair_both_halves_one_step_passes(term, drawn, tmp_path):
    """TP and TN both one grid step wider; both middle contacts moved one step out and up; both load resistors
    one step longer: a change, but still an exact mirror, so at the deck's limit: it passes."""
    gds, spec, _ = drawn(DLATCH, "pair_symmetry")
    ly = db.Layout()
    ly.read(str(gds))
    BOTH_HALVES[term](ly.cell(DLATCH.name))
    before = db.Layout()
    before.read(str(gds))
    assert not db.LayoutDiff().compare(before, ly, db.LayoutDiff.Silent), "the edit changed nothing"
    copy = tmp_path / gds.name
    ly.write(str(copy))
    r = qa.run("pair_symmetry", copy, DLATCH.name, spec, tmp_path / "pair_symmetry")
    assert r["pass"] and r["exit"] == 0, r["violations"]


# ---- pair symmetry: one half one grid step off, the other pairs exact --------------------------------------------

# fault id, the damaged pair, the check and the layer that must name it (symmetry: inside the pair's window;
# routing: over the halves' own nets)
PAIR_CASES = [
    ("dlatch_tn_wider_1step", "TP/TN", "symmetry", "Activ"),
    ("dlatch_tn_narrower_1step", "TP/TN", "symmetry", "Activ"),
    ("dlatch_hn_wider_1step", "HP/HN", "symmetry", "Activ"),
    ("dlatch_hn_narrower_1step", "HP/HN", "symmetry", "Activ"),
    ("dlatch_tn_cont_left_1step", "TP/TN", "symmetry", "Cont"),
    ("dlatch_tn_cont_right_1step", "TP/TN", "symmetry", "Cont"),
    ("dlatch_tn_cont_up_1step", "TP/TN", "symmetry", "Cont"),
    ("dlatch_tn_cont_down_1step", "TP/TN", "symmetry", "Cont"),
    ("dlatch_lp_longer_1step", "LN/LP", "symmetry", "PolyRes"),
    ("dlatch_lp_shorter_1step", "LN/LP", "symmetry", "PolyRes"),
    ("dlatch_db_m3_longer_1step", "TP/TN", "routing", "Metal3"),
    ("dlatch_db_m3_shorter_1step", "TP/TN", "routing", "Metal3"),
]


# Cases where the deck also names a pair that is exact (measured): the input pair's window (its Activ grown by the
# spec's margin) reaches the Q load resistor's head, body and implants, and the resistor pair's window reaches
# TN's Activ, so a step in either is charged to both pairs. The test records them as caught: false (for the
# targets table) and asserts everything else of them.
NAMES_ANOTHER_PAIR = {"dlatch_tn_wider_1step", "dlatch_tn_narrower_1step", "dlatch_lp_longer_1step",
                      "dlatch_lp_shorter_1step"}


@pytest.mark.parametrize("fault,pair,check,layer", PAIR_CASES, ids=[c[0] for c in PAIR_CASES])   # the fault headers' ids
def test_pair_one_step_fails(fault, pair, check, layer, drawn, tmp_path):
    """One half of one pair one grid step off (wider, narrower; a contact left, right, up, down; a load resistor
    longer, shorter; the input wire longer, shorter): the deck fails, with a CHECK violation on LAYER of that
    pair, and names no other pair (recorded as limits_qa_<fault>; asserted except for NAMES_ANOTHER_PAIR)."""
    gds, spec, orig = drawn(DLATCH, "pair_symmetry")
    bad_gds = faults.apply(fault, gds, tmp_path / gds.name, DLATCH.name)
    bad = qa.run("pair_symmetry", bad_gds, DLATCH.name, spec, tmp_path / "pair_symmetry")
    says = f"pair {pair}: {layer} of " if check == "symmetry" else f"pair {pair}: {layer} routing of "
    hit = [v["message"] for v in bad["violations"] if v["check"] == check and v["message"].startswith(says)]
    named = _pairs_named(bad)
    caught = not bad["pass"] and bool(hit)
    others = sorted(named - {pair})
    faults.record(fault, orig["pass"], caught,
                  "; ".join(hit[:1] or [v["message"] for v in bad["violations"]][:1] or ["clean"])
                  + (f"; also names {', '.join(others)}" if others else ""))
    _record(fault, caught and named == {pair}, pair=pair, named=sorted(named),
            violations=[v["message"] for v in bad["violations"]])
    assert orig["pass"] and orig["exit"] == 0, orig["violations"]
    assert not bad["pass"] and bad["exit"] == 1, bad["violations"]
    assert hit, bad["violations"]
    if fault not in NAMES_ANOTHER_PAIR:
        assert named == {pair}, bad["violations"]


# ---- pair symmetry: the window's reach (the spec's margin around the pair's devices) ---------------------------

SIDES = ("left", "right", "top", "bottom")


def _input_pair_spec(spec: dict) -> dict:
    """The latch's spec with the input pair TP/TN alone: only its window is looked at."""
    return dict(spec, pairs=[p for p in spec["pairs"] if p["name"] == "TP/TN"])


@pytest.fixture(scope="module")
def input_pair(drawn, tmp_path_factory):
    """(gds, the spec with TP/TN alone, the deck's verdict on the unmodified latch with it), run once."""
    gds, spec, _ = drawn(DLATCH, "pair_symmetry")
    one = _input_pair_spec(spec)
    return gds, one, qa.run("pair_symmetry", gds, DLATCH.name, one, tmp_path_factory.mktemp("input_pair") / "qa")


def test_pair_window_margin_at_limit_passes(input_pair, tmp_path):
    """A stray SalBlock square on the DB half only, exactly the spec's margin from TN's Activ on each side (four
    squares in one copy): outside the input pair's window, so not compared: the deck passes."""
    gds, spec, orig = input_pair
    assert orig["pass"] and orig["exit"] == 0, orig["violations"]
    ly = db.Layout()
    ly.read(str(gds))
    for side in SIDES:
        qa_edits.stray_box(ly.cell(DLATCH.name), "DB", side, spec["margin"])
    copy = tmp_path / gds.name
    ly.write(str(copy))
    r = qa.run("pair_symmetry", copy, DLATCH.name, spec, tmp_path / "pair_symmetry")
    assert r["pass"] and r["exit"] == 0, r["violations"]


MARGIN_CASES = [f"dlatch_tn_stray_{side}_in_window" for side in SIDES]


@pytest.mark.parametrize("fault", MARGIN_CASES)   # the fault headers' ids
def test_pair_window_margin_one_step_inside_fails(fault, input_pair, tmp_path):
    """The same square one grid step closer (margin less 0.005 µm), one side at a time: it overlaps the window by
    one step, and the deck names SalBlock of TP/TN."""
    gds, one, orig = input_pair
    bad_gds = faults.apply(fault, gds, tmp_path / gds.name, DLATCH.name, str(round(one["margin"] - STEP, 4)))
    bad = qa.run("pair_symmetry", bad_gds, DLATCH.name, one, tmp_path / "pair_symmetry")
    hit = [v["message"] for v in bad["violations"] if v["check"] == "symmetry"
           and v["message"].startswith("pair TP/TN: SalBlock of ")]
    caught = not bad["pass"] and bool(hit)
    faults.record(fault, orig["pass"], caught, "; ".join(hit[:1] or [v["message"] for v in bad["violations"]][:1]
                                                         or ["clean"]))
    _record(fault, caught, violations=[v["message"] for v in bad["violations"]])
    assert orig["pass"] and orig["exit"] == 0, orig["violations"]
    assert not bad["pass"] and bad["exit"] == 1, bad["violations"]
    assert hit and len(bad["violations"]) == 1, bad["violations"]


# ---- bias track --------------------------------------------------------------------------------------------------

def _band(lo: float, hi: float) -> str:
    """The deck's message on the full-width part of the track, for a band from LO to HI µm (4 decimals)."""
    y, w = T.bias_track_y("VBN"), T.bias_w
    return (f"full-width Metal3 spans y={round(lo, 4)}..{round(hi, 4)}, "
            f"template says {round(y - w / 2, 4)}..{round(y + w / 2, 4)}")


def test_bias_track_at_limit_passes(drawn):
    """The mirror as drawn: the track is exactly the template's box (its y and width), the limit of both sides."""
    _, spec, r = drawn(MIRROR, "bias_track")
    assert spec["bias"]["tracks"] == [{"net": "VBN", "y": T.bias_track_y("VBN")}]
    assert spec["bias"]["width"] == T.bias_w
    assert r["pass"] and r["exit"] == 0, r["violations"]


Y0 = round(T.bias_track_y("VBN") - T.bias_w / 2, 4)
Y1 = round(T.bias_track_y("VBN") + T.bias_w / 2, 4)
# fault id, the checks that fail, the band the deck must report (bottom, top). A widened track still covers the
# template box (placement by the band alone); a moved or narrowed one leaves a strip of it bare, also at the
# cell's edges. The two widened cases change the bottom and the top alone: the message must give each edge
# where it is, so it fails when the band's least and greatest y change places.
BIAS_CASES = [
    ("mirror_track_up_1step", {"placement", "edges"}, (Y0 + STEP, Y1 + STEP)),
    ("mirror_track_down_1step", {"placement", "edges"}, (Y0 - STEP, Y1 - STEP)),
    ("mirror_track_top_up_1step", {"placement"}, (Y0, Y1 + STEP)),
    ("mirror_track_top_down_1step", {"placement", "edges"}, (Y0, Y1 - STEP)),
    ("mirror_track_bottom_down_1step", {"placement"}, (Y0 - STEP, Y1)),
    ("mirror_track_bottom_up_1step", {"placement", "edges"}, (Y0 + STEP, Y1)),
]


@pytest.mark.parametrize("fault,checks,band", BIAS_CASES, ids=[c[0] for c in BIAS_CASES])   # the fault headers' ids
def test_bias_track_one_step_fails(fault, checks, band, drawn, tmp_path):
    """The track one grid step up or down, or one edge one step in or out: the deck fails, names the band it
    found against the template's, and (where a strip of the template box is bare) the bare edges."""
    gds, spec, orig = drawn(MIRROR, "bias_track")
    bad_gds = faults.apply(fault, gds, tmp_path / gds.name, MIRROR.name)
    bad = qa.run("bias_track", bad_gds, MIRROR.name, spec, tmp_path / "bias_track")
    says = _band(*band)
    hit = [v["message"] for v in bad["violations"] if v["check"] == "placement" and says in v["message"]]
    got = {v["check"] for v in bad["violations"]}
    caught = not bad["pass"] and bool(hit) and got == checks
    faults.record(fault, orig["pass"], caught, "; ".join(hit[:1] or [v["message"] for v in bad["violations"]][:1])
                  or "clean")
    _record(fault, caught, checks=sorted(got), violations=[v["message"] for v in bad["violations"]])
    assert orig["pass"] and orig["exit"] == 0, orig["violations"]
    assert not bad["pass"] and bad["exit"] == 1, bad["violations"]
    assert got == checks, bad["violations"]
    assert hit, (says, bad["violations"])
    if "edges" in checks:
        assert {m for v in bad["violations"] if v["check"] == "edges"
                for m in re.findall(r"cell edge (x=\S+)", v["message"])} == {"x=0", f"x={MIRROR.width}"}


def test_bias_track_violation_names_its_net(drawn, tmp_path):
    """The bias deck checks each track of the template; a violation says which track (its net, VBN), as the
    deck's messages for a routed bias net do. The track one grid step up (mirror_track_up_1step): every
    violation's message starts with the net's name (recorded as limits_qa_bias_track_names_net)."""
    gds, spec, orig = drawn(MIRROR, "bias_track")
    bad_gds = faults.apply("mirror_track_up_1step", gds, tmp_path / gds.name, MIRROR.name)
    bad = qa.run("bias_track", bad_gds, MIRROR.name, spec, tmp_path / "bias_track")
    msgs = [v["message"] for v in bad["violations"]]
    _record("bias_track_names_net", bool(msgs) and all(m.startswith("VBN") for m in msgs), violations=msgs)
    assert orig["pass"] and not bad["pass"] and bad["exit"] == 1, msgs      # ran to a verdict, and failed
    assert msgs and all(m.startswith("VBN") for m in msgs), msgs
