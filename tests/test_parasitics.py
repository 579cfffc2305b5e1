"""Parasitic capacitance as extracted: the RC netlist carries each net's total C once (Magic's
extresist counts coupling twice, psg.verify.pex.substrate_from removes the copy), and the
input-rate capacitance table of the block (reports/parasitics.md)."""
from pathlib import Path

from psg import build, context
from psg.circuits.sim import corners
from psg.verify import parasitics, pex


def _totals(text: str, subckt: str) -> dict[str, float]:
    return {n: e["wire"] + e["coupling"] for n, e in parasitics.wire_caps(text, subckt).items()}


def test_rc_netlist_total_c_equals_c_only_extraction(tmp_path):
    """A real slice: every net's C (to supplies + coupling) in the RC netlist equals the C-only
    extraction's; Magic's raw RC netlist (the negative case) has more on a coupled net."""
    reg = build.registry()
    # between its tap slices, as every tapless slice is verified (substrate tied to VSS)
    name, gds, _ = context.write_context(reg["psg_fs_latch"], reg, build.load_template(), tmp_path)
    rc = pex.run(gds, name, tmp_path / "rc", mode="rc")
    c = pex.run(gds, name, tmp_path / "c", mode="c")
    rc_tot = _totals(Path(rc["netlist"]).read_text(), name)
    c_tot = _totals(Path(c["netlist"]).read_text(), name)
    assert set(c_tot) <= set(rc_tot)
    for net, v in c_tot.items():
        assert abs(rc_tot[net] - v) <= 1e-3 * v + 1e-18, (net, rc_tot[net], v)
    # negative case: Magic's own RC netlist, before the correction, double counts the coupling
    raw_tot = _totals(pex._magic(gds, name, tmp_path / "raw", "rc").read_text(), name)
    c_caps = parasitics.wire_caps(Path(c["netlist"]).read_text(), name)
    coupled = max(c_caps, key=lambda n: c_caps[n]["coupling"])
    assert raw_tot[coupled] > 1.3 * c_tot[coupled], (coupled, raw_tot[coupled], c_tot[coupled])


CASE_RC = """* two nets A, B coupled by 4 fF; A has 1 fF to VSS, B 2 fF (Magic's C-only values)
.subckt t A B VSS
R0 A A.n0 10
R1 B B.n0 10
C0 A B 4f
C1 A VSS 2f
C2 A.n0 VSS 3f
C3 B VSS 1f
C4 B.n0 VSS 5f
.ends
"""
CASE_C = """.subckt t A B VSS
C0 A B 4f
C1 A VSS 1f
C2 B VSS 2f
.ends
"""


def test_substrate_from_scales_each_net_to_its_c_only_value():
    fixed = pex.substrate_from(CASE_C, CASE_RC)
    tot = parasitics.wire_caps(fixed, "t")
    assert abs(tot["A"]["wire"] - 1e-15) < 1e-20 and abs(tot["B"]["wire"] - 2e-15) < 1e-20   # 6 digits written
    assert abs(tot["A"]["coupling"] - 4e-15) < 1e-21
    # the distribution over the network is kept: A.n0 still carries 3/5 of A's substrate C
    assert "C2 A.n0 VSS 0.6f" in fixed
    # negative case: without the correction A carries 5 fF to VSS instead of 1 fF
    assert abs(parasitics.wire_caps(CASE_RC, "t")["A"]["wire"] - 5e-15) < 1e-21


def test_block_input_rate_table(tmp_path):
    """The block's input-rate nets, with the budget of params/dmp8_9.yaml; the same nets against a
    0.1 fF budget all fail (the check can fail), against 1 pF none does."""
    from psg import prescaler
    rep = prescaler.build(checks=("pex", "caps"), out_root=tmp_path)
    pz = rep["parasitics"]
    nets = {r["net"]: r for r in pz["nets"]}
    assert {"CLK", "CLKB", "L", "LB", "ON", "ONB", "OFF", "OFFB", "X2", "X2B", "X2M", "FS_MASTER_nt"} <= set(nets)
    assert not any(n.startswith(("B2_", "B4_", "C2_", "CF_")) for n in nets)   # slower slices are not input-rate
    for r in nets.values():
        assert r["total_ff"] > 0 and abs(r["total_ff"] - r["wire_ff"] - r["coupling_ff"] - r["junction_ff"]) < 0.02
    assert nets["L"]["junction_ff"] > 0 and nets["CLK"]["gate_ff"] > 0
    assert (tmp_path / "psg_dmp8_9" / "parasitics.md").exists()
    p, d, lay = prescaler.load()
    row = prescaler.build_layout(build.load_template(), p, d, lay)[4]
    netlist = Path(rep["pex"]["netlist"])
    tight = parasitics.table(netlist, rep["pex"]["subckt"], corners()["tt"], p["clock_in"], p["biased"]["iref_ua"],
                             tmp_path / "tight", row, lay["input_rate"]["slices"], 0.1)
    loose = parasitics.table(netlist, rep["pex"]["subckt"], corners()["tt"], p["clock_in"], p["biased"]["iref_ua"],
                             tmp_path / "loose", row, lay["input_rate"]["slices"], 1000)
    assert not tight["pass"] and not any(r["within_budget"] for r in tight["nets"])
    assert loose["pass"]
    # a net's own budget (the tracking path's swallow nets, 15 fF) overrides the default, either way
    one_tight = parasitics.table(netlist, rep["pex"]["subckt"], corners()["tt"], p["clock_in"], p["biased"]["iref_ua"],
                                 tmp_path / "one_tight", row, lay["input_rate"]["slices"], 1000, {"L": 0.1})
    assert [r["net"] for r in one_tight["nets"] if not r["within_budget"]] == ["L"] and not one_tight["pass"]
    one_loose = parasitics.table(netlist, rep["pex"]["subckt"], corners()["tt"], p["clock_in"], p["biased"]["iref_ua"],
                                 tmp_path / "one_loose", row, lay["input_rate"]["slices"], 0.1, {"L": 1000})
    assert [r["net"] for r in one_loose["nets"] if r["within_budget"]] == ["L"]
