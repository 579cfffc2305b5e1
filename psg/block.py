"""`make block`: a block with every row cell of the library, placed and routed by
OpenROAD-flow-scripts (platform ihp-sg13g2), then signed off on its merged GDS with the kit's DRC
and the kit's LVS (deep, hierarchical) against the routed netlist.

    python -m psg.block [--params params/block.yaml] [--jobs N] [--out build/block]

From params/block.yaml (and the 8/9's own parameter file) it writes into build/block/:
  psg_blk.v        the block's Verilog: our slices as instances (kept through synthesis), the counter
                   as RTL that synthesis maps to kit cells
  psg_blk.sdc      the block's constraints (params `constraints`): the counter clock on the CML->CMOS
                   converter output, uncertainty, I/O delays, input transition, output load, limits
  psg_cells.gds    our slices, drawn from parameters (ADDITIONAL_GDS)
  hooks/*.tcl      PRE_FLOORPLAN (dont_touch our cells and the nets between them; VBN onto the bias
                   pins) and POST_FLOORPLAN (the slice row placed FIRM on an even row pair, taps by
                   the tap policy, so rails and the Metal3 bias track join by abutment)
  config.mk        the ORFS design config (ADDITIONAL_LEFS/GDS/TYP/SLOW/FAST_LIBS)
  orfs/            the flow's work folder (results, logs, reports)
  psg_blk.cdl      the LVS reference: 6_final.v with every instance's schematic: ours written from
                   parameters with separate body pins (VNB/VPB, see with_body_pins), the kit's
                   from its CDL
  drc/, lvs/       the kit decks' runs; report.json, report.md
  rcx_<corner>.tcl, psg_blk_<corner>.spef   OpenRCX on 6_final.odb with the corner's rules (params `rc_rules`)
  sta_<corner>.tcl, sta_<corner>.log        OpenSTA with the corner's Liberty, SPEF and derates

Our slices are tapless library cells: a slice's NMOS bulk is the substrate and its PMOS bulk the
NWell it shares with its neighbours; the ties live in psg_tap. So each slice's schematic, as a
library cell, has body pins of its own (VNB, VPB) that the block ties to VSS/VDD: compared as a
subcircuit of the hierarchical layout it then matches, and the ties are checked where they are, in
the block. A slice's two VSS rails (bottom and top edge) are one pin in two places (LEF: one PIN
with two shapes, joined by the power grid's followpins): the LVS joins them with the kit script's
--implicit_nets=VSS, which connects same-named nets inside a cell.
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import guards, netlist, paths
from .assemble import Placement
from .netlist import Circuit, Instance, Mos
from .params import ParamError, get, load_yaml

KIT_CDL = paths.KIT / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
LIB = paths.ROOT / "lib"
CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
SUPPLIES = ("VDD", "VSS")
BIAS = "VBN"
RCX_DIR = paths.KIT / "libs.tech" / "librelane" / "openrcx"      # the kit's OpenRCX rules files
LIMIT_KINDS = ("max_slew", "max_capacitance", "max_fanout")       # the STA's design-rule checks, per corner
BODY = {"nmos": ("VNB", "VSS"), "pmos": ("VPB", "VDD")}   # body pin, the rail it is tied to


# ---- parameters --------------------------------------------------------------------------------

def load(path: Path | None = None) -> dict:
    path = Path(path or paths.PARAMS / "block.yaml")
    raw = load_yaml(path)
    b = get(raw, "block", dict, src=path)
    src = f"{path}: block"
    known = {"name", "prescaler", "extra", "row", "ports", "counter", "constraints", "floorplan", "slack_min_ns"}
    for k in b:
        if k not in known:
            raise ParamError(f"{src}: unknown key '{k}'")
    cfg = {"src": str(path), "name": get(b, "name", str, src=src),
           "prescaler": paths.PARAMS / get(b, "prescaler", str, src=src),
           "extra": get(b, "extra", list, src=src), "row": get(b, "row", list, src=src),
           "ports": get(b, "ports", dict, src=src), "counter": get(b, "counter", dict, src=src),
           "constraints": load_constraints(get(b, "constraints", dict, src=src), f"{src}.constraints"),
           "floorplan": get(b, "floorplan", dict, src=src)}
    for i, e in enumerate(cfg["extra"]):
        if not isinstance(e, dict) or set(e) != {"inst", "cell", "nets"}:
            raise ParamError(f"{src}: 'extra[{i}]' needs exactly inst, cell, nets")
    for k in ("core_margin_um", "rows_below", "rows_above", "side_sites", "place_density"):
        get(cfg["floorplan"], k, src=f"{src}.floorplan", positive=True)
    if cfg["floorplan"]["rows_below"] % 2:
        raise ParamError(f"{src}.floorplan: 'rows_below' must be even (a slice is VSS|VDD|VSS: it "
                         f"starts on an R0 row, i.e. an even row)")
    for k in ("clock", "reset_n", "out"):
        get(cfg["counter"], k, str, src=f"{src}.counter")
    get(cfg["counter"], "bits", int, src=f"{src}.counter", positive=True)
    lim = get(b, "slack_min_ns", dict, src=src)
    if set(lim) != {"setup", "hold"} or any(isinstance(v, bool) or not isinstance(v, (int, float)) or
                                            not math.isfinite(v) for v in lim.values()):
        raise ParamError(f"{src}: 'slack_min_ns' must be {{setup: ns, hold: ns}} (numbers), got {lim!r}")
    cfg["slack_min_ns"] = {k: float(v) for k, v in lim.items()}
    return cfg


@dataclasses.dataclass(frozen=True)
class Derate:
    early: float          # set_timing_derate -early: factor on early (min) paths
    late: float           # set_timing_derate -late: factor on late (max) paths


@dataclasses.dataclass(frozen=True)
class Constraints:
    """params/block.yaml `constraints`, validated (units ns and pF, as the Liberty files)."""
    clock_period_ns: float
    uncertainty_setup_ns: float
    uncertainty_hold_ns: float
    input_delay_ns: float
    output_delay_ns: float
    input_transition_ns: float
    output_load_pf: float
    max_transition_ns: float
    max_capacitance_pf: float
    max_fanout: int
    derate: dict          # corner -> Derate
    rc_rules: dict        # corner -> OpenRCX rules file name in RCX_DIR

    def rules_file(self, corner: str) -> Path:
        return RCX_DIR / self.rc_rules[corner]


CONSTRAINT_KEYS = ("clock_period_ns", "clock_uncertainty_ns", "input_delay_ns", "output_delay_ns",
                   "input_transition_ns", "output_load_pf", "max_transition_ns", "max_capacitance_pf",
                   "max_fanout", "derate", "rc_rules")


def _number(d: dict, key: str, src: str, *, positive: bool = False) -> float:
    """A finite number (not a bool, not a string); >= 0, or > 0 with POSITIVE."""
    if key not in d:
        raise ParamError(f"{src}: missing key '{key}'")
    v = d[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise ParamError(f"{src}: '{key}' must be a finite number, got {v!r}")
    if v < 0 or (positive and v == 0):
        raise ParamError(f"{src}: '{key}' must be {'> 0' if positive else '>= 0'}, got {v}")
    return float(v)


def _per_corner(d, key: str, src: str) -> dict:
    """D[KEY] as {typ, slow, fast: ...}: a corner missing or one not in CORNERS is an error naming it."""
    v = d.get(key) if isinstance(d, dict) else None
    if not isinstance(v, dict):
        raise ParamError(f"{src}: '{key}' must map each corner ({', '.join(CORNERS)}) to its value, got {v!r}")
    unknown = [c for c in v if c not in CORNERS]
    if unknown:
        raise ParamError(f"{src}.{key}: unknown corner '{unknown[0]}' (corners: {', '.join(CORNERS)})")
    missing = [c for c in CORNERS if c not in v]
    if missing:
        raise ParamError(f"{src}.{key}: corner '{missing[0]}' missing")
    return v


def load_constraints(c: dict, src: str) -> Constraints:
    for k in c:
        if k not in CONSTRAINT_KEYS:
            raise ParamError(f"{src}: unknown key '{k}'")
    for k in CONSTRAINT_KEYS:
        if k not in c:
            raise ParamError(f"{src}: missing key '{k}'")
    unc = c["clock_uncertainty_ns"]
    if not isinstance(unc, dict) or set(unc) != {"setup", "hold"}:
        raise ParamError(f"{src}: 'clock_uncertainty_ns' must be {{setup: ns, hold: ns}}, got {unc!r}")
    fan = c["max_fanout"]
    if isinstance(fan, bool) or not isinstance(fan, int) or fan < 1:
        raise ParamError(f"{src}: 'max_fanout' must be a whole number >= 1, got {fan!r}")
    derate = {}
    for corner, d in _per_corner(c, "derate", src).items():
        s = f"{src}.derate.{corner}"
        if not isinstance(d, dict) or set(d) != {"early", "late"}:
            raise ParamError(f"{s}: must be {{early: factor, late: factor}}, got {d!r}")
        e, l = _number(d, "early", s, positive=True), _number(d, "late", s, positive=True)
        if e > 1.0 or l < 1.0:      # a derate that made early paths later or late paths earlier
            raise ParamError(f"{s}: early must be <= 1 and late >= 1 (got early {e:g}, late {l:g})")
        derate[corner] = Derate(e, l)
    rules = {}
    for corner, f in _per_corner(c, "rc_rules", src).items():
        if not isinstance(f, str) or not f.endswith(".rules") or "/" in f:
            raise ParamError(f"{src}.rc_rules.{corner}: must be a rules file name in the kit's "
                             f"libs.tech/librelane/openrcx/ (*.rules), got {f!r}")
        rules[corner] = f
    return Constraints(
        clock_period_ns=_number(c, "clock_period_ns", src, positive=True),
        uncertainty_setup_ns=_number(unc, "setup", f"{src}.clock_uncertainty_ns"),
        uncertainty_hold_ns=_number(unc, "hold", f"{src}.clock_uncertainty_ns"),
        input_delay_ns=_number(c, "input_delay_ns", src), output_delay_ns=_number(c, "output_delay_ns", src),
        input_transition_ns=_number(c, "input_transition_ns", src),
        output_load_pf=_number(c, "output_load_pf", src),
        max_transition_ns=_number(c, "max_transition_ns", src, positive=True),
        max_capacitance_pf=_number(c, "max_capacitance_pf", src, positive=True),
        max_fanout=fan, derate=derate, rc_rules=rules)


def row_placements(cfg: dict) -> tuple[list[Placement], list[str], Circuit]:
    """The slice row left to right with taps by the tap policy, the block's ports, and the 8/9's
    block schematic top (for its port list)."""
    from . import prescaler
    from .cells import registry
    from .template import load as load_template
    t = load_template()
    reg = registry()
    p, d, lay = prescaler.load(cfg["prescaler"])
    circs = prescaler.block_schematic(p, d)
    lib = {c.name: c for c in circs}
    top = circs[-1]
    dmp_names = [r for r in cfg["row"] if r in lay["row"]]
    missing = [r for r in lay["row"] if r not in cfg["row"]]
    if missing:
        raise ParamError(f"{cfg['src']}: 'row' leaves out 8/9 instances {missing}")
    dmp = {pl.inst: pl for pl in prescaler.placements(top, lib, dmp_names, lay["src"])}
    extra = {}
    for e in cfg["extra"]:
        if e["cell"] not in reg:
            raise ParamError(f"{cfg['src']}: extra '{e['inst']}': no slice '{e['cell']}'")
        s = reg[e["cell"]]
        sig = [pn for pn in s.circuit().ports if pn not in (*SUPPLIES, BIAS)]
        if set(e["nets"]) != set(sig):
            raise ParamError(f"{cfg['src']}: extra '{e['inst']}' ({e['cell']}) must connect exactly {sig}, "
                             f"got {sorted(e['nets'])}")
        extra[e["inst"]] = Placement(e["inst"], s, dict(e["nets"]))
    seq = []
    for r in cfg["row"]:
        if r in dmp:
            seq.append(dmp[r])
        elif r in extra:
            seq.append(extra[r])
        else:
            raise ParamError(f"{cfg['src']}: 'row' names '{r}': neither an 8/9 row entry nor an extra")
    unused = set(extra) - set(cfg["row"])
    if unused:
        raise ParamError(f"{cfg['src']}: extras {sorted(unused)} are not in 'row'")
    # the tap policy (as psg.assemble / psg.build.with_taps): a tap at both ends and wherever the
    # tapless run would grow past the template's max_tapless_run
    tap = reg["psg_tap"]
    out, run, k = [Placement("XTAP0", tap, {})], 0.0, 1
    for pl in seq:
        if pl.slice.tapless and run + pl.slice.width > t.max_tapless_run + 1e-9:
            out.append(Placement(f"XTAP{k}", tap, {}))
            k, run = k + 1, 0.0
        out.append(pl)
        run = run + pl.slice.width if pl.slice.tapless else 0.0
    out.append(Placement(f"XTAP{k}", tap, {}, mirrored=True))
    used = {pl.slice.name for pl in out}
    if used != set(reg):
        raise ParamError(f"{cfg['src']}: the row leaves out row cells {sorted(set(reg) - used)}")
    ports = [pn for pn in top.ports if pn not in SUPPLIES]
    return out, ports, top


# ---- generated design files -------------------------------------------------------------------

def _vname(inst: str) -> str:
    return inst if inst.startswith("X") else f"X{inst}"


def verilog(cfg: dict, row: list[Placement], dmp_ports: list[str]) -> str:
    """The block's Verilog. Our instances carry (* keep *) (synthesis would drop a cell whose outputs
    it cannot see used, and taps/fill have none); their supply and bias pins are Liberty pg_pins,
    so they are not in the netlist: VDD/VSS join through the power grid, VBN is put on the bias
    pins by the floorplan hook."""
    c = cfg["counter"]
    n = int(c["bits"])
    ins = [pn for pn in dmp_ports if pn in ("CLK", "CLKB", "MODE")]
    outs = [pn for pn in dmp_ports if pn not in ins and pn != BIAS]
    extra_out = [k for k, v in cfg["ports"].items() if v == "output"]
    lines = [f"// {cfg['name']}: generated by psg/block.py from {Path(cfg['src']).name} (do not edit)",
             f"module {cfg['name']} ({', '.join([*ins, c['reset_n'], *outs, *extra_out, c['out'], BIAS])});",
             f"  input {', '.join([*ins, c['reset_n']])};",
             f"  output {', '.join([*outs, *extra_out])};",
             f"  output [{n - 1}:0] {c['out']};",
             f"  inout {BIAS};  // bias reference current in; reaches the slices' bias pins by the floorplan hook"]
    ports = set(ins) | set(outs) | set(extra_out) | {BIAS}
    nets = sorted({v for pl in row for k, v in pl.nets.items() if k not in (*SUPPLIES, BIAS)} - ports)
    if nets:
        lines.append(f"  wire {', '.join(nets)};")
    for pl in row:
        conns = [f".{k}({v})" for k, v in pl.nets.items() if k not in (*SUPPLIES, BIAS)]
        lines.append(f"  (* keep *) {pl.slice.name} {_vname(pl.inst)} ({', '.join(conns)});")
    lines += [f"  reg [{n - 1}:0] cnt;",
              f"  always @(posedge {c['clock']} or negedge {c['reset_n']})",
              f"    if (!{c['reset_n']}) cnt <= {n}'d0; else cnt <= cnt + {n}'d1;",
              f"  assign {c['out']} = cnt;", "endmodule", ""]
    return "\n".join(lines)


def _tcl_num(v: float) -> str:
    return repr(float(v)) if not isinstance(v, int) else str(v)


def sdc(cfg: dict, row: list[Placement]) -> str:
    """The block's SDC, from params/block.yaml `constraints` (read by ORFS and by each corner's STA).
    Derates are per corner: each corner's STA script (sta_script) sets its own after reading this file; here
    the strictest of them, for the flow's repairs."""
    c = cfg["counter"]
    k: Constraints = cfg["constraints"]
    drv = [pl for pl in row if any(v == c["clock"] and k2 in ("OUT", "Q") for k2, v in pl.nets.items())]
    if len(drv) != 1:
        raise ParamError(f"{cfg['src']}: counter clock '{c['clock']}' must be driven by one slice output")
    pin = next(k2 for k2, v in drv[0].nets.items() if v == c["clock"])
    n = _tcl_num
    return "\n".join([
        f"# {cfg['name']}: generated by psg/block.py from {Path(cfg['src']).name} `constraints` (do not edit).",
        "# The counter runs on the CML->CMOS converter output. Units as the Liberty files (checked here):",
        "set_units -time ns -capacitance pF",
        f"create_clock -name cclk -period {n(k.clock_period_ns)} [get_pins {_vname(drv[0].inst)}/{pin}]",
        f"set_clock_uncertainty -setup {n(k.uncertainty_setup_ns)} [get_clocks cclk]",
        f"set_clock_uncertainty -hold {n(k.uncertainty_hold_ns)} [get_clocks cclk]",
        f"set_input_delay {n(k.input_delay_ns)} -clock cclk [get_ports {c['reset_n']}]",
        f"set_output_delay {n(k.output_delay_ns)} -clock cclk [get_ports {c['out']}*]",
        f"set_input_transition {n(k.input_transition_ns)} [all_inputs]",
        f"set_load {n(k.output_load_pf)} [all_outputs]",
        f"set_max_transition {n(k.max_transition_ns)} [current_design]",
        f"set_max_capacitance {n(k.max_capacitance_pf)} [current_design]",
        f"set_max_fanout {k.max_fanout} [current_design]",
        "# the strictest derates of the corners, for the flow's own repairs (it optimizes every corner at once);",
        "# each corner's STA script sets that corner's own after reading this file",
        f"set_timing_derate -early {n(min(d.early for d in k.derate.values()))}",
        f"set_timing_derate -late {n(max(d.late for d in k.derate.values()))}", ""])


