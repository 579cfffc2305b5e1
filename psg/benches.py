"""SPICE bench templates in bench/ (jinja2), and the readers that benches on extracted netlists share:
Magic's device lines, the tail devices of a CML cell and its operating point from an ngspice log.

Below psg/cells, psg/circuits and psg/verify: it imports none of them."""
from __future__ import annotations

import re

import jinja2

from . import paths, spice
from .params import get, load_yaml

FUNCTION_YAML = paths.PARAMS / "function.yaml"


def render_bench(template: str, **kw) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(paths.BENCH)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template(template).render(**kw)


def diff_threshold() -> float:
    """|Q - QB| (V) that counts as a logic level in every CML bench (params/function.yaml diff_threshold)."""
    return get(load_yaml(FUNCTION_YAML), "diff_threshold", src=FUNCTION_YAML, nonneg=True)


DEV = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b(.*)$")


def base(node: str) -> str:
    """Magic's extracted node name without its resistor-tap suffix (Q.t5 -> Q)."""
    return re.sub(r"\.t\d+$", "", node)


def tail_devices(text: str, subckt: str | None = None, bias: str = "VBN", ground: str = "VSS") -> list[dict]:
    """Tail devices of an extracted netlist, selected by connectivity (Magic names devices X0..):
    sg13_lv_nmos instances of subcircuit SUBCKT (default: every line) whose gate is BIAS and one
    of whose source/drain terminals is GROUND (Magic's order of D and S is arbitrary). Each:
    {device, drain (the other terminal's net), group (the drain's hierarchical prefix, e.g.
    'MASTER'; '' when flat)}. A device with both terminals on GROUND carries no current: skipped."""
    out, inside = [], subckt is None
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0].lower() == ".subckt":
            inside = subckt is None or (len(w) > 1 and w[1] == subckt)
            continue
        if w and w[0].lower() == ".ends":
            inside = subckt is None
            continue
        m = DEV.match(ln)
        if not inside or not m or m.group(6) != "sg13_lv_nmos":
            continue
        d, g, s = base(m.group(2)), base(m.group(3)), base(m.group(4))
        if g != bias or ground not in (d, s) or d == s:
            continue
        drain = s if d == ground else d
        out.append({"device": m.group(1), "drain": drain, "group": drain.rsplit(".", 1)[0] if "." in drain else ""})
    return out


def op_devices(tails: list[dict], inst: str = "XDUT") -> list[dict]:
    """ngspice paths of the PSP device inside each tail instance of the DUT."""
    return [dict(t, key=f"tail{i}", path=f"n.{inst.lower()}.{t['device'].lower()}.nsg13_lv_nmos")
            for i, t in enumerate(tails)]


def op_result(meas: dict, devs: list[dict], stem: str = "") -> dict:
    """{i_static_ua: DUT supply current at the DC point, tail: None (no tail device) or
    {devices, ua (sum of |Id|), by_group {prefix: µA}, by_drain {net: µA}}}."""
    if "op_ivdd" not in meas:
        raise spice.SimulationError(f"{stem}: no operating point (op_ivdd) in the log")
    tail = None
    if devs:
        missing = [d["path"] for d in devs if f"{d['key']}_ids" not in meas]
        if missing:
            raise spice.SimulationError(f"{stem}: no drain current for {missing}")
        grp: dict[str, float] = {}
        drn: dict[str, float] = {}
        for d in devs:
            i = abs(meas[f"{d['key']}_ids"]) * 1e6
            grp[d["group"]] = grp.get(d["group"], 0.0) + i
            drn[d["drain"]] = drn.get(d["drain"], 0.0) + i
        tail = {"devices": [d["device"] for d in devs], "ua": round(sum(grp.values()), 3),
                "by_group": {k: round(v, 3) for k, v in sorted(grp.items())},
                "by_drain": {k: round(v, 3) for k, v in sorted(drn.items())}}
    return {"i_static_ua": round(meas["op_ivdd"] * 1e6, 3), "tail": tail}
