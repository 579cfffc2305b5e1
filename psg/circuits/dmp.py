"""Divide-by-8/9 prescaler at schematic level.

CLK -> selective latch (L) -> full-speed ÷2 (X2) -> c2c -> biased ÷2 d2 (X3) -> c2c ->
biased ÷2 d4 (F) -> c2c -> FOUT. Control gate CTL = FOUT & MODE feeds the control
window (clocked by CLK), whose ON/OFF select the selective latch's hold for one Clk period.
"""
from __future__ import annotations

from pathlib import Path

from ..netlist import Circuit, Instance
from ..params import ParamError, get, load_yaml
from . import DMP_YAML, LEAVES_YAML, biased_div2, c2c, ctrl_gate, ctrl_window, fs_div2, sel_latch

PORTS = ["CLK", "CLKB", "MODE", "FOUT", "FOUTB", "VBN", "VDD", "VSS"]


DESIGNS = ("nand_window", "tracking", "cml")


def load_dmp(path: Path | str = DMP_YAML) -> dict:
    """The circuit section of an 8/9 parameter file, checked. circuit.design: 'nand_window' (default:
    the selective latch with the NAND-pair window, biased stages from params/leaves.yaml) or 'tracking'
    (the tracking swallow path, every size from circuit.swallow, a file in params/) or 'cml' (the all-CML 8/9,
    psg/circuits/dmp_cml.py: sizes from circuit.sizes and circuit.pair, files in params/)."""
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
    elif design == "cml":
        for key in ("sizes", "pair"):
            f = get(c, key, str, src=f"{path}: circuit")
            if not (Path(path).parent / f).is_file():
                raise ParamError(f"{path}: 'circuit.{key}' names {f}, not a file beside it")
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
    if design == "cml":
        from .dmp_cml import size_files
        c.update(size_files(Path(path), c))
    return c


def select_nets(d: dict) -> tuple[str, str]:
    """The two nets whose levels enable the selective latch's hold path (see sim.select_spans)."""
    return ("SEL", "SELB") if d.get("design") in ("tracking", "cml") else ("ON", "OFFB")


def circuit(p: dict, d: dict, name: str | None = None) -> Circuit:
    """The 8/9 top (NAME, default the parameter file's circuit.name) of the NAND-window design."""
    s2, s4 = d["biased_stages"]
    for s in (s2, s4):
        if s not in p["biased"]["drives"]:
            raise ParamError(f"'circuit.biased_stages' names '{s}', not a drive of the leaf parameters' "
                             f"biased.drives ({', '.join(p['biased']['drives'])})")
    I = Instance
    inst = [
        I("SL", sel_latch.NAME, ("CLK", "CLKB", "ON", "ONB", "OFF", "OFFB", "L", "LB", "VDD", "VSS")),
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


def circuits(p: dict, d: dict) -> list[Circuit]:
    """All subcircuits the DMP needs, leaves first."""
    out = fs_div2.circuits(p) + sel_latch.circuits(p) + biased_div2.circuits(p) + \
        c2c.circuits(p) + ctrl_gate.circuits(p) + ctrl_window.circuits(p)
    return out + [circuit(p, d)]