def post_pdn(x0: float, y0: float, width: float, height: float) -> str:
    """POST_PDN Tcl: no power-grid via over the slice row. The platform grid drops Metal1..TopMetal1
    via stacks wherever a TopMetal1 strap crosses a followpin rail; over a slice they would land
    on its own Metal2..Metal5 wiring (shorts, spacing errors). The slices' rails still join the
    grid: they are the followpin rails themselves, which run on to kit cells and the core ring."""
    return f"""# generated by psg/block.py
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set rx1 [expr round({x0:.4f}*$dbu)]; set rx2 [expr round({x0 + width:.4f}*$dbu)]
set ry1 [expr round({y0 - 0.22:.4f}*$dbu)]; set ry2 [expr round({y0 + height + 0.22:.4f}*$dbu)]
set k 0
set doomed {{}}
foreach name {{VDD VSS}} {{
  set net [$block findNet $name]
  foreach sw [$net getSWires] {{
    foreach b [$sw getWires] {{
      # keep the rails (Metal1 followpins) and the straps above Metal5; drop vias and the
      # Metal2..Metal5 patches the grid adds around them
      if {{![$b isVia] && [lsearch {{Metal1 TopMetal1 TopMetal2}} [[$b getTechLayer] getName]] >= 0}} {{ continue }}
      if {{[$b xMax] <= $rx1 || [$b xMin] >= $rx2 || [$b yMax] <= $ry1 || [$b yMin] >= $ry2}} {{ continue }}
      lappend doomed $b
    }}
  }}
}}
# destroyed after the walk: destroying while walking a wire's boxes skips some
foreach b $doomed {{ odb::dbSBox_destroy $b; incr k }}
puts "psg: removed $k power-grid vias and via patches over the slice row"
"""


