"""The divide-by-P/P+1 prescaler as one row of abutted slices, from one parameter file.

params/dmp8_9.yaml: `circuit:` (schematic, psg/circuits/dmp.py) and `layout:` (slice order).
The block schematic is the parameter-derived DMP plus the bias mirror slice that makes VBN; the
layout places the slices of its instances in the given order and routes the block nets over them.
"""
from __future__ import annotations

import copy
import json
import threading
from pathlib import Path

from . import assemble, cpus, paths, provenance
from .assemble import Placement
from .cells import registry
from .circuits import clock_rx, ctrl_window, dmp, load_leaves, swallow
from .netlist import Circuit, Instance
from .params import ParamError, get, load_yaml
from .template import Template

MIRROR = "psg_bias_mirror"
# a schematic instance drawn as several slices: (suffix, slice, slice port -> instance port)
SPLIT = {
    ctrl_window.NAME: [
        ("_ON", "psg_win_ff", {"D": "CTL", "DB": "CTLB", "CK": "CLK", "CKB": "CLKB", "Q": "ON", "QB": "ONB",
                               "S": "ONS", "SB": "ONSB"}),
        ("_OFF", "psg_win_ff", {"D": "ONS", "DB": "ONSB", "CK": "CLK", "CKB": "CLKB", "Q": "OFF", "QB": "OFFB",
                                    "S": "OFFS", "SB": "OFFSB"}),
    ],
    # the tracking path (circuit.design: tracking): its window as five slices (S1, S2, the select
    # flip-flop's master, slave and drivers); internal nets keep their flattened names (CW_S1, CW_FSEL_M)
    swallow.WINDOW: [
        ("_S1", swallow.SYNC_FF, {"D": "CTL", "DB": "CTLB", "CK": "KW", "CKB": "KWB", "Q": "S1", "QB": "S1B"}),
        ("_S2", swallow.SYNC_FF, {"D": "S1", "DB": "S1B", "CK": "KW", "CKB": "KWB", "Q": "S2", "QB": "S2B"}),
        ("_FM", swallow.AND_LATCH, {"A": "S1", "AB": "S1B", "B": "S2", "BB": "S2B", "CK": "KWB", "CKB": "KW",
                                    "Q": "FSEL_M", "QB": "FSEL_MB"}),
        ("_FS", swallow.SLAVE_LATCH, {"D": "FSEL_M", "DB": "FSEL_MB", "CK": "KW", "CKB": "KWB", "Q": "FSEL_Q",
                                      "QB": "FSEL_QB"}),
        ("_FO", swallow.SEL_OUT, {"Q": "FSEL_Q", "QB": "FSEL_QB", "SEL": "SEL", "SELB": "SELB"}),
    ],
    # the clock receiver as its two halves (each side's window tap makes the other phase's window clock)
    clock_rx.NAME: [
        ("_A", clock_rx.HALF, {"CIN": "CLK", "K": "K", "KWX": "KWB"}),
        ("_B", clock_rx.HALF, {"CIN": "CLKB", "K": "KB", "KWX": "KW"}),
    ],
}
LAYOUT_KEYS = {"row", "input_rate", "port_clearance"}
CIRCUIT_KEYS = {"name", "modulus", "biased_stages", "bench", "targets", "must_fmax_ghz", "paper", "design", "swallow",
                "swallow_path", "sizes", "pair", "sizes_path", "pair_path"}


