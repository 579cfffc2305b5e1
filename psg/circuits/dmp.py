"""Divide-by-8/9 prescaler at schematic level.

CLK -> selective latch (L) -> full-speed ÷2 (X2) -> c2c -> biased ÷2 d2 (X3) -> c2c ->
biased ÷2 d4 (F) -> c2c -> FOUT. Control gate CTL = FOUT & MODE feeds the control
window (clocked by CLK), whose ON/OFF select the selective latch's hold for one Clk period.
"""
from __future__ import annotations

import dataclasses

from pathlib import Path

from ..netlist import Circuit, Instance
from ..params import ParamError, get, load_yaml
from . import DMP_YAML, LEAVES_YAML, biased_div2, c2c, ctrl_gate, ctrl_window, fs_div2, sel_latch

PORTS = ["CLK", "CLKB", "MODE", "FOUT", "FOUTB", "VBN", "VDD", "VSS"]


DESIGNS = ("nand_window", "tracking")


def load_dmp(path: Path | str = DMP_YAML) -> dict:
    """The circuit section of an 8/9 parameter file, checked. circuit.design: 'nand_window' (default:
    the selective latch with the NAND-pair window, biased stages from params/leaves.yaml) or 'tracking'
    (the tracking swallow path, every size from circuit.swallow, a file in params/)."""
    d = load_yaml(Path(path))
    c = get(d, "circuit", dict, src=path)
    get(c, "name", str, src=f"{path}: circuit")
    design = c.get("design", "nand_window")
    if design not in DESIGNS:
        raise ParamError(f"{path}: 'circuit.design' must be one of {DESIGNS}, got {design!r}")
    if design == "tracking":
        sw = get(c, "swallow", str, src=f"{path}: circuit")
        if not (Path(path).parent / sw).is_file():
            raise ParamError(f"{path}: 'circuit.swallow' names {sw}, not a file beside it")
    else:
        stages = get(c, "biased_stages", list, src=f"{path}: circuit")
        if len(stages) != 2:
            raise ParamError(f"{path}: 'circuit.biased_stages' must list 2 drives, got {stages!r}")
        drives = get(load_yaml(LEAVES_YAML), "biased.drives", dict, src=LEAVES_YAML)
        for s in stages:
            if s not in drives:
                raise ParamError(f"{path}: 'circuit.biased_stages' names '{s}', not a drive of {LEAVES_YAML} "
                                 f"biased.drives ({', '.join(drives)})")
    for k in ("settle_fout_periods", "count_fout_periods", "steps_per_clk"):
        get(c, f"bench.{k}", int, src=f"{path}: circuit", positive=True)
    get(c, "bench.load_ff", src=f"{path}: circuit", positive=True)
    get(c, "bench.extracted_from_ghz", src=f"{path}: circuit", positive=True)
    for key in ("extracted_must_pass_ghz", "extracted_test_ghz"):      # the second: make test's points, optional
        if key == "extracted_test_ghz" and key not in c.get("bench", {}):
            continue
        for corner, f in get(c, f"bench.{key}", dict, src=f"{path}: circuit").items():
            if not isinstance(f, (int, float)) or isinstance(f, bool) or f <= 0:
                raise ParamError(f"{path}: 'circuit.bench.{key}.{corner}' must be > 0 (GHz), got {f!r}")
    for k in ("freqs_ghz_quick", "freqs_ghz_extracted"):
        for corner, fs in get(c, f"bench.{k}", dict, src=f"{path}: circuit").items():
            if not isinstance(fs, list) or not fs or \
                    any(not isinstance(f, (int, float)) or isinstance(f, bool) or f <= 0 for f in fs):
                raise ParamError(f"{path}: 'circuit.bench.{k}.{corner}' must list frequencies > 0 (GHz), got {fs!r}")
    c = dict(c, design=design)
    if design == "tracking":
        c["swallow_path"] = str(Path(path).parent / c["swallow"])
    return c


def select_nets(d: dict) -> tuple[str, str]:
    """The two nets whose levels enable the selective latch's hold path (see sim.select_spans)."""
    return ("SEL", "SELB") if d.get("design") == "tracking" else ("ON", "OFFB")


HOLD_CUT = "psg_sel_latch_hold_cut"


def circuit(p: dict, d: dict, swap_select: bool = False, name: str | None = None,
            hold_cut: bool = False) -> Circuit:
    """Negative-test variants: swap_select crosses ON/ONB at the selective latch; hold_cut uses a
    selective latch whose hold pair gates sit on VSS instead of Q/QB (feedback to a/ab cut)."""
    s2, s4 = d["biased_stages"]
    for s in (s2, s4):
        if s not in p["biased"]["drives"]:
            raise ParamError(f"'circuit.biased_stages' names '{s}', not a drive of the leaf parameters' "
                             f"biased.drives ({', '.join(p['biased']['drives'])})")
    on, onb = ("ONB", "ON") if swap_select else ("ON", "ONB")
    I = Instance
    inst = [
        I("SL", HOLD_CUT if hold_cut else sel_latch.NAME, ("CLK", "CLKB", on, onb, "OFF", "OFFB", "L", "LB", "VDD", "VSS")),
        I("FS", fs_div2.DIV2, ("L", "LB", "X2", "X2B", "X2M", "X2MB", "VDD", "VSS")),
        I("C2", c2c.DIFF, ("X2", "X2B", "X2C", "X2CB", "VBN", "VDD", "VSS")),
        I("B2", biased_div2.name(s2), ("X2C", "X2CB", "X3", "X3B", "VBN", "VDD", "VSS")),
        I("C3", c2c.DIFF, ("X3", "X3B", "X3C", "X3CB", "VBN", "VDD", "VSS")),
        I("B4", biased_div2.name(s4), ("X3C", "X3CB", "F", "FB", "VBN", "VDD", "VSS")),
        I("CF", c2c.DIFF, ("F", "FB", "FOUT", "FOUTB", "VBN", "VDD", "VSS")),
        I("CG", ctrl_gate.NAME, ("FOUT", "MODE", "CTL", "CTLB", "VDD", "VSS")),
        I("CW", ctrl_window.NAME, ("CTL", "CTLB", "CLK", "CLKB", "ON", "ONB", "OFF", "OFFB", "VDD", "VSS")),
    ]
    return Circuit(name or d["name"], PORTS, instances=inst,
                   comment="divide-by-8/9: MODE low -> 8, MODE high -> 9 Clk cycles per FOUT period")


def circuits(p: dict, d: dict, swap_select: bool = False, hold_cut: bool = False) -> list[Circuit]:
    """All subcircuits the DMP needs, leaves first."""
    out = fs_div2.circuits(p) + sel_latch.circuits(p) + biased_div2.circuits(p) + \
        c2c.circuits(p) + ctrl_gate.circuits(p) + ctrl_window.circuits(p)
    if hold_cut:
        sl = sel_latch.circuit(p)
        devs = [dataclasses.replace(m, g="VSS") if m.name in ("HP", "HN") else m for m in sl.devices]
        out.append(Circuit(HOLD_CUT, sl.ports, devs, comment="selective latch, hold feedback cut"))
    return out + [circuit(p, d, swap_select, hold_cut=hold_cut)]