def hooks(cfg: dict, row: list[Placement], x0: float, y0: float,
          bias: tuple[float, float]) -> tuple[str, str]:
    """(PRE_FLOORPLAN, POST_FLOORPLAN) Tcl. BIAS: the bias track's y extent in a slice."""
    ours = " ".join(_vname(pl.inst) for pl in row)
    pre = f"""# generated by psg/block.py: our slices and the nets among them are left as drawn
set block [ord::get_db_block]
set ours {{{ours}}}
# the bias: the port VBN onto every slice's VBN pin (a Liberty pg_pin, so not in the netlist);
# the pins abut along the row (the Metal3 track edge to edge), the router joins the port to them
set vbn [$block findNet {BIAS}]
if {{$vbn == "NULL"}} {{ error "psg: no net {BIAS}" }}
foreach name $ours {{
  set inst [$block findInst $name]
  if {{$inst == "NULL"}} {{ error "psg: instance $name missing after synthesis" }}
  set it [$inst findITerm {BIAS}]
  if {{$it != "NULL"}} {{ $it connect $vbn }}
}}
$vbn setDoNotTouch 1
# supplies first (a dont_touch instance is skipped by the platform's global_connect)
add_global_connection -net VDD -pin_pattern {{^VDD$}} -power
add_global_connection -net VSS -pin_pattern {{^VSS$}} -ground
global_connect
foreach name $ours {{
  set inst [$block findInst $name]
  if {{$inst == "NULL"}} {{ error "psg: instance $name missing after synthesis" }}
  $inst setDoNotTouch 1
}}
# a net whose every instance pin is on one of our slices is a CML (or converter) net: no buffer,
# no resizing. Nets reaching kit cells (the converter output clocking the counter) stay free.
foreach net [$block getNets] {{
  set all 1
  foreach it [$net getITerms] {{
    if {{![string match psg_* [[[$it getInst] getMaster] getName]]}} {{ set all 0 }}
  }}
  if {{$all && [llength [$net getITerms]] > 0}} {{ $net setDoNotTouch 1 }}
}}
"""
    lines = ["# generated by psg/block.py: the slice row, left to right, FIRM on an even (R0) row so",
             "# every slice's VSS|VDD|VSS rails lie on the kit rows' rails",
             "set block [ord::get_db_block]", "set dbu [$block getDefUnits]"]
    x = x0
    for pl in row:
        orient = "MY" if pl.mirrored else "R0"
        lines.append(f"set inst [$block findInst {_vname(pl.inst)}]; $inst setOrient {orient}; "
                     f"$inst setLocation [expr round({x:.4f}*$dbu)] [expr round({y0:.4f}*$dbu)]; "
                     f"$inst setPlacementStatus FIRM")
        x = round(x + pl.slice.width, 4)
    # the bias track leaves the row on its own layer: a Metal3 wire from the first tap's track
    # edge (it runs edge to edge through every slice) to the die edge, where the port VBN sits.
    # VBN is a special net: the router neither routes it nor puts anything over this wire.
    lines += [
        "set vbn [$block findNet VBN]",
        "set m3 [[$block getTech] findLayer Metal3]",
        f"set y1 [expr round({y0 + bias[0]:.4f}*$dbu)]; set y2 [expr round({y0 + bias[1]:.4f}*$dbu)]",
        f"set xr [expr round({x0:.4f}*$dbu) + round(0.2*$dbu)]",
        "set sw [odb::dbSWire_create $vbn ROUTED]",
        "odb::dbSBox_create $sw $m3 0 $y1 $xr $y2 STRIPE",
        "$vbn setSpecial",
        "foreach it [$vbn getITerms] { $it setSpecial }",
        "set bt [$block findBTerm VBN]",
        "set bp [odb::dbBPin_create $bt]",
        "odb::dbBox_create $bp $m3 0 $y1 [expr round(0.5*$dbu)] $y2",
        "$bp setPlacementStatus FIRM",
    ]
    return pre, "\n".join(lines) + "\n"