def load(path: Path | None = None) -> tuple[dict, dict, dict]:
    """(leaf params, circuit section, layout section); every key checked, unknown keys refused."""
    path = Path(path or paths.PARAMS / "dmp8_9.yaml")
    raw = load_yaml(path)
    for k in raw:
        if k not in ("circuit", "layout"):
            raise ParamError(f"{path}: unknown key '{k}'")
    d = dmp.load_dmp(path)
    for k in d:
        if k not in CIRCUIT_KEYS:
            raise ParamError(f"{path}: unknown key 'circuit.{k}'")
    lay = get(raw, "layout", dict, src=path)
    for k in lay:
        if k not in LAYOUT_KEYS:
            raise ParamError(f"{path}: unknown key 'layout.{k}'")
    row = get(lay, "row", list, src=path)
    mod = get(d, "modulus", list, src=f"{path}: circuit")
    # the tracking path's chain (params/swallow.yaml chain) has two biased stages, d2 and d4
    n_biased = 2 if d["design"] in ("tracking", "cml") else len(d["biased_stages"])
    p_div = 2 ** (1 + n_biased)
    if len(mod) != 2 or any(not isinstance(m, int) or isinstance(m, bool) for m in mod) or mod[1] != mod[0] + 1:
        raise ParamError(f"{path}: 'circuit.modulus' must be two integers P, P+1, got {mod!r}")
    if mod[0] != p_div:
        raise ParamError(f"{path}: 'circuit.modulus' {mod[0]}/{mod[1]} cannot be made by this structure: the "
                         f"full-speed ÷2 and {n_biased} biased ÷2 stages give "
                         f"{p_div}/{p_div + 1}")
    from .verify import speed
    speed.load_spec(d["bench"], str(path))
    ir = get(lay, "input_rate", dict, src=path)
    slices = get(ir, "slices", list, src=f"{path}: layout")
    budget = get(ir, "budget_ff", src=f"{path}: layout", positive=True)
    unknown = set(ir) - {"slices", "budget_ff", "swallow_nets", "swallow_budget_ff"}
    if unknown:
        raise ParamError(f"{path}: unknown key(s) {sorted(unknown)} in 'layout.input_rate'")
    net_budgets = {}
    if "swallow_nets" in ir:
        sw = get(ir, "swallow_nets", list, src=f"{path}: layout")
        sb = get(ir, "swallow_budget_ff", src=f"{path}: layout", positive=True)
        if any(not isinstance(n, str) for n in sw):
            raise ParamError(f"{path}: 'layout.input_rate.swallow_nets' must list net names, got {sw!r}")
        net_budgets = {n: sb for n in sw}
    for s in slices:
        if not isinstance(s, str):
            raise ParamError(f"{path}: 'layout.input_rate.slices' entries must be slice names, got {s!r}")
    clear = lay.get("port_clearance", 0)
    if not isinstance(clear, int) or isinstance(clear, bool) or clear < 0:
        raise ParamError(f"{path}: 'layout.port_clearance' must be an integer >= 0 (free Metal5 tracks each side "
                         f"of a port's track), got {clear!r}")
    return load_leaves(), d, {"row": row, "src": str(path),
                              "input_rate": {"slices": slices, "budget_ff": budget, "net_budgets": net_budgets},
                              "port_clearance": clear}


def block_schematic(p: dict, d: dict) -> list[Circuit]:
    """DMP subcircuits + the block: the DMP instances and the bias mirror on VBN."""
    if d.get("design") == "tracking":
        sq = swallow.load(d["swallow_path"])
        if sq.name != d["name"]:
            raise ParamError(f"{d['swallow_path']}: 'circuit.name' {sq.name} differs from the block's {d['name']}")
        circs = swallow.circuits(sq, p)
    elif d.get("design") == "cml":
        from .circuits import dmp_cml
        circs = dmp_cml.circuits(p, d)
    else:
        circs = dmp.circuits(p, d)
    top = copy.deepcopy(circs[-1])
    top.instances.append(Instance("BM", MIRROR, ("VBN", "BM_IOUT", "VDD", "VSS")))
    top.comment += "; bias mirror slice makes VBN from the reference current into VBN"
    reg = registry()
    return circs[:-1] + [reg[MIRROR].circuit(), top]


def placements(top: Circuit, lib: dict, row: list[str], src: str, tracking: bool = False,
               cml: bool = False) -> list[Placement]:
    """The slices of ROW (TRACKING: the tracking swallow path's slices too, drawn only when asked; CML: the CML
    template's)."""
    reg = registry(tracking=tracking, cml=cml)
    inst = {i.name: i for i in top.instances}
    names = set()
    out = []
    for entry in row:
        base = entry
        for name, parts in ((i.name, SPLIT.get(i.subckt)) for i in top.instances):
            for suffix, _, _ in parts or []:
                if entry == name + suffix:
                    base = name
        if base not in inst:
            raise ParamError(f"{src}: 'layout.row' names '{entry}', not an instance of {top.name} "
                             f"({sorted(inst)})")
        names.add(entry)
        i = inst[base]
        ports = dict(zip(lib[i.subckt].ports, i.nets))
        if i.subckt in SPLIT:
            part = [pt for pt in SPLIT[i.subckt] if base + pt[0] == entry]
            if not part:
                raise ParamError(f"{src}: '{entry}': {i.subckt} is placed as "
                                 f"{[base + s for s, _, _ in SPLIT[i.subckt]]}")
            _, slice_name, pmap = part[0]
            # a net inside the split instance (between its slices) is named after the instance
            nets = {sp: ports.get(ip, f"{base}_{ip}") for sp, ip in pmap.items()}
        else:
            slice_name = i.subckt
            nets = dict(ports)
        if slice_name not in reg:
            raise ParamError(f"no slice for {slice_name} (instance {entry})")
        out.append(Placement(entry, reg[slice_name], nets))
    expected = set()
    for i in top.instances:
        expected |= {i.name + s for s, _, _ in SPLIT[i.subckt]} if i.subckt in SPLIT else {i.name}
    missing = expected - names
    if missing:
        raise ParamError(f"{src}: 'layout.row' leaves out {sorted(missing)}")
    return out


