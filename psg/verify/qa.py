"""Project QA decks (qa/*.lydrc, the issue "Every leaf laid out on the template"): spec written from parameters, klayout run in batch.

    spec = spec_for(slice, template, pairs=[{"name": "in", "nets": ["D", "DB"], "by": "gate"}])
    r = run("bias_track", gds, top, spec, run_dir)      # {"pass", "violations", "notes", "seconds", ...}

Every layer number in the spec comes from psg.tech (the kit's sg13g2.lyp); the bias gate counts
come from the slice's schematic (psg.netlist.Circuit), never from the layout. The verdict needs
both the exit status and the deck's text report to agree.
"""
from __future__ import annotations

import json
import shutil
import subprocess
import time
from pathlib import Path

from .. import paths, tech
from ..netlist import Circuit
from ..template import Template

DECKS = ("bias_track", "pair_symmetry")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")
# compared inside the device window (PolyRes, SalBlock, EXTBlock, pSD: a poly resistor's body and implants)
SYM_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "PolyRes", "SalBlock", "EXTBlock", "pSD")
ROUTE_LAYERS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")   # compared over the whole net
PAIR_BY = ("gate", "drain", "res")    # 'res': poly resistors with a terminal on the net


class QaError(RuntimeError):
    """The deck could not give a verdict (bad input, no report, exit status and report disagree)."""


def _layers() -> dict[str, list[int]]:
    names = ["Activ", "GatPoly", "Cont", *SYM_LAYERS, *METALS, *VIAS] + [f"{m}.text" for m in METALS]
    names = list(dict.fromkeys(names))
    return {n: list(tech.layer(n)) for n in names}


def _connect() -> list[list[str]]:
    """The connect stack, bottom up: SD (Activ outside gates, derived in the deck) and GatPoly
    through Cont to Metal1, then MetalN - ViaN - MetalN+1."""
    out = [["Cont", "SD"], ["Cont", "GatPoly"], ["Cont", "Metal1"]]
    for i, v in enumerate(VIAS):
        out += [[METALS[i], v], [v, METALS[i + 1]]]
    return out


def bias_expectations(circ: Circuit, nets: tuple[str, ...]) -> tuple[dict[str, int], dict[str, bool]]:
    """From the schematic: gate fingers per bias net (sum of ng*m of devices gated by it) and
    whether the net may touch source/drain Activ (a device has drain or source on it)."""
    fingers = {n: sum(d.ng * d.m for d in circ.devices if d.g == n) for n in nets}
    sd = {n: any(n in (d.d, d.s) for d in circ.devices) for n in nets}
    return fingers, sd


def check_pairs(pairs: list[dict], circ: Circuit | None = None) -> list[dict]:
    out = []
    for p in pairs:
        if not isinstance(p, dict) or set(p) - {"name", "nets", "by", "route", "why"} or \
                not {"name", "nets", "by"} <= set(p):
            raise ValueError(f"pair entry needs name, nets, by (and optionally route, why): {p!r}")
        if "route" in p and (not isinstance(p["route"], bool) or (p["route"] is False and not p.get("why"))):
            raise ValueError(f"pair {p.get('name')!r}: 'route' must be true/false, and false needs a 'why'")
        if len(p["nets"]) != 2 or p["nets"][0] == p["nets"][1]:
            raise ValueError(f"pair {p['name']!r}: nets must be two different names, got {p['nets']!r}")
        if p["by"] not in PAIR_BY:
            raise ValueError(f"pair {p['name']!r}: 'by' must be one of {PAIR_BY}, got {p['by']!r}")
        if circ is not None:
            for n in p["nets"]:
                if n not in circ.nets():
                    raise ValueError(f"pair {p['name']!r}: net {n!r} not in schematic {circ.name}")
            for n in p["nets"]:
                if p["by"] == "res":
                    role = [r for r in circ.resistors if n in (r.a, r.b)]
                else:
                    role = [d for d in circ.devices if (d.g if p["by"] == "gate" else d.d) == n]
                if not role:
                    raise ValueError(f"pair {p['name']!r}: no device in {circ.name} has its {p['by']} on {n!r}")
        entry = {"name": str(p["name"]), "nets": [str(n) for n in p["nets"]], "by": p["by"]}
        if p.get("route") is False:
            entry.update(route=False, why=str(p["why"]))
        out.append(entry)
    return out