def bias_track(row: list[Placement]) -> tuple[float, float]:
    """The VBN pin's y extent, read from the committed LEF of the first slice (the tap)."""
    lef = (LIB / "lef" / f"{row[0].slice.name}.lef").read_text()
    m = re.search(rf"PIN {BIAS}\b.*?RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", lef, re.S)
    if not m:
        raise ParamError(f"{row[0].slice.name}.lef has no {BIAS} pin")
    return float(m.group(2)), float(m.group(4))


def floorplan(cfg: dict, row: list[Placement]) -> dict:
    from .template import load as load_template
    t = load_template()
    f = cfg["floorplan"]
    site_w, row_h = t.pitch, t.height / 2
    width = sum(pl.slice.width for pl in row)
    core_w = math.ceil(width / site_w + 2 * f["side_sites"]) * site_w
    nrows = int(f["rows_below"]) + 2 + int(f["rows_above"])
    core_h = nrows * row_h
    m = f["core_margin_um"]
    mx = math.ceil(m / site_w) * site_w
    my = math.ceil(m / row_h) * row_h
    core = (mx, my, mx + core_w, my + core_h)
    die = (0, 0, core[2] + mx, core[3] + my)
    return {"die": die, "core": core, "row_x": mx + f["side_sites"] * site_w,
            "row_y": my + int(f["rows_below"]) * row_h, "row_width": round(width, 4)}


def config_mk(cfg: dict, out: Path, fp: dict, gds: Path, row: list[Placement]) -> str:
    lefs = sorted({str(LIB / "lef" / f"{pl.slice.name}.lef") for pl in row})
    libs = {k: LIB / "liberty" / f"psg_{v}.lib" for k, v in CORNERS.items()}
    r = lambda v: " ".join(f"{x:.2f}" for x in v)  # noqa: E731
    lines = [f"# generated by psg/block.py from {Path(cfg['src']).name}",
             "export PLATFORM = ihp-sg13g2",
             f"export DESIGN_NAME = {cfg['name']}", f"export DESIGN_NICKNAME = {cfg['name']}",
             f"export VERILOG_FILES = {out / (cfg['name'] + '.v')}",
             f"export SDC_FILE = {out / (cfg['name'] + '.sdc')}",
             f"export ADDITIONAL_LEFS = {' '.join(lefs)}",
             f"export ADDITIONAL_GDS = {gds}",
             f"export ADDITIONAL_TYP_LIBS = {libs['typ']}",
             f"export ADDITIONAL_SLOW_LIBS = {libs['slow']}",
             f"export ADDITIONAL_FAST_LIBS = {libs['fast']}"]
    lines += ["# the flow's timing repairs at every corner the block is signed off at (each with its Liberty files),",
              "# not at typ alone: measured, a block repaired at typ alone missed hold at fast",
              f"export CORNERS = {' '.join(CORNERS)}",
              "# our cells are instanced, never picked by synthesis or the resizer",
              "export DONT_USE_CELLS += psg_*",
              f"export DIE_AREA = {r(fp['die'])}", f"export CORE_AREA = {r(fp['core'])}",
              f"export PLACE_DENSITY = {cfg['floorplan']['place_density']}",
              "# fill cells alone (the kit's decap cells break M1.b next to other cells)",
              "export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2",
              f"export PRE_FLOORPLAN_TCL = {out / 'hooks' / 'pre_floorplan.tcl'}",
              f"export POST_FLOORPLAN_TCL = {out / 'hooks' / 'post_floorplan.tcl'}",
              f"export POST_PDN_TCL = {out / 'hooks' / 'post_pdn.tcl'}", ""]
    return "\n".join(lines)