def build_layout(t: Template, p: dict, d: dict, lay: dict):
    """The assembled row (hierarchical)."""
    circs = block_schematic(p, d)
    lib = {c.name: c for c in circs}
    top = circs[-1]
    row = placements(top, lib, lay["row"], lay["src"], tracking=d.get("design") == "tracking",
                     cml=d.get("design") == "cml")
    reg = registry()
    ly, cell, width = assemble.assemble(top.name, t, row, top.ports, reg["psg_tap"],
                                        port_clearance=lay.get("port_clearance", 0))
    return ly, cell, width, circs, row


# ---- the build: views, checks, extracted count ------------------------------------------------

def count_run(p: dict, d: dict, netlist: Path, subckt: list[str], corner: str, f_ghz: float,
              workdir: Path, vamp: float | None = None) -> dict:
    """The 8/9 count on a block netlist (extracted or not): MODE low for settle+count Fout periods,
    then high; counts of Clk cycles per Fout period, select pulse widths d, supply current.
    VAMP: clock amplitude per side (V), the stated clock_in.vamp unless given."""
    import time

    from .circuits.sim import corners, count_times, count_waves, dmp_checks
    from . import spice
    select = dmp.select_nets(d)
    probes = [n.lower() for n in (("SEL", "SELB") if select == ("SEL", "SELB") else ("ON", "ONB", "OFF", "OFFB"))]
    from .benches import render_bench
    c = corners()[corner]
    b = d["bench"]
    T = 1e-9 / f_ghz
    t_mode, tstop = count_times(b, T)
    node = {"CLK": "clk", "CLKB": "clkb", "MODE": "mode", "FOUT": "fout", "FOUTB": "foutb", "VBN": "vbn",
            "VDD": "vdd", "VSS": "0"}
    ports = [node.get(pn, f"nc_{pn.lower()}") for pn in subckt[1:]]
    missing = {"CLK", "CLKB", "MODE", "FOUT", "VBN", "VDD", "VSS"} - set(subckt[1:])
    if missing:
        raise ParamError(f"{netlist}: block subckt lacks ports {sorted(missing)}")
    amp = p["clock_in"]["vamp"] if vamp is None else vamp
    stem = f"count_{corner}_{f_ghz:g}g" + ("" if vamp is None else f"_a{amp:g}")
    deck = render_bench("dmp_block_count.sp.j2", title=stem, corner=c, netlist=str(Path(netlist).resolve()),
                        vcm=p["clock_in"]["vcm"], vamp=amp, f_ghz=f_ghz, t_mode=t_mode,
                        mode_high=c["vdd"], iref_ua=p["biased"]["iref_ua"],
                        ports=ports, subckt=subckt[0], load_ff=b["load_ff"], tstep=T / b["steps_per_clk"],
                        tstop=tstop, wave=f"{stem}.txt", probes=probes)
    t0 = time.time()
    meas = spice.run(deck, workdir, stem, timeout=3600)
    # both supply measures first: a measure ngspice did not give stops the run (never a NaN in a report)
    ivdd = {k: spice.measured(meas, k, Path(workdir) / f"{stem}.log") for k in ("ivdd_avg", "ivdd_avg9")}
    w = spice.read_wrdata(Path(workdir) / f"{stem}.txt")
    x = count_waves(w, T, c["vdd"], t_mode, tstop, b, select)
    r = {"corner": corner, "f_ghz": f_ghz, "vamp_v": amp, "period_ps": round(T * 1e12, 1),
         "counts_mode_low": x["low"], "counts_mode_high": x["high"],
         "select_widths_ps": [round((e - a) * 1e12, 1) for a, e in x["spans"]],
         "hold_min_diff_v": [round(v, 3) for v in x["hold_min"]],
         "ivdd_ma_mode_low": round(-ivdd["ivdd_avg"] * 1e3, 3),
         "ivdd_ma_mode_high": round(-ivdd["ivdd_avg9"] * 1e3, 3),
         "sim_s": round(time.time() - t0, 1)}
    r.update(dmp_checks(r, b["count_fout_periods"]))
    return r


