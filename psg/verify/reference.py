"""The kit's sg13g2_dfrbp_1 as a toggle divider (D tied to Q_N), measured like the ÷2 leaves.

python -m psg.verify.reference [--corners tt,ss] [--jobs N]

The cell is extracted from the kit's GDS with the project's Magic run (psg.verify.pex, RC, into
build/reference/sg13g2_dfrbp_1/pex/; nothing of the kit is copied into the repository) and
simulated with the extracted ÷2 bench of the leaves (psg.verify.function.div2_run: same load,
same CMOS clock as the biased ÷2s, same settle/cycles, same delay frequency and sweep).
Area: the SIZE of the cell in the kit's LEF. Schematic-level numbers (the kit's SPICE netlist)
come from psg.characterize (build/circuits/results.json, kind dfrbp_1).

Writes build/reference/sg13g2_dfrbp_1/function.json.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cpus, paths
from ..params import ParamError
from . import function, pex

CELL = "sg13g2_dfrbp_1"
KIT_GDS = paths.KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
OUT = paths.BUILD / "reference" / CELL
# toggle wiring: D <- Q_N, RESET_B inactive (high); bench nodes as for the leaves
NODES = {"D": "qb", "Q": "q", "Q_N": "qb", "CLK": "clk", "RESET_B": "vdd", "VDD": "vdd", "VSS": "0"}
KEEP = ("f_ghz", "divides", "swing_diff_pp", "v_high", "v_low", "i_cell_ua", "i_supply_ua", "delay_ps")


def lef_size(cell: str = CELL, lef: Path = paths.STDCELL_LEF) -> tuple[float, float]:
    """(width, height) in µm from the MACRO's SIZE in the kit's LEF."""
    text = Path(lef).read_text()
    m = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}", text, re.M | re.S)
    if not m:
        raise ValueError(f"{lef}: no MACRO {cell}")
    s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
    if not s:
        raise ValueError(f"{lef}: MACRO {cell} has no SIZE")
    return float(s.group(1)), float(s.group(2))


def extract(out: Path = OUT) -> dict:
    paths.require_file(KIT_GDS, "kit stdcell GDS")
    return pex.run(KIT_GDS, CELL, out / "pex", mode="rc")


def run(corners: list[str], jobs: int = 2, out: Path = OUT) -> dict:
    t0 = time.time()
    x = extract(out)
    netlist, subckt = Path(x["netlist"]), x["subckt"]
    f = function.settings()["div2"]
    fd = f["delay_freq_ghz"]
    w, h = lef_size()
    res = {"cell": CELL, "wiring": "toggle divider: D tied to Q_N, RESET_B high",
           "netlist": str(netlist), "subckt": subckt, "extraction": {k: x[k] for k in ("mode", "devices", "resistors", "capacitors")},
           "width_um": w, "height_um": h, "area_um2": round(w * h, 3), "area_source": str(paths.STDCELL_LEF),
           "delay_freq_ghz": fd, "corners": {}}
    work = out / "sim"
    jobs_list = [(c, fg, "point") for c in corners for fg in [fd]] + \
                [(c, fg, "sweep") for c in corners for fg in f["sweep_freqs_ghz"]]

    def one(j):
        c, fg, what = j
        if what == "point":
            return j, function.div2_run(CELL, netlist, subckt, c, fg, work / c, nodes=NODES)
        return j, function.div2_run(CELL, netlist, subckt, c, fg, work / c / "sweep", f["sweep_cycles"],
                                    f["sweep_settle_cycles"], stem=f"sweep_{c}_{fg:g}g", nodes=NODES)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        done = list(ex.map(one, jobs_list))
    for c in corners:
        pt = next(r for (cc, _, w_), r in done if cc == c and w_ == "point")
        sw = [r for (cc, _, w_), r in done if cc == c and w_ == "sweep"]
        ext = {k: pt[k] for k in KEEP}
        ext["max_toggle_ghz"] = function.max_toggle(sw)
        sch = function.schematic_leaf("dfrbp_1", c, fd)
        schem = {k: sch.get(k) for k in ("f_ghz", "divides", "swing_diff_pp", "v_high", "v_low", "i_supply_ua",
                                          "delay_ps", "source")}
        schem["max_toggle_ghz"] = function.schematic_max_toggle("dfrbp_1", c)
        res["corners"][c] = {"extracted": ext, "schematic": schem,
                             "sweep": [{k: x[k] for k in ("f_ghz", "divides", "swing_diff_pp", "i_supply_ua", "delay_ps")}
                                       for x in sorted(sw, key=lambda r: r["f_ghz"])]}
    res["seconds"] = round(time.time() - t0, 1)
    out.mkdir(parents=True, exist_ok=True)
    (out / "function.json").write_text(json.dumps(res, indent=2) + "\n")
    return res


@paths.runs_on_kit
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m psg.verify.reference", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", default="", help="default: params/function.yaml corners")
    ap.add_argument("--jobs", type=int, default=cpus.available())
    a = ap.parse_args(argv)
    try:
        cs = [c for c in a.corners.split(",") if c] or function.settings()["corners"]
        bad = [c for c in cs if c not in function.corners()]
        if bad:
            raise ParamError(f"{paths.PARAMS / 'corners.yaml'}: no corner(s) {bad}")
    except ParamError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    r = run(cs, a.jobs)
    for c, e in r["corners"].items():
        x = e["extracted"]
        print(f"{CELL} {c}: extracted max toggle {x['max_toggle_ghz']} GHz, clk->Q {x['delay_ps']:.0f} ps, "
              f"{x['i_cell_ua']:.0f} µA at {x['f_ghz']:g} GHz")
    print(f"wrote {OUT / 'function.json'} ({r['seconds']} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