# ---- the LVS reference: the routed netlist with every cell's schematic -------------------------

def with_body_pins(circs: list[Circuit]) -> list[Circuit]:
    """Library-cell schematics: every circuit holding devices (directly or below) gets body pins
    VNB (NMOS bulk) and VPB (PMOS bulk) in place of its bulk connections to VSS / VDD. A bulk
    on any other net is refused (it would not be a tapless cell's body)."""
    by = {c.name: c for c in circs}
    has = {}

    def holds(name: str) -> bool:
        if name not in has:
            c = by[name]
            has[name] = bool(c.devices or c.resistors) or any(holds(i.subckt) for i in c.instances if i.subckt in by)
        return has[name]

    out = []
    for c in circs:
        if not holds(c.name):
            out.append(c)
            continue
        devs = []
        for d in c.devices:
            pin, rail = BODY[d.kind]
            if d.b != rail:
                raise ParamError(f"{c.name}: device {d.name} has its bulk on {d.b}, not {rail}")
            devs.append(Mos(d.name, d.kind, d.d, d.g, d.s, pin, d.w, d.l, d.ng, d.m))
        res = []
        for r in c.resistors:         # poly resistors sit in the NWell band: the PMOS body
            pin, rail = BODY["pmos"]
            if r.bulk != rail:
                raise ParamError(f"{c.name}: resistor {r.name} has its bulk on {r.bulk}, not {rail}")
            res.append(dataclasses.replace(r, bulk=pin))
        insts = [Instance(i.name, i.subckt, (*i.nets, "VNB", "VPB")) if i.subckt in by and holds(i.subckt)
                 else i for i in c.instances]
        out.append(Circuit(c.name, [*c.ports, "VNB", "VPB"], devs, insts,
                           (c.comment + "; " if c.comment else "") + "body pins VNB/VPB (tapless library cell)",
                           resistors=res))
    return out


def parse_verilog(text: str) -> tuple[str, list[str], list[tuple[str, str, dict]], dict]:
    """A structural netlist as OpenROAD writes it: (module, ports bit-blasted, [(cell, inst, {pin: net})]).
    `assign a = b;` aliases are folded into the nets."""
    text = re.sub(r"//.*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))
    ident = r"(\\\S+\s|[A-Za-z_][\w$]*(?:\[\d+\])?)"
    m = re.search(r"module\s+(\w+)\s*\((.*?)\);", text, re.S)
    name = m.group(1)
    body = text[m.end():text.index("endmodule")]
    widths = {}
    for kind, rng, names in re.findall(r"\b(input|output|inout)\s*(\[\d+:\d+\])?\s*([^;]+);", body):
        for nm in names.split(","):
            nm = nm.strip()
            if rng:
                a, b = map(int, rng[1:-1].split(":"))
                widths[nm] = [f"{nm}[{i}]" for i in range(min(a, b), max(a, b) + 1)]
            else:
                widths[nm] = [nm]
    ports = []
    for nm in (x.strip() for x in m.group(2).split(",")):
        ports += widths.get(nm, [nm])
    alias = {}
    for a, b in re.findall(rf"assign\s+{ident}\s*=\s*{ident}\s*;", body):
        alias[_clean(a)] = _clean(b)
    insts = []
    for cell, inst, conns in re.findall(rf"(\w+)\s+{ident}\s*\(((?:\s*\.\w+\s*\([^)]*\)\s*,?)*)\s*\)\s*;", body):
        if cell in ("module", "input", "output", "inout", "wire", "assign"):
            continue
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^)]*)\)", conns):
            net = _clean(net)
            if net:
                pins[pin] = net
        insts.append((cell, _clean(inst), pins))
    return name, ports, insts, alias


def _clean(n: str) -> str:
    n = n.strip()
    if n.startswith("\\"):
        n = n[1:].strip()
    return n


def kit_subckts(names: set[str]) -> tuple[str, dict[str, list[str]]]:
    """The kit CDL's subcircuits NAMES (read at run time, written into build/ only) and their ports."""
    text = KIT_CDL.read_text()
    out, ports = [], {}
    for m in re.finditer(r"^\.SUBCKT\s+(\S+)([^\n]*)\n(.*?)^\.ENDS", text, re.S | re.M | re.I):
        if m.group(1) in names:
            out.append(m.group(0))
            ports[m.group(1)] = m.group(2).split()
    return "\n".join(out) + "\n", ports


def block_cdl(v_text: str) -> tuple[str, dict]:
    """CDL of the routed block (6_final.v): top subcircuit with the instances, our cells'
    parameter-written schematics with body pins, the kit cells' from the kit CDL."""
    from .cells import registry
    reg = registry()
    top, ports, insts, alias = parse_verilog(v_text)
    ours = {c for c, _, _ in insts if c in reg}
    kit = {c for c, _, _ in insts if c not in reg}
    kit_text, kit_ports = kit_subckts(kit)
    unknown = kit - set(kit_ports)
    if unknown:
        raise ParamError(f"cells in the routed netlist with no schematic: {sorted(unknown)}")
    # each slice is drawn as one flat cell, so its schematic is flattened too (a slice built from
    # two latches would otherwise hold instances of a latch that is also a cell of its own here)
    from .slicegen import flat_circuit
    circs = with_body_pins([flat_circuit(reg[c]) for c in sorted(ours)])
    our_ports = {c.name: c.ports for c in circs}
    fixed = {"VDD": "VDD", "VSS": "VSS", "VPB": "VDD", "VNB": "VSS", BIAS: BIAS}
    lines = []
    n_open = 0
    for cell, inst, pins in insts:
        plist = our_ports[cell] if cell in reg else kit_ports[cell]
        nets = []
        for pn in plist:
            if pn in pins:
                net = alias.get(pins[pn], pins[pn])
            elif pn in fixed and (cell in reg or pn in SUPPLIES):
                net = fixed[pn]
            else:
                n_open += 1
                net = f"nc_{n_open}"
            nets.append(net)
        lines.append(f"X{re.sub(r'[^A-Za-z0-9_]', '_', inst)} {' '.join(nets)} {cell}")
    allp = [*ports, *(s for s in SUPPLIES if s not in ports)]
    text = ("* " + top + ": LVS reference written by psg/block.py from the routed netlist (6_final.v);\n"
            "* our cells from parameters (body pins VNB/VPB), kit cells from the kit CDL\n"
            + netlist.render(circs, "cdl") + "\n" + kit_text +
            f"\n.SUBCKT {top} {' '.join(allp)}\n" + "\n".join(lines) + f"\n.ENDS {top}\n")
    return text, {"instances": len(insts), "ours": sum(1 for c, _, _ in insts if c in reg),
                  "kit": sum(1 for c, _, _ in insts if c not in reg)}