def build(params_path: Path | None = None, corners_freqs: dict | None = None, jobs: int = 2,
          checks: tuple[str, ...] = ("drc", "lvs", "qa", "pex", "sim"), out_root: Path | None = None) -> dict:
    """Generate and verify the block; everything lands in build/<name>/ only when generation worked
    (a staging folder is moved into place), and report.json records each measured result."""
    import json
    import time
    from concurrent.futures import ThreadPoolExecutor

    import klayout.db as db

    from . import netlist
    from .context import staged
    from .slicegen import flat_circuit
    from .cells.base import Slice
    from .template import load as load_template
    from .verify import drc, lvs, pex, qa
    t0 = time.time()
    t = load_template()
    p, d, lay = load(params_path)                 # every key checked before anything is written
    ly, cell, width, circs, row = build_layout(t, p, d, lay)
    unplaced = set(lay["input_rate"]["slices"]) - {r.inst for r in row}
    if unplaced:
        raise ParamError(f"{lay['src']}: 'layout.input_rate.slices' names {sorted(unplaced)}, not in 'layout.row'")
    name = cell.name
    root = Path(out_root or paths.BUILD)
    out = root / name
    with staged(out) as stage:
        ly.write(str(stage / f"{name}.gds"))
        clips = _slice_clips(ly, cell, row, t, stage / "clips")
        flatten_block(ly, cell, row)
        ly.write(str(stage / f"{name}_flat.gds"))
        (stage / f"{name}.cdl").write_text(netlist.render(circs, "cdl"))
        (stage / f"{name}.spice").write_text(netlist.render(circs, "spice"))
    clips = {i: (out / "clips" / g.name, sl) for i, (g, sl) in clips.items()}
    flat = out / f"{name}_flat.gds"
    rep: dict = {"block": name, "params": lay["src"], "width_um": width, "height_um": t.height,
                 "area_um2": round(width * t.height, 2), "row": [r.inst for r in row]}

    def step(msg):
        print(f"[{time.time() - t0:6.1f} s] {msg}", flush=True)
    if "drc" in checks:
        step("kit DRC")
        rep["drc"] = drc.run(flat, name, out / "drc", threads=jobs)
        rep["drc"]["pass"] = rep["drc"]["errors"] == 0
    if "lvs" in checks:
        step("kit LVS")
        # through a positional instance with the block's declared port order (psg/verify/lvs.py: signoff)
        rep["lvs"] = lvs.signoff(flat, out / f"{name}.cdl", name, next(c for c in circs if c.name == name).ports,
                                 out / "lvs")
        rep["lvs"]["pass"] = bool(rep["lvs"]["match"])
    if "qa" in checks:
        step("QA: bias track over the block")
        lib = {c.name: c for c in circs}
        block = Slice(name, width, False, lambda c, t: None, lambda: lib[name], subcircuits=lambda: circs[:-1])
        # the all-CML 8/9: VBN is routed like a signal over the row (no continuous track): checked by its label
        spec = qa.spec_for(block, t, circuit=flat_circuit(block),
                           routed_bias=("VBN",) if d.get("design") == "cml" else ())
        rep["qa_bias_track"] = qa.run("bias_track", flat, name, spec, out / "qa_bias_track")
    if "qa" in checks:
        step(f"QA: pair symmetry of {len(clips)} slices as placed in the block")
        rep["qa_pair_symmetry"] = {"pass": bool(clips), "slices": {}}   # no slice checked is no verdict
        for inst, (gds, sl) in clips.items():
            pairs = [{k: v for k, v in pr.items() if k in ("name", "nets", "by", "route", "why")}
                     for pr in sl.pairs()]
            uniq = list({(tuple(pr["nets"]), pr["by"]): pr for pr in pairs}.values())
            spec = qa.spec_for(sl, t, pairs=uniq)
            r = qa.run("pair_symmetry", gds, gds.stem, spec, out / "qa_pair_symmetry" / inst)
            rep["qa_pair_symmetry"]["slices"][inst] = {"pass": r["pass"], "violations": r["violations"][:5]}
            rep["qa_pair_symmetry"]["pass"] &= r["pass"]
    if "pex" in checks:
        step("Magic RC extraction")
        rep["pex"] = pex.run(flat, name, out / "pex", mode="rc")
        rep["pex"]["pass"] = rep["pex"]["devices"] > 0
    if "caps" in checks and "pex" in checks:
        from .circuits.sim import corners
        from .verify import parasitics
        step("capacitance of the input-rate nets (extracted wire + coupling, device junctions at tt)")
        ir = lay["input_rate"]
        rep["parasitics"] = parasitics.table(Path(rep["pex"]["netlist"]), rep["pex"]["subckt"], corners()["tt"],
                                             p["clock_in"], p["biased"]["iref_ua"], out / "caps", row,
                                             ir["slices"], ir["budget_ff"], ir.get("net_budgets"))
        (out / "parasitics.md").write_text(parasitics.report_md(rep["parasitics"], name, "tt"))
    if "sim" in checks and "pex" in checks:
        freqs = corners_freqs or d["bench"]["freqs_ghz_extracted"]
        runs = [(c, f) for c, fs in freqs.items() for f in fs]
        step(f"ngspice on the extracted netlist: {len(runs)} runs {runs}")

        def one(cf):
            c, f = cf
            r = count_run(p, d, Path(rep["pex"]["netlist"]), rep["pex"]["subckt"], c, f, out / "sim" / f"{c}_{f:g}g")
            step(f"  {c} {f:g} GHz: mode 0 {r['counts_mode_low']}, mode 1 {r['counts_mode_high']}, "
                 f"d/T {[round(x / r['period_ps'], 2) for x in r['select_widths_ps']][:4]}, "
                 f"{r['ivdd_ma_mode_high']} mA -> {'pass' if r['pass'] else 'FAIL'}")
            return r
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
            rep["count"] = list(ex.map(one, runs))
    if "speed" in checks and "pex" in checks:
        from .circuits.sim import corners
        from .verify import speed
        spec = speed.load_spec(d["bench"], lay["src"])
        netl, sub = Path(rep["pex"]["netlist"]), rep["pex"]["subckt"]

        def point(c, f, amp):
            tag = f"{c}_{f:g}g" + ("" if amp is None else f"_a{amp:g}")
            return count_run(p, d, netl, sub, c, f, out / "speed" / tag, vamp=amp)
        step(f"benchmark: maximum input frequency at {', '.join(spec.corners)}, sensitivity at {spec.sens_corner}, "
             f"{spec.reduced_amplitude:g} × clock amplitude")
        rep["speed"] = speed.run(point, spec, p["clock_in"]["vamp"], d["bench"]["extracted_must_pass_ghz"], jobs,
                                 {c: corners()[c]["vdd"] for c in spec.corners}, log=step)
        speed.plot_sensitivity(rep["speed"], out / "sensitivity.png")
    upto, floor = d["bench"]["extracted_must_pass_ghz"], d["bench"]["extracted_from_ghz"]
    rep["function_upto_ghz"], rep["function_from_ghz"] = upto, floor
    rep.update(verdict(rep, checks))
    rep["seconds"] = round(time.time() - t0, 1)
    (out / "report.json").write_text(json.dumps(rep, indent=2) + "\n")
    (out / "report.md").write_text(report_md(rep) + "\n")
    return rep


