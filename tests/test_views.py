"""Views: LEF from the GDS and its LEF-vs-GDS check; Verilog models and the 8/9 logic bench."""
from __future__ import annotations

import re

import pytest

import faults
from psg import layout
from psg.cells import registry
from psg.template import load as load_template
from psg.views import lef, lefcheck, verilog

ROOT = lef.paths.ROOT
CELLS = list(registry())


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Fresh GDS and LEF of every registered slice in a private folder."""
    root = tmp_path_factory.mktemp("views")
    t = load_template()
    dirs = verilog.directions()
    out = {}
    for n, s in registry().items():
        gds = layout.write_slice(s, t, root / n / f"{n}.gds")
        out[n] = (lef.write(gds, root / n / f"{n}.lef", n, dirs.get(n, {})), gds)
    return out


# ---- LEF ----------------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_lef_matches_gds(built, cell):
    f, gds = built[cell]
    assert lefcheck.check(f, gds, cell) == []
    m = lefcheck.parse(f.read_text())
    t = load_template()
    assert set(m["pins"]) >= {"VDD", "VSS", *t.bias_nets}
    text = f.read_text()
    assert re.search(r"PIN VBN\s+DIRECTION INOUT ;\s+USE ANALOG ;", text)
    assert re.search(r"PIN VDD\s+DIRECTION INOUT ;\s+USE POWER ;\s+SHAPE ABUTMENT ;", text)
    assert re.search(r"PIN VSS\s+DIRECTION INOUT ;\s+USE GROUND ;\s+SHAPE ABUTMENT ;", text)
    assert f"SITE {lef.site()} ;" in text and "SYMMETRY X Y ;" in text


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_is_current(built, cell):
    f, _ = built[cell]
    committed = ROOT / "lib" / "lef" / f"{cell}.lef"
    assert committed.exists(), f"{committed} missing: run python -m psg.views.lef"
    assert committed.read_text() == f.read_text(), f"{committed} stale: run python -m psg.views.lef"


def _lef_fault(built, tmp_path, fault: str, says) -> list[str]:
    """lefcheck on psg_bias_mirror's fresh LEF (must be clean) and on a copy with FAULT applied; records both
    verdicts (caught when a problem line satisfies SAYS); returns the copy's problems."""
    f, gds = built["psg_bias_mirror"]
    orig = lefcheck.check(f, gds, "psg_bias_mirror")
    bad = faults.apply(fault, f, tmp_path / f"{fault}.lef")
    problems = lefcheck.check(bad, gds, "psg_bias_mirror")
    hit = [p for p in problems if says(p)]
    faults.record(fault, not orig, bool(hit), "; ".join(hit[:1] or problems[:1]) or "no problem found")
    assert orig == [], orig
    return problems


@pytest.mark.parametrize("fault,pin", [("lef_mirror_vdd_moved", "VDD"), ("lef_mirror_vbn_moved", "VBN")],
                         ids=["lef_mirror_vdd_moved", "lef_mirror_vbn_moved"])
def test_lefcheck_catches_moved_pin(built, tmp_path, fault, pin):
    """One pin rect moved 1 µm up, off its shape, must fail (every registered slice has VDD, VBN)."""
    problems = _lef_fault(built, tmp_path, fault, lambda p: f"pin {pin}:" in p)
    assert any(f"pin {pin}:" in p for p in problems), problems


def test_lefcheck_catches_pin_on_other_net(built, tmp_path):
    """IOUT's port replaced by the VSS rail (real drawn Metal1, but of net VSS) must fail."""
    problems = _lef_fault(built, tmp_path, "lef_mirror_iout_on_vss",
                          lambda p: "pin IOUT" in p and "not covered by drawn Metal1 of net IOUT" in p)
    assert any("pin IOUT" in p and "not covered by drawn Metal1 of net IOUT" in p for p in problems), problems


def test_lefcheck_catches_size_and_missing_pin(built, tmp_path):
    wrong = _lef_fault(built, tmp_path, "lef_mirror_size_wider", lambda p: p.startswith("SIZE"))
    assert any(p.startswith("SIZE") for p in wrong), wrong
    missing = _lef_fault(built, tmp_path, "lef_mirror_iout_missing", lambda p: "pin IOUT" in p and "missing" in p)
    assert any("pin IOUT" in p and "missing" in p for p in missing), missing


# ---- Verilog ------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def models(tmp_path_factory):
    return verilog.write_all(tmp_path_factory.mktemp("verilog"))


def test_every_slice_has_a_model(models):
    names = {f.stem for f in models}
    assert set(CELLS) <= names
    for f in models:
        committed = ROOT / "lib" / "verilog" / f.name
        assert committed.exists() and committed.read_text() == f.read_text(), \
            f"{committed} stale or missing: run python -m psg.views.verilog"


