"""Schematic-level CML leaves and the 8/9 prescaler, written from params/leaves.yaml.

These schematics are the independent reference for LVS: they come from parameters only,
never from a layout.
"""
from __future__ import annotations

from pathlib import Path

from .. import paths
from ..netlist import RES_MODELS
from ..params import ParamError, get, load_yaml

LEAVES_YAML = paths.PARAMS / "leaves.yaml"
DMP_YAML = paths.PARAMS / "dmp8_9.yaml"

# Every device entry the schematics read; each needs positive w, l and integer ng.
DEVICE_KEYS = [f"fs_latch.{k}" for k in ("pair", "hold", "clk", "load")] + ["fs_div2.hold"] + \
    [f"sel_latch.{k}" for k in ("pair", "hold", "sw_track", "sw_hold", "load")] + \
    [f"c2c_diff.{k}" for k in ("pair", "load", "tail")] + ["biased.ref"] + \
    [f"biased.drives.{d}.{k}" for d in ("d2", "d4") for k in ("pair", "hold", "clk", "tail", "load")] + \
    [f"biased_r.{k}" for k in ("pair", "hold", "clk", "tail")]
GATE_KEYS = ["c2c.inv1", "c2c.inv2", "c2c_diff.inv1", "c2c_diff.inv2", "ctrl_gate.nand", "ctrl_gate.inv",
             "ctrl_window.out_nand"]
NUMBER_KEYS = ["clock_in.vcm", "clock_in.vamp", "biased.iref_ua", "bench.load_ff"]
INT_KEYS = ["bench.cycles", "bench.settle_cycles", "bench.steps_per_period"]
# Every poly-resistor entry: positive w and l, and a kit resistor model.
RES_KEYS = ["fs_latch_r.load", "biased_r.load"]


def validate_leaves(p: dict, src: Path | str = LEAVES_YAML) -> dict:
    """Check every key the leaves use; raise ParamError naming the first bad one."""
    for key in DEVICE_KEYS:
        for f in ("w", "l"):
            get(p, f"{key}.{f}", src=src, positive=True)
        get(p, f"{key}.ng", int, src=src, positive=True)
    for key in RES_KEYS:
        for f in ("w", "l"):
            get(p, f"{key}.{f}", src=src, positive=True)
        get(p, f"{key}.model", str, src=src, choices=RES_MODELS)
    for key in GATE_KEYS:
        for f in ("wn", "wp", "l"):
            get(p, f"{key}.{f}", src=src, positive=True)
    for key in NUMBER_KEYS:
        get(p, key, src=src, positive=True)
    for key in INT_KEYS:
        get(p, key, int, src=src, positive=True)
    for f in get(p, "bench.toggle_freqs_ghz", list, src=src):
        if not isinstance(f, (int, float)) or f <= 0:
            raise ParamError(f"{src}: 'bench.toggle_freqs_ghz' entries must be > 0, got {f!r}")
    return p


def load_leaves(path: Path | str = LEAVES_YAML) -> dict:
    return validate_leaves(load_yaml(Path(path)), path)