# the report sections each asked check writes: a check asked for whose section is missing has no verdict
SIGNOFF_SECTIONS = {"drc": ("drc",), "lvs": ("lvs",), "qa": ("qa_bias_track", "qa_pair_symmetry"), "pex": ("pex",)}


def verdict(rep: dict, checks: tuple[str, ...]) -> dict:
    """signoff_pass, function_pass, parasitics_pass, pass and problems of a build's report, judging every
    check that was asked for (CHECKS) and nothing else; what was not asked is None (not run), never a pass.

    The claim (function_pass): every swept point from bench.extracted_from_ghz up to
    bench.extracted_must_pass_ghz counts right (higher points are the sweep that finds the maximum, lower
    ones are shown). The count asked for with no point in that range counted is no verdict: a failure.
    The budget (parasitics_pass): every input-rate net within its budget (psg/verify/parasitics.py)."""
    from . import verdicts
    out: dict = {"problems": []}
    keys = [k for c in checks for k in SIGNOFF_SECTIONS.get(c, ())]
    if keys:
        out["signoff_pass"], pr = verdicts.judge(rep, keys)
        out["problems"] += pr
    else:
        out["signoff_pass"] = None
    out["function_pass"] = None
    if "sim" in checks and "pex" in checks:
        upto, floor = rep["function_upto_ghz"], rep["function_from_ghz"]
        claimed = [r for r in rep.get("count", []) if floor <= r["f_ghz"] <= upto.get(r["corner"], 0)]
        bad = [f"{r['corner']} {r['f_ghz']:g} GHz" for r in claimed if r.get("pass") is not True]
        out["function_pass"] = bool(claimed) and not bad
        if not claimed:
            out["problems"].append(f"count: no point from {floor:g} GHz up to the claimed {upto} was counted")
        out["problems"] += [f"count: {b} does not count right" for b in bad]
    out["parasitics_pass"] = None
    if "caps" in checks and "pex" in checks:
        ok, pr = verdicts.judge(rep, ("parasitics",))
        out["parasitics_pass"] = ok
        out["problems"] += pr + [f"parasitics: {m}" for m in rep.get("parasitics", {}).get("problems", [])]
    judged = [out[k] for k in ("signoff_pass", "function_pass", "parasitics_pass") if out[k] is not None]
    out["pass"] = bool(judged) and all(judged)
    if not judged:
        out["problems"].append("no check was judged")
    return out


# ---- one signed-off, extracted default block per process, shared by its readers -----------------------
SHARED_CHECKS = ("drc", "lvs", "qa", "pex")
_shared: dict = {}
_shared_lock = threading.Lock()


def shared_build(out_root: Path, jobs: int = 1) -> dict:
    """The default block (params/dmp8_9.yaml) built, through kit DRC, kit LVS and QA, and Magic RC
    extracted once per process into OUT_ROOT: make test's sign-off, its extracted count and the faults planted
    in the block (tests/test_damage.py) read this one run (each test worker has its own)."""
    key = str(Path(out_root).resolve())
    with _shared_lock:
        if key not in _shared:
            _shared[key] = build(checks=SHARED_CHECKS, out_root=Path(out_root), jobs=jobs)
        return _shared[key]