def test_models_compile_without_warnings(models):
    r = verilog.compile_models(models)
    assert r.returncode == 0 and r.stderr.strip() == "", r.stderr


def test_compile_check_sees_a_warning(models, tmp_path):
    """Negative case of the -Wall check: an undeclared (implicit) net in a structural model
    (tests/cases/faults/views/verilog_div2_undeclared_net.sed on a copy of psg_fs_div2's model)."""
    src = next(f for f in models if f.stem == "psg_fs_div2")
    rest = [f for f in models if f != src]      # every other model, so that the only message is the fault's
    ok = verilog.compile_models([*rest, src])
    bad = faults.apply("verilog_div2_undeclared_net", src, tmp_path / "psg_fs_div2.v")
    r = verilog.compile_models([*rest, bad])
    faults.record("verilog_div2_undeclared_net", ok.returncode == 0 and not ok.stderr.strip(), bool(r.stderr.strip()),
                  r.stderr.strip().splitlines()[0] if r.stderr.strip() else "no warning")
    assert ok.returncode == 0 and ok.stderr.strip() == "", ok.stderr
    assert r.stderr.strip() != "" and "Q_typo" in r.stderr, r.stderr


def test_leaf_without_model_is_refused():
    from psg.netlist import Circuit, Mos
    c = Circuit("psg_unknown", ["A", "VDD", "VSS"], [Mos("N", "nmos", "A", "A", "VSS", "VSS", 1, 0.13)])
    with pytest.raises(KeyError, match="no behavioural model"):
        verilog.directions({"psg_unknown": c})


def test_dmp_structure_comes_from_the_schematic(tmp_path):
    """The generated 8/9 netlist has one instance per schematic instance with the same nets."""
    lib, top = verilog.dmp_library()
    text = verilog.render(lib[top], lib, verilog.directions(lib))
    lines = {m.group(2): (m.group(1), m.group(3)) for m in re.finditer(r"^  (\w+) (\w+) \((.*)\);$", text, re.M)}
    assert set(lines) == {i.name for i in lib[top].instances}
    for i in lib[top].instances:
        sub, conn = lines[i.name]
        assert sub == i.subckt
        got = dict(re.findall(r"\.(\w+)\((\w+)\)", conn))
        assert {p: got[p] for p in lib[i.subckt].ports} == dict(zip(lib[i.subckt].ports, i.nets))
        extra = set(got) - set(lib[i.subckt].ports)      # feed-through bias ports only, on their own net
        assert all(got[p] == p for p in extra) and extra <= set(load_template().bias_nets)


@pytest.mark.parametrize("cell", CELLS)
def test_lef_and_verilog_have_the_same_pins(built, models, cell):
    f, _ = built[cell]
    lef_pins = set(lefcheck.parse(f.read_text())["pins"])
    v = next(m for m in models if m.stem == cell).read_text()
    ports = re.search(rf"module {cell} \((.*?)\);", v).group(1).split(", ")
    assert lef_pins == set(ports)


# planted faults of tests/cases/faults/verilog89/: fault -> the bench file it patches
V89_FAULTS = {"v89_on_onb_swapped": "models/psg_dmp8_9.v", "v89_mode_ignored": "models/psg_dmp8_9.v",
              "v89_vbn_undriven": "tb_dmp_count.v"}


def test_dmp_counts_8_and_9(tmp_path):
    """8 then 9 on the generated bench; then on copies of it with one planted fault each (ON/ONB
    crossed, MODE ignored, VBN left undriven) the count must fail."""
    import faults
    from benchcopy import copy_with_fault
    bench = verilog.write_dmp_bench(tmp_path / "original")
    res = verilog.count_dmp_bench(bench)
    ok = all(r.ok for r in res) and [r.expected for r in res] == [8, 9]
    files = ["tb_dmp_count.v", *(f"models/{f.name}" for f in sorted((bench / "models").glob("*.v")))]
    for fault, target in V89_FAULTS.items():
        bad = verilog.count_dmp_bench(copy_with_fault(fault, bench, files, target, tmp_path / fault))
        caught = not all(r.ok for r in bad)
        faults.record(fault, ok, caught, "; ".join(f"mode {r.mode}: {sorted(set(r.counts)) or 'no period'}"
                                                   f"{' x on Fout' if 'XSTATE' in r.log else ''}" for r in bad))
        assert caught, (fault, [(r.mode, r.counts) for r in bad])
    for r in res:
        assert r.counts == [r.expected] * r.want_periods and r.ok, (r.mode, r.counts, r.log[-400:])
    assert [r.expected for r in res] == [8, 9]