# ---- timing per corner -------------------------------------------------------------------------

def spef_path(out: Path, name: str, corner: str) -> Path:
    return out / f"{name}_{corner}.spef"


def rcx_script(res: Path, out: Path, name: str, corner: str, cons: Constraints) -> str:
    """OpenRCX on the routed block with CORNER's rules file: that corner's SPEF."""
    return "\n".join([
        f"# {name}: generated by psg/block.py: parasitics of corner {corner} (rules from params `rc_rules`)",
        f"read_db {res / '6_final.odb'}",
        "define_process_corner -ext_model_index 0 X",
        f"extract_parasitics -ext_model_file {cons.rules_file(corner)}",
        f"write_spef {spef_path(out, name, corner)}",
        "exit", ""])


def sta_script(res: Path, out: Path, name: str, corner: str, cons: Constraints) -> str:
    """OpenSTA at CORNER: the corner's Liberty files, the block's SDC, the corner's derates and SPEF; prints
    the worst setup/hold slack (s) and the count of max slew / capacitance / fanout violations."""
    suffix = CORNERS[corner]
    kit_lib = paths.KIT / "libs.ref" / "sg13g2_stdcell" / "lib"
    d = cons.derate[corner]
    return "\n".join([
        f"# {name}: generated by psg/block.py: STA at corner {corner} (derates from params `derate`)",
        f"read_liberty {kit_lib / f'sg13g2_stdcell_{suffix}.lib'}",
        f"read_liberty {LIB / 'liberty' / f'psg_{suffix}.lib'}",
        f"read_db {res / '6_final.odb'}",
        f"read_sdc {out / (name + '.sdc')}",
        "set_propagated_clock [all_clocks]",
        f"set_timing_derate -early {_tcl_num(d.early)}",
        f"set_timing_derate -late {_tcl_num(d.late)}",
        f"read_spef {spef_path(out, name, corner)}",
        "puts \"PSG setup [sta::worst_slack_cmd max]\"",
        "puts \"PSG hold [sta::worst_slack_cmd min]\"",
        "# the violators into the log; this report also sets up the fanout check that",
        "# sta::max_fanout_violation_count needs (called first, it crashes this OpenROAD)",
        "report_check_types -max_slew -max_capacitance -max_fanout -violators",
        *(f"puts \"PSG {kind} [sta::{kind}_violation_count]\"" for kind in LIMIT_KINDS),
        "exit", ""])


def sta_corners(res: Path, name: str, out: Path, cons: Constraints | None = None) -> dict:
    """Per corner: OpenRCX on the routed 6_final.odb with the corner's rules file (its own SPEF), then
    OpenROAD's STA with that SPEF and the corner's derates: worst setup/hold slack and the design-rule
    violation counts. Anything missing (Liberty, rules file, routed database, SPEF, a line of the STA output)
    is an error of that corner, never a figure."""
    cons = cons or load()["constraints"]
    res_out = {}
    for corner, suffix in CORNERS.items():
        ours = LIB / "liberty" / f"psg_{suffix}.lib"
        if not ours.exists():
            res_out[corner] = {"error": f"no Liberty {ours}: STA not run"}
            continue
        rules = cons.rules_file(corner)
        if not rules.is_file():
            res_out[corner] = {"error": f"no OpenRCX rules file {rules}: no SPEF, STA not run"}
            continue
        if not (res / "6_final.odb").exists():
            res_out[corner] = {"error": f"no {res / '6_final.odb'}: no SPEF, STA not run"}
            continue
        spef = spef_path(out, name, corner)
        spef.unlink(missing_ok=True)               # never a SPEF of an earlier run
        rcx = out / f"rcx_{corner}.tcl"
        rcx.write_text(rcx_script(res, out, name, corner, cons))
        p = guards.run(["openroad", "-no_splash", "-exit", str(rcx)], f"OpenRCX ({corner})",
                       guards.load().openroad_sta_s, capture_output=True, text=True)
        (out / f"rcx_{corner}.log").write_text(p.stdout + p.stderr)
        if p.returncode != 0 or not spef.is_file() or "*D_NET" not in spef.read_text():
            res_out[corner] = {"error": f"no SPEF {spef} from OpenRCX (exit {p.returncode}, "
                                        f"{out / f'rcx_{corner}.log'}): STA not run"}
            continue
        script = out / f"sta_{corner}.tcl"
        script.write_text(sta_script(res, out, name, corner, cons))
        p = guards.run(["openroad", "-no_splash", "-exit", str(script)], f"OpenROAD STA ({corner})",
                       guards.load().openroad_sta_s, capture_output=True, text=True)
        (out / f"sta_{corner}.log").write_text(p.stdout + p.stderr)
        try:
            got = parse_sta(p.stdout, out / f"sta_{corner}.log")
            got.update(parse_checks(p.stdout, out / f"sta_{corner}.log"))
            got["spef"] = str(spef)
            got["rc_rules"] = rules.name
            res_out[corner] = got
        except StaError as exc:
            res_out[corner] = {"error": f"{exc} (exit {p.returncode})"}
    return res_out


class StaError(RuntimeError):
    """OpenROAD's STA output gave no usable slack."""


# OpenSTA's worst slack of a clock with no constrained path: INF, printed as 1e+30 (or inf); no number of
# that size is a slack, so it is no verdict
_NO_PATH_S = 1e20


def parse_sta(text: str, where: Path | str = "") -> dict:
    """{setup_ns, hold_ns} from the lines `PSG setup <s>` and `PSG hold <s>` the STA script prints
    (worst_slack_cmd answers in seconds). A line missing, twice, not a number, NaN or infinite (no
    constrained path) is a StaError naming it."""
    out = {}
    for what in ("setup", "hold"):
        hits = re.findall(rf"^PSG {what} (\S*)\s*$", text, re.M)
        if len(hits) != 1:
            raise StaError(f"{where}: {len(hits)} 'PSG {what}' lines in the STA output (one expected)")
        try:
            v = float(hits[0])
        except ValueError:
            raise StaError(f"{where}: unparsed {what} slack {hits[0]!r}") from None
        if not math.isfinite(v) or abs(v) >= _NO_PATH_S:
            raise StaError(f"{where}: {what} slack {hits[0]} is no slack (no constrained path?)")
        out[f"{what}_ns"] = round(v * 1e9, 3)
    return out