def shared_count(rep: dict, corner: str, f_ghz: float) -> dict:
    """count_run on a shared_build's extracted netlist, once per (netlist, corner, frequency) and process."""
    key = (rep["pex"]["netlist"], corner, float(f_ghz))
    with _shared_lock:
        if key in _shared:
            return _shared[key]
    p, d, _ = load()
    r = count_run(p, d, Path(rep["pex"]["netlist"]), rep["pex"]["subckt"], corner, f_ghz,
                  Path(rep["pex"]["netlist"]).parent.parent / "sim" / f"{corner}_{f_ghz:g}g")
    with _shared_lock:
        return _shared.setdefault(key, r)


def _slice_clips(ly, cell, row, t, folder: Path) -> dict:
    """Each differential slice as placed in the block (with the block's wiring over it), cut out
    and moved to the origin, for the pair-symmetry deck."""
    import klayout.db as db
    folder.mkdir(parents=True, exist_ok=True)
    out = {}
    for pl in row:
        sl = pl.slice
        if not sl.pairs or not sl.pairs() or pl.mirrored:
            continue
        box = db.DBox(pl.x, -0.5, pl.x + sl.width, t.height + 0.5).to_itype(ly.dbu)
        clip_ly = db.Layout()
        clip_ly.dbu = ly.dbu
        for li in ly.layer_indexes():
            clip_ly.layer(ly.get_info(li))
        idx = ly.clip_into(cell.cell_index(), clip_ly, box)
        clip = clip_ly.cell(idx)
        clip.flatten(-1, True)
        clip.name = f"{pl.inst}_clip"
        clip.transform(db.DTrans(-pl.x, 0))
        gds = folder / f"{clip.name}.gds"
        clip_ly.write(str(gds), db.SaveLayoutOptions())
        out[pl.inst] = (gds, sl)
    return out


def flatten_block(ly, cell, row) -> None:
    """Flatten the row for the kit decks and Magic, keeping only block-level labels."""
    cell.flatten(-1, True)
    _scope_labels(ly, cell, row)


def scoped_name(inst: str, net: str) -> str:
    """Block-level name of a slice-internal net ('MASTER.nt' in FS -> 'FS_MASTER_nt')."""
    return f"{inst}_{net}".replace(".", "_")


def _scope_labels(ly, cell, row) -> None:
    """In the flattened block a slice's port labels are dropped (Q in FS and Q in B2 are different
    nets; block nets carry their Metal5 labels; a port no other slice shares takes its block net's
    name) and its internal labels are renamed INST_net, so
    extraction can never merge two nets by name and every internal net keeps a name the
    parasitics report can find. Supplies and the bias keep theirs."""
    from . import tech
    keep = {"VDD", "VSS", "VBN"}
    spans = [(pl.x, pl.x + pl.slice.width, pl) for pl in row]
    users: dict[str, int] = {}
    for pl in row:
        for net in set(pl.nets.values()):
            users[net] = users.get(net, 0) + 1
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4"):
        li = ly.layer(*tech.layer(f"{layer}.text"))
        shapes = cell.shapes(li)
        for sh in list(shapes.each()):
            if not sh.is_text() or sh.text_string in keep:
                continue
            x = sh.dtext.x
            owner = [pl for x0, x1, pl in spans if x0 <= x <= x1]
            name = None
            if len(owner) == 1:
                pl = owner[0]
                if sh.text_string not in pl.nets:
                    name = scoped_name(pl.inst, sh.text_string)
                elif users[pl.nets[sh.text_string]] == 1:   # a port no other slice shares (X2M)
                    name = pl.nets[sh.text_string]
            if name:
                t = sh.dtext
                t.string = name
                shapes.replace(sh, t)
            else:
                shapes.erase(sh)


