"""Headroom table (psg.circuits.headroom): measured operating points, and a starved variant that must fail.

Fast: c2c_diff at tt (its inputs come from the fs_div2 / bdiv2 levels measured in the same run),
once at the corner's VDD and once with VDD lowered to 0.8 V (the negative case).
"""
import math

import pytest
import yaml

from conftest import require_tools
from psg.circuits import headroom as H
from psg.circuits import load_leaves
from psg.params import ParamError


@pytest.fixture(autouse=True)
def _ngspice():
    require_tools("ngspice", spiceinit=True)

STARVED_VDD = 0.8  # the negative case: supply lowered until the c2c_diff tail leaves saturation


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    p, h = load_leaves(), H.load_headroom()
    out = tmp_path_factory.mktemp("headroom")
    nominal = H.run_corner(p, h, "tt", 2, leaves=("c2c_diff",), out=out / "nom")
    starved = H.run_corner(p, h, "tt", 2, vdd=STARVED_VDD, leaves=("c2c_diff",), out=out / "low")
    return h, nominal, starved


def _tail(results, state):
    r = next(r for r in results if r["state"] == state)
    return r, next(d for d in r["devices"] if d["device"] == "TAIL")


def test_entries_are_measured_numbers(runs):
    h, nominal, _ = runs
    assert {r["leaf"] for r in nominal} == {"c2c_diff"} and len(nominal) == 6
    for r in nominal:
        assert r["state_reached"], r["state"]
        assert r["vdd"] == pytest.approx(1.2)
        assert all(math.isfinite(v) for v in r["levels"].values())
        for d in r["devices"]:
            for k in ("id_ua", "vds", "vdsat", "vgs", "vth", "margin"):
                assert math.isfinite(d[k]), (r["state"], d["device"], k)
            assert d["margin"] == pytest.approx(d["vds"] - d["vdsat"])
    r, tail = _tail(nominal, "fs_div2_in_high")
    # measured, not constants: tail carries current, Vdsat is a real bias-dependent value, IN is the
    # fs_div2 high level measured in the same run (within 10 mV of VDD)
    assert tail["conducts"] and 5 < abs(tail["id_ua"]) < 500
    assert 0.05 < tail["vdsat"] < 0.6
    assert r["inputs"]["in"] > 1.19 and r["inputs"]["inb"] < 0.5
    assert tail["verdict"] == "ok" and tail["margin"] >= h["min_margin_v"]
    # the other input state: the comparator's output node is at VSS, the tail does not conduct
    _, tail_lo = _tail(nominal, "fs_div2_in_low")
    assert tail_lo["verdict"] == "off"
    md = H.markdown(nominal, h, {"corners": ["tt"], "runtime_s": 1.0, "n_decks": len(nominal)})
    assert "| tt | c2c_diff | fs_div2_in_high | yes |" in md and "| TAIL | tail |" in md


def test_starved_supply_fails_margin(runs):
    h, nominal, starved = runs
    r, tail = _tail(starved, "fs_div2_in_high")
    _, tail_nom = _tail(nominal, "fs_div2_in_high")
    assert r["vdd"] == pytest.approx(STARVED_VDD)
    assert tail["conducts"]
    assert tail["margin"] < tail_nom["margin"]
    assert tail["verdict"] == "FAIL" and tail["margin"] < h["min_margin_v"]
    assert r["n_fail"] > next(x for x in nominal if x["state"] == "fs_div2_in_high")["n_fail"]


def test_unreached_state_is_flagged(tmp_path):
    """A state whose expected output polarity is not what the circuit settles to is reported, not judged silently."""
    p, h = load_leaves(), H.load_headroom()
    st = dict(H.states(p, "bdiv2_d4", 1.2)[0])
    st["expect"] = [("qb", "q")]          # nodeset puts Q high; claim the opposite
    r = H.run_state(p, h, "tt", "bdiv2_d4", st, tmp_path)
    assert not r["state_reached"]
    st = H.states(p, "bdiv2_d4", 1.2)[0]
    assert H.run_state(p, h, "tt", "bdiv2_d4", st, tmp_path)["state_reached"]


@pytest.mark.parametrize("change, msg", [
    ({"min_id_ua": -1}, "min_id_ua"),
    ({"saturated_roles": ["pair", "bogus"]}, "unknown role"),
    ({"triode_roles": ["load"]}, "neither saturated nor triode"),
    ({"tran": {"tstop_ns": 3.0, "tstep_ps": 1.0, "check_frac": 1.5}}, "check_frac"),
])
def test_bad_params_rejected(tmp_path, change, msg):
    data = yaml.safe_load(H.HEADROOM_YAML.read_text())
    data.update(change)
    f = tmp_path / "headroom.yaml"
    f.write_text(yaml.safe_dump(data))
    with pytest.raises(ParamError, match=msg):
        H.load_headroom(f)