def judge_slack(slack: dict, limits: dict) -> dict:
    """The block's timing verdict: every corner of CORNERS has a setup and a hold slack, each at least
    its limit (params/block.yaml `slack_min_ns`). A corner missing, or one whose STA gave no slack (no
    Liberty, unparsed output), fails it with a problem line."""
    problems = []
    for corner in CORNERS:
        v = slack.get(corner)
        if not isinstance(v, dict):
            problems.append(f"{corner}: no STA result")
            continue
        if "error" in v:
            problems.append(f"{corner}: {v['error']}")
            continue
        for what in ("setup", "hold"):
            got = v.get(f"{what}_ns")
            if isinstance(got, bool) or not isinstance(got, (int, float)) or not math.isfinite(got):
                problems.append(f"{corner}: no {what} slack")
            elif got < limits[what]:
                problems.append(f"{corner}: {what} slack {got:g} ns < {limits[what]:g} ns")
    return {"limits_ns": dict(limits), "pass": not problems, "problems": problems}


def parse_checks(text: str, where: Path | str = "") -> dict:
    """{max_slew, max_capacitance, max_fanout: violation count} from the lines `PSG <kind> <n>` the STA
    script prints. A line missing, twice, or not a whole number >= 0 is a StaError naming it."""
    out = {}
    for kind in LIMIT_KINDS:
        hits = re.findall(rf"^PSG {kind} (\S*)\s*$", text, re.M)
        if len(hits) != 1:
            raise StaError(f"{where}: {len(hits)} 'PSG {kind}' lines in the STA output (one expected)")
        if not re.fullmatch(r"\d+", hits[0]):
            raise StaError(f"{where}: unparsed {kind} violation count {hits[0]!r}")
        out[kind] = int(hits[0])
    return out


def judge_limits(result: dict) -> dict:
    """The block's design-rule verdict: every corner of CORNERS has its three violation counts (max slew,
    capacitance, fanout against params/block.yaml `constraints`) and each is 0. A corner missing, its STA
    in error, or a count missing fails it with a problem line."""
    problems = []
    for corner in CORNERS:
        v = result.get(corner)
        if not isinstance(v, dict):
            problems.append(f"{corner}: no STA result")
            continue
        if "error" in v:
            problems.append(f"{corner}: {v['error']}")
            continue
        for kind in LIMIT_KINDS:
            got = v.get(kind)
            if isinstance(got, bool) or not isinstance(got, int) or got < 0:
                problems.append(f"{corner}: no {kind} violation count")
            elif got > 0:
                problems.append(f"{corner}: {got} {kind} violation{'s' if got > 1 else ''}")
    return {"pass": not problems, "problems": problems}


# ---- the run -----------------------------------------------------------------------------------

def generate(cfg: dict, out: Path) -> dict:
    from . import layout
    from .cells import registry
    from .draw import new_layout
    from .template import load as load_template
    row, dmp_ports, _ = row_placements(cfg)
    fp = floorplan(cfg, row)
    out.mkdir(parents=True, exist_ok=True)
    (out / "hooks").mkdir(exist_ok=True)
    t = load_template()
    ly = new_layout()
    for s in registry().values():
        layout.slice_cell(ly, s, t)
    gds = out / "psg_cells.gds"
    ly.write(str(gds))
    (out / f"{cfg['name']}.v").write_text(verilog(cfg, row, dmp_ports))
    (out / f"{cfg['name']}.sdc").write_text(sdc(cfg, row))
    pre, post = hooks(cfg, row, fp["row_x"], fp["row_y"], bias_track(row))
    (out / "hooks" / "pre_floorplan.tcl").write_text(pre)
    (out / "hooks" / "post_floorplan.tcl").write_text(post)
    (out / "hooks" / "post_pdn.tcl").write_text(post_pdn(fp["row_x"], fp["row_y"], fp["row_width"], t.height))
    (out / "config.mk").write_text(config_mk(cfg, out, fp, gds, row))
    return {"row": row, "floorplan": fp}


def run_orfs(cfg: dict, out: Path, jobs: int) -> tuple[Path, float]:
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    paths.require_file(flow / "Makefile", "OpenROAD-flow-scripts ($FLOW_HOME/Makefile)")
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    env = dict(os.environ, PDK="ihp-sg13g2")
    t0 = time.time()
    cmd = ["make", "-f", str(flow / "Makefile"), f"DESIGN_CONFIG={out / 'config.mk'}",
           f"WORK_HOME={work}", f"NUM_CORES={jobs}"]
    with open(out / "orfs.log", "w") as log:
        p = guards.run(cmd, "OpenROAD-flow-scripts (make)", guards.load().orfs_s, stdout=log,
                       stderr=subprocess.STDOUT, env=env, cwd=out)
    res = work / "results" / "ihp-sg13g2" / cfg["name"] / "base"
    if p.returncode != 0 or not (res / "6_final.gds").exists():
        tail = "\n".join((out / "orfs.log").read_text().splitlines()[-20:])
        raise RuntimeError(f"ORFS failed (exit {p.returncode}); see {out / 'orfs.log'}:\n{tail}")
    return res, time.time() - t0