def report_md(rep: dict) -> str:
    L = [f"# {rep['block']} (from {Path(rep['params']).name})", "",
         f"Area {rep['width_um']} × {rep['height_um']} µm = {rep['area_um2']} µm²; slices: {' '.join(rep['row'])}", "",
         "| check | result |", "|---|---|"]
    if "drc" in rep:
        L.append(f"| kit DRC (--no_density) | {rep['drc']['errors']} errors {rep['drc']['by_rule'] or ''} |")
    if "lvs" in rep:
        L.append(f"| kit LVS vs parameter schematic | {'match' if rep['lvs']['match'] else 'MISMATCH'} |")
    if "qa_bias_track" in rep:
        L.append(f"| QA bias track | {'clean' if rep['qa_bias_track']['pass'] else 'FAIL'} |")
    if "qa_pair_symmetry" in rep:
        bad = [i for i, r in rep["qa_pair_symmetry"]["slices"].items() if not r["pass"]]
        L.append(f"| QA pair symmetry ({len(rep['qa_pair_symmetry']['slices'])} slices as placed) | "
                 f"{'clean' if not bad else 'FAIL: ' + ', '.join(bad)} |")
    if "pex" in rep:
        L.append(f"| Magic RC extraction | {rep['pex']['devices']} devices, {rep['pex']['resistors']} R, "
                 f"{rep['pex']['capacitors']} C |")
    if "parasitics" in rep:
        pz = rep["parasitics"]
        over = [r for r in pz["nets"] if not r["within_budget"]]
        found = [r for r in pz["nets"] if not r.get("absent")]
        worst = max(found, key=lambda r: r["total_ff"]) if found else None
        L.append(f"| input-rate nets ≤ {pz['budget_ff']:g} fF (parasitics.md) | {len(pz['nets']) - len(over)} of "
                 f"{len(pz['nets'])} within; " + (f"worst {worst['net']} {worst['total_ff']} fF" if worst else "none")
                 + "".join(f"; {m}" for m in pz.get("problems", [])) + " |")
    if rep.get("count"):
        L += ["", "Extracted netlist, ngspice (counts of Clk cycles per Fout period after settling):", "",
              "| corner | f (GHz) | mode 0 counts | mode 1 counts | d / T | min abs(L-LB) in hold (V) | "
              "I(VDD) mA (mode 1) | verdict |",
              "|---|---|---|---|---|---|---|---|"]
        for r in rep["count"]:
            dt = sorted({round(x / r["period_ps"], 2) for x in r["select_widths_ps"]})
            L.append(f"| {r['corner']} | {r['f_ghz']:g} | {_runs(r['counts_mode_low'])} | {_runs(r['counts_mode_high'])} | "
                     f"{dt[0] if dt else '-'}..{dt[-1] if dt else '-'} | "
                     f"{min(r['hold_min_diff_v'], default=float('nan')):.2f} | {r['ivdd_ma_mode_high']} | "
                     f"{'pass' if r['pass'] else 'FAIL'} |")
        L += fmax_table(rep)
    if rep.get("speed"):
        from .verify import speed
        d = dmp.load_dmp(rep["params"])
        goal = d.get("targets", {}).get("fmax_ghz", {})
        must = d.get("must_fmax_ghz", {})
        L += speed.report_md(rep["speed"], {c: f"≥ {must.get(c, '-')} (goal {goal.get(c, '-')})" for c in rep["speed"]["fmax"]})
    said = {None: "not run", True: "PASS", False: "FAIL"}
    fn = said[rep.get("function_pass")]
    budget = "" if rep.get("parasitics_pass") is None else f"; input-rate budget: {said[rep['parasitics_pass']]}"
    L += ["", f"Sign-off (DRC, LVS, QA, extraction): {said[rep.get('signoff_pass')]}; "
              f"extracted 8/9 count from {rep.get('function_from_ghz', 0):g} GHz up to {', '.join(f'{c} {f:g} GHz' for c, f in rep.get('function_upto_ghz', {}).items())}: "
              f"{fn}{budget} ({rep['seconds']} s)"]
    L += [f"- {pr}" for pr in rep.get("problems", [])]
    return "\n".join(L)


def fmax_table(rep: dict) -> list[str]:
    """Maximum input frequency per corner (every lower swept point passing too), its supply, beside
    the schematic-level figure (build/circuits/results.json, make characterize), the targets and
    the paper."""
    import json
    from .circuits.sim import corners, max_passing_ghz
    d = dmp.load_dmp(rep["params"])
    tg, pp = d.get("targets", {}), d.get("paper", {})
    sch = {}
    res = paths.BUILD / "circuits" / "results.json"
    if res.exists():
        for r in json.loads(res.read_text()):
            if r.get("what") == "dmp":
                sch.setdefault(r["corner"], []).append(r)
    floor = d["bench"]["extracted_from_ghz"]
    L = ["", f"Maximum input frequency (both modes count right there and at every lower swept point down to "
             f"{floor:g} GHz):", "",
         "| corner | extracted max (GHz) | I(VDD) there (mA) | power (mW) | schematic max (GHz) | target (GHz) |",
         "|---|---|---|---|---|---|"]
    for c in sorted({r["corner"] for r in rep["count"]}, key=["tt", "ss", "ff"].index):
        rows = [r for r in rep["count"] if r["corner"] == c and r["f_ghz"] >= floor]
        f_best = max_passing_ghz(rows)          # the least over clock amplitudes where one frequency has several
        best = max((r for r in rows if r["f_ghz"] == f_best), key=lambda r: r["ivdd_ma_mode_high"]) \
            if f_best is not None else None        # the larger supply of the runs there
        s_best = None
        for r in sorted(sch.get(c, []), key=lambda r: r["f_ghz"]):
            if not r.get("ok"):
                break
            s_best = r["f_ghz"]
        vdd = corners()[c]["vdd"]
        L.append(f"| {c} | {best['f_ghz'] if best else 'none'} | {best['ivdd_ma_mode_high'] if best else '-'} | "
                 f"{round(best['ivdd_ma_mode_high'] * vdd, 2) if best else '-'} | "
                 f"{s_best if s_best is not None else ('-' if not sch else 'none')} | "
                 f"{tg.get('fmax_ghz', {}).get(c, '-')} |")
    if pp:
        L += ["", f"Paper: {pp['fmax_ghz']} GHz at {pp['supply_ma']} mA from {pp['vdd']} V "
                  f"({round(pp['supply_ma'] * pp['vdd'], 1)} mW), {pp['process']}. Target supply at tt: "
                  f"≤ {tg.get('supply_ma_tt', '-')} mA at the maximum frequency."]
    if not sch:
        L.append("Schematic-level maxima: run `make characterize` (build/circuits/results.json).")
    return L