def spec_for(s, t: Template, pairs: list[dict] | None = None, margin: float = 0.5,
             circuit: Circuit | None = None, routed_bias: tuple[str, ...] = ()) -> dict:
    """The JSON spec of both decks for one slice (a psg.cells.base.Slice).

    pairs: per-cell pair description, e.g. [{"name": "in", "nets": ["D", "DB"], "by": "gate"},
    {"name": "load", "nets": ["Q", "QB"], "by": "drain"}, {"name": "rload", "nets": ["Q", "QB"],
    "by": "res"}]; checked against the schematic.
    margin: µm around the pair's Activ in which Activ/GatPoly/Cont/Metal1 must mirror.
    routed_bias: bias nets with no template track (a CML-template slice's VBN pin, or a block whose VBN is
    routed like a signal): the bias deck finds each by its label and checks rails, source/drain and gate
    fingers, not a track's placement. Given, they replace the template's tracks."""
    if circuit is None:                      # count devices inside subcircuits too
        from ..slicegen import flat_circuit
        circuit = flat_circuit(s)
    circ = circuit
    nets = tuple(routed_bias) or t.bias_nets
    fingers, sd = bias_expectations(circ, nets)
    tracks = [{"net": n, "y": None, "routed": True} for n in routed_bias] or \
        [{"net": n, "y": t.bias_track_y(n)} for n in t.bias_nets]
    return {
        "cell": s.name,
        "width": s.width,
        "height": t.height,
        "layers": _layers(),
        "connect": _connect(),
        "rails": [{"net": n, "layer": t.rail_layer, "y": t.rail_y(i), "width": t.rail_w}
                  for i, n in enumerate(t.rail_nets)],
        "bias": {"layer": t.bias_layer, "width": t.bias_w,
                 "tracks": tracks,
                 "gate_fingers": fingers, "sd_allowed": sd},
        "pairs": check_pairs(pairs or [], circ),
        "axis_x": round(s.width / 2, 4),
        "margin": margin,
        "sym_layers": list(SYM_LAYERS),
        "route_layers": list(ROUTE_LAYERS),
        "label_layers": list(METALS),
    }


def deck_path(deck: str) -> Path:
    if deck not in DECKS:
        raise ValueError(f"unknown QA deck {deck!r} (have {DECKS})")
    return paths.QA / f"{deck}.lydrc"


def parse_text(path: Path) -> dict:
    """The deck's text report: DECK, NOTE, VIOLATION lines and one RESULT line, last. A line of another kind,
    a short VIOLATION, a second RESULT, a line after it, or a FAIL count other than the violations listed
    is a QaError (an unparsed report is no verdict)."""
    path = Path(path)
    if not path.exists():
        raise QaError(f"{path}: QA text report not found")
    viol, notes, result = [], [], None
    for n, line in enumerate(path.read_text().splitlines(), 1):
        f = line.split("\t")
        if result is not None:
            raise QaError(f"{path}:{n}: a line after the RESULT line: {line[:80]!r}")
        if f[0] == "VIOLATION" and len(f) >= 3:
            viol.append({"check": f[1], "message": "\t".join(f[2:])})
        elif f[0] == "NOTE":
            notes.append("\t".join(f[1:]))
        elif f[0] == "RESULT" and f[1:] == ["PASS"] or f[0] == "RESULT" and len(f) == 3 and f[1] == "FAIL":
            result = f[1]
            if result == "FAIL" and f[2] != str(len(viol)):
                raise QaError(f"{path}:{n}: RESULT says FAIL {f[2]}, the report lists {len(viol)} violations")
        elif f[0] == "DECK" and len(f) >= 3 and n == 1:
            pass
        else:
            raise QaError(f"{path}:{n}: unparsed line {line[:80]!r}")
    return {"violations": viol, "notes": notes, "result": result}


def verdict(deck: str, text: Path, report: Path, exit_status: int) -> bool:
    """True when the deck's run is clean. Both reports must be there, the text report must parse
    (parse_text) and end in its RESULT line, and the exit status must agree with it (0 clean, 1 not);
    anything else is a QaError."""
    if not Path(text).exists() or not Path(report).exists():
        raise QaError(f"{deck}: no report written (exit {exit_status}): {text if not Path(text).exists() else report}")
    r = parse_text(text)
    if r["result"] is None:
        raise QaError(f"{deck}: {text} has no RESULT line (a cut-off report)")
    clean = r["result"] == "PASS" and not r["violations"]
    if clean != (exit_status == 0) or (not clean and exit_status != 1):
        raise QaError(f"{deck}: exit {exit_status} disagrees with report {text} ({r['result']}, "
                      f"{len(r['violations'])} violations)")
    return clean


def run(deck: str, gds: Path, top: str, spec: dict, run_dir: Path, timeout: float = 300) -> dict:
    """Run qa/DECK.lydrc in klayout batch on GDS/TOP; returns
    {"pass", "violations": [{"check", "message"}], "notes", "seconds", "exit", "report", "text"}.
    Raises QaError when the deck gives no usable verdict."""
    klayout = paths.require_tool("klayout")
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    spec_file = run_dir / "spec.json"
    spec_file.write_text(json.dumps(spec, indent=1) + "\n")
    report, text = run_dir / f"{deck}.lyrdb", run_dir / f"{deck}.txt"
    cmd = [klayout, "-b", "-r", str(deck_path(deck)), "-rd", f"gds={Path(gds).resolve()}", "-rd", f"top={top}",
           "-rd", f"spec={spec_file}", "-rd", f"report={report}", "-rd", f"text={text}"]
    t0 = time.time()
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, cwd=run_dir)
    seconds = round(time.time() - t0, 2)
    (run_dir / f"{deck}.log").write_text(proc.stdout + proc.stderr)
    if not text.exists() or not report.exists():
        raise QaError(f"{deck}: no report written (exit {proc.returncode}); see {run_dir / (deck + '.log')}\n"
                      f"{proc.stderr[-2000:]}")
    clean = verdict(deck, text, report, proc.returncode)
    r = parse_text(text)
    return {"pass": clean, "violations": r["violations"], "notes": r["notes"], "seconds": seconds,
            "exit": proc.returncode, "report": str(report), "text": str(text)}