def circuit_status(lvsdb: Path) -> dict[str, str]:
    """Each circuit pair of the LVS cross-reference and its status (Match, NoMatch, Skipped, ...)."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    out = {}
    for cp in lvs.xref().each_circuit_pair():
        a, b = cp.first(), cp.second()
        out[(a or b).name] = str(cp.status()).split(".")[-1]
    return out


def lvs_block(gds: Path, v_text: str, name: str, run_dir: Path) -> dict:
    from .verify import lvs
    text, info = block_cdl(v_text)
    run_dir.mkdir(parents=True, exist_ok=True)
    cdl = run_dir.parent / (run_dir.name + ".cdl")
    cdl.write_text(text)
    r = lvs.run(gds, cdl, name, run_dir, implicit_nets="VSS")
    r.update(info)
    return judge(r)


def judge(r: dict) -> dict:
    """The block LVS verdict on a kit-LVS result (psg.verify.lvs.run): the cross-reference matches,
    the script says PASS (it adds the strict top-port check), and the extraction logged nothing.
    The last one matters with --implicit_nets=VSS: a cell whose two VSS rails are not joined in the
    block is only reported as a 'Must-connect subnets of VSS' warning in the .lvsdb's log, which the
    kit script neither counts nor prints (measured: such a row otherwise matches)."""
    import klayout.db as db
    lvsdb = db.LayoutVsSchematic()
    lvsdb.read(str(r["report"]))
    r["extraction_log"] = [f"{e.severity}: {e.message}" for e in lvsdb.each_log_entry()
                           if str(e.severity) in ("Warning", "Error")]
    r["circuit_status"] = circuit_status(Path(r["report"]))
    r["pass"] = bool(r["match"]) and bool(r["log_says_pass"]) and not r["extraction_log"]
    return r


def report_table(rep: dict) -> str:
    sl = rep.get("slack", {})
    corners = "; ".join(f"{c}: setup {v['setup_ns']} / hold {v['hold_ns']} ns" if "setup_ns" in v
                        else f"{c}: {v.get('error', 'no result')}" for c, v in sl.items())
    tm = rep.get("timing")
    if tm:
        corners += (f" (limits setup ≥ {tm['limits_ns']['setup']:g} / hold ≥ {tm['limits_ns']['hold']:g} ns: "
                    + ("met" if tm["pass"] else "FAIL: " + "; ".join(tm["problems"])) + ")")
    lim = rep.get("limits")
    drc_rules = "; ".join(f"{c}: " + ", ".join(f"{k} {v[k]}" for k in LIMIT_KINDS) if all(k in v for k in LIMIT_KINDS)
                          else f"{c}: {v.get('error', 'no result')}" for c, v in sl.items())
    if lim:
        drc_rules += " (" + ("none: met" if lim["pass"] else "FAIL: " + "; ".join(lim["problems"])) + ")"
    rc = "; ".join(f"{c}: {v['rc_rules']}" for c, v in sl.items() if "rc_rules" in v)
    cells = ", ".join(f"{k} ×{v}" for k, v in sorted(rep["cells_used"].items()))
    rows = [("cells used (ours)", cells),
            ("kit cells", f"{rep['kit_instances']} instances"),
            ("area", f"die {rep['die_um'][0]} × {rep['die_um'][1]} µm, core {rep['core_um'][0]} × "
                     f"{rep['core_um'][1]} µm, slice row {rep['row_width_um']} × 7.56 µm"),
            ("worst slack (cclk, routed, each corner's own SPEF)", corners),
            ("max slew / capacitance / fanout violations", drc_rules),
            ("OpenRCX rules per corner", rc),
            ("kit DRC (--no_density)", f"{rep['drc']['errors']} errors {rep['drc']['by_rule'] or ''}"),
            ("kit LVS (deep, hierarchical)", ("match" if rep["lvs"]["pass"] else "NO MATCH") +
             f", {rep['lvs']['circuits']} circuits"),
            ("time", f"ORFS {rep['seconds']['orfs']} s, DRC {rep['seconds']['drc']} s, LVS "
                     f"{rep['seconds']['lvs']} s, total {rep['seconds']['total']} s")]
    return "\n".join(["| what | result |", "|---|---|"] + [f"| {a} | {b} |" for a, b in rows])


def build(params: Path | None = None, out: Path | None = None, jobs: int = 2) -> dict:
    from .verify import drc
    t0 = time.time()
    cfg = load(params)
    for suffix in CORNERS.values():     # the STA reads them after routing: a missing one stops the run first
        paths.require_file(LIB / "liberty" / f"psg_{suffix}.lib", f"Liberty psg_{suffix}.lib (make liberty)")
    out = Path(out or paths.BUILD / "block")
    gen = generate(cfg, out)
    res, t_orfs = run_orfs(cfg, out, jobs)
    gds = res / "6_final.gds"
    v_text = (res / "6_final.v").read_text()
    rep: dict = {"block": cfg["name"], "params": cfg["src"], "gds": str(gds)}
    _, _, insts, _ = parse_verilog(v_text)
    from .cells import registry
    reg = registry()
    used: dict = {}
    for c, _, _ in insts:
        if c in reg:
            used[c] = used.get(c, 0) + 1
    rep["cells_used"] = used
    rep["all_row_cells"] = set(used) == set(reg)
    rep["kit_instances"] = sum(1 for c, _, _ in insts if c not in reg)
    fp = gen["floorplan"]
    rep["die_um"] = [round(fp["die"][2], 2), round(fp["die"][3], 2)]
    rep["core_um"] = [round(fp["core"][2] - fp["core"][0], 2), round(fp["core"][3] - fp["core"][1], 2)]
    rep["row_width_um"] = fp["row_width"]
    t1 = time.time()
    rep["drc"] = drc.run(gds, cfg["name"], out / "drc", threads=jobs)
    rep["drc"]["pass"] = rep["drc"]["errors"] == 0
    t2 = time.time()
    rep["lvs"] = lvs_block(gds, v_text, cfg["name"], out / "lvs")
    t3 = time.time()
    rep["slack"] = sta_corners(res, cfg["name"], out, cfg["constraints"])
    rep["timing"] = judge_slack(rep["slack"], cfg["slack_min_ns"])
    rep["limits"] = judge_limits(rep["slack"])
    rep["constraints"] = dataclasses.asdict(cfg["constraints"])
    rep["seconds"] = {"orfs": round(t_orfs), "drc": round(t2 - t1), "lvs": round(t3 - t2),
                      "total": round(time.time() - t0)}
    rep["pass"] = (rep["drc"]["pass"] and rep["lvs"]["pass"] and rep["all_row_cells"] and rep["timing"]["pass"]
                   and rep["limits"]["pass"])
    (out / "report.json").write_text(json.dumps(rep, indent=2) + "\n")
    table = report_table(rep)
    (out / "report.md").write_text(f"# {cfg['name']}: OpenROAD block with every row cell\n\n{table}\n")
    return rep


@paths.runs_on_kit
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m psg.block", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--params", type=Path, default=None)
    ap.add_argument("--out", type=Path, default=None)
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args(argv)
    problems = paths.check_environment()
    for tool in ("openroad", "yosys"):
        if shutil.which(tool) is None:
            problems.append(f"required tool '{tool}' not found on PATH")
    if problems:
        for p in problems:
            print(f"error: {p}", file=sys.stderr)
        return 2
    try:
        rep = build(args.params, args.out, args.jobs)
    except (ParamError, paths.MissingTool) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    print(report_table(rep))
    for pr in rep["timing"]["problems"]:
        print(f"error: timing: {pr}", file=sys.stderr)
    for pr in rep["limits"]["problems"]:
        print(f"error: design rules: {pr}", file=sys.stderr)
    return 0 if rep["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