def _runs(xs: list[int]) -> str:
    if not xs:
        return "none"
    return ", ".join(f"{v}×{n}" for v, n in _rle(xs))


def _rle(xs):
    out = []
    for x in xs:
        if out and out[-1][0] == x:
            out[-1][1] += 1
        else:
            out.append([x, 1])
    return out


# the committed figures of make prescaler's benchmark on the default block (params/targets.yaml reads them)
BENCHMARK = paths.ROOT / "reports" / "benchmark.json"
BENCHMARK_CHECKS = ("drc", "lvs", "qa", "pex", "caps", "sim", "speed")
_COUNT_KEYS = ("corner", "f_ghz", "vamp_v", "pass", "counts_mode_low", "counts_mode_high", "holds", "d_ok",
               "ivdd_ma_mode_low", "ivdd_ma_mode_high", "sim_s")


def benchmark_summary(rep: dict, made_by: dict) -> dict:
    """What reports/benchmark.json keeps of a full make prescaler run: sign-off verdicts, the extracted
    counts, the benchmark and the input-rate nets' capacitance."""
    def count(r):
        return {k: r[k] for k in _COUNT_KEYS if k in r}

    def search(r):
        return {k: (count(v) if k == "at_fmax" and v else v) for k, v in r.items()}
    speed = dict(rep["speed"], fmax={c: search(r) for c, r in rep["speed"]["fmax"].items()})
    return {"made_by": made_by, "block": rep["block"], "width_um": rep["width_um"], "area_um2": rep["area_um2"],
            "signoff_pass": rep["signoff_pass"], "function_pass": rep["function_pass"],
            "count": [count(r) for r in rep["count"]], "speed": speed,
            "parasitics": {"nets": rep["parasitics"]["nets"]}}


@paths.runs_on_kit
def main(argv: list[str] | None = None) -> int:
    import argparse
    import sys
    ap = argparse.ArgumentParser(prog="python -m psg.prescaler", description=__doc__)
    ap.add_argument("--params", default=str(paths.PARAMS / "dmp8_9.yaml"), help="block parameter file")
    ap.add_argument("--jobs", type=int, default=cpus.available())
    ap.add_argument("--checks", default="drc,lvs,qa,pex,caps,sim,speed")
    ap.add_argument("--freqs", default="", help="corner:GHz,... for the extracted count, e.g. tt:1,tt:2,ss:1 "
                    "(default: circuit.bench.freqs_ghz_extracted)")
    a = ap.parse_args(argv)
    problems = paths.check_environment()
    if problems:
        for pr in problems:
            print(f"error: {pr}", file=sys.stderr)
        return 2
    freqs = None
    if a.freqs:
        freqs = {}
        for item in a.freqs.split(","):
            c, f = item.split(":")
            freqs.setdefault(c, []).append(float(f))
    # the sources as this run reads them, for the committed benchmark's made_by stamp
    made_by = provenance.stamp(("psg.prescaler",), provenance.command("psg.prescaler", argv))
    try:
        rep = build(Path(a.params), freqs, a.jobs, tuple(x for x in a.checks.split(",") if x))
    except ParamError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    print(report_md(rep))
    if Path(a.params).resolve() == (paths.PARAMS / "dmp8_9.yaml").resolve():   # the default block's reports
        built = paths.BUILD / rep["block"]
        if "parasitics" in rep:
            (paths.ROOT / "reports" / "parasitics.md").write_text((built / "parasitics.md").read_text())
        if "speed" in rep:
            import shutil
            (paths.ROOT / "reports" / "benchmark.md").write_text(
                "# Extracted 8/9 benchmark (generated by `make prescaler`)\n\n" + (built / "report.md").read_text()
                + "\n![input sensitivity](sensitivity_tt.png)\n")
            shutil.copy(built / "sensitivity.png", paths.ROOT / "reports" / "sensitivity_tt.png")
            if not a.freqs and set(BENCHMARK_CHECKS) <= set(a.checks.split(",")):
                # the committed figures the targets read, stamped with the sources that made them
                BENCHMARK.write_text(json.dumps(benchmark_summary(rep, made_by), indent=1) + "\n")
                print(f"wrote {BENCHMARK.relative_to(paths.ROOT)}")
    # exit status: every check asked for (sign-off, the claimed count, the input-rate budget) must pass
    for pr in rep["problems"]:
        print(f"error: {pr}", file=sys.stderr)
    return 0 if rep["pass"] else 1


if __name__ == "__main__":
    raise SystemExit(main())
