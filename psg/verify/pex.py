"""Parasitic extraction with Magic (C or RC), in a folder of its own per run."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from .. import paths


class PexError(RuntimeError):
    pass


def run(gds: Path, topcell: str, run_dir: Path, mode: str = "rc") -> dict:
    if mode not in ("rc", "c"):
        raise ValueError(f"extraction mode must be 'rc' or 'c', got {mode!r}")
    paths.require_tool("magic")
    paths.require_file(paths.MAGICRC, "kit magicrc")
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    t0 = time.time()
    out = _magic(gds, topcell, run_dir, mode)
    text, dropped = strip_res_bodies(out.read_text(), res_bodies(run_dir), out)
    if mode == "rc":    # Magic's RC netlist counts each coupling capacitance twice: see substrate_from()
        c_dir = run_dir / "c_only"
        c_out = _magic(gds, topcell, c_dir, "c")
        c_text, _ = strip_res_bodies(c_out.read_text(), res_bodies(c_dir), c_out)
        check_netlist(c_text, topcell, c_out)      # the C-only figures scale every substrate C below
        text = substrate_from(c_text, text)
    text = canonical(text)
    check_netlist(text, topcell, out)
    out.write_text(text)
    sub = subckt_line(text, topcell)
    return {"netlist": str(out), "subckt": sub, "mode": mode, "seconds": round(time.time() - t0, 1),
            "devices": len(re.findall(r"^X\S*\s.*sg13_lv_[np]mos", text, re.M)),
            "resistors": len(re.findall(r"^R", text, re.M)),
            "capacitors": len(re.findall(r"^C", text, re.M)),
            "poly_resistors": poly_resistors(text),
            "mim_caps": mim_caps(text),
            "dropped_body_caps_fF": {k: round(v * 1e15, 4) for k, v in sorted(dropped.items())}}


# Magic extracts a poly resistor (`device rsubckt rppd ...` in the .ext file) with its body as a node of
# its own: the body's capacitances (to the well under it, to the wires over it) go to that node, which no
# device terminal touches, and ext2spice marks them `$ **FLOATING`. The kit's model (rppd: r3_cmc with
# c1/c2 on, area and perimeter from w, l) carries the body's capacitance to its bulk itself, and a node
# joined by capacitors alone leaves ngspice's DC matrix singular: those capacitors are dropped here
# (recorded in dropped_body_caps_fF); any other floating node is an error.
_RSUBCKT = re.compile(r'^device\s+rsubckt\s+(\S+)\s[^"]*"([^"]*)"\s+"([^"]*)"', re.M)
_POLY_RES = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(rppd|rsil|rhigh)\b(.*)$", re.M)
# Magic's MIM capacitor (`device csubcircuit cap_cmim *mimcap m5 w=w l=l`): X.. top bottom cap_cmim l= w=
_MIM = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(cap_cmim)\b(.*)$", re.M)


def res_bodies(run_dir: Path) -> set[str]:
    """Body nodes of Magic's poly resistors, from the .ext files of a run (the node after the
    substrate node on each `device rsubckt rppd|rsil|rhigh` line)."""
    out = set()
    for ext in Path(run_dir).glob("*.ext"):
        for m in _RSUBCKT.finditer(ext.read_text()):
            if m.group(1) in ("rppd", "rsil", "rhigh"):
                out.add(m.group(3))
    return out


def drop_nodes(text: str, nodes: set[str]) -> tuple[str, dict[str, float]]:
    """TEXT without the capacitor cards touching NODES; {node: farads dropped}."""
    if not nodes:
        return text, {}
    out, dropped = [], {}
    for line in text.splitlines():
        f = line.split()
        if len(f) >= 4 and f[0][:1] in "Cc" and (f[1] in nodes or f[2] in nodes):
            node = f[1] if f[1] in nodes else f[2]
            m = _VALUE.match(f[3])
            farads = float(m.group(1)) * _UNIT[m.group(2).lower()[:1]] if m else 0.0
            dropped[node] = dropped.get(node, 0.0) + farads
            continue
        out.append(line)
    return "\n".join(out) + ("\n" if text.endswith("\n") else ""), dropped


def strip_res_bodies(text: str, bodies: set[str], where: Path | str = "") -> tuple[str, dict[str, float]]:
    """TEXT without the capacitors of the resistor body nodes BODIES (drop_nodes); a floating node
    left after that (a piece of wire no device touches) is an error, not a silent pass."""
    text, dropped = drop_nodes(text, bodies)
    floating = [ln for ln in text.splitlines() if "**FLOATING" in ln]
    if floating:
        raise PexError(f"Magic reports floating node(s) that are no resistor body in {where}: {floating[:3]}")
    return text, dropped


def compare_resistors(extracted: list[dict], schematic: list) -> list[str]:
    """Differences between the extracted poly resistors (poly_resistors()) and the schematic's
    (netlist.Res, flattened): each (model, w, l) must occur as often in both."""
    from collections import Counter
    ext = Counter((r["model"], r["w_um"], r["l_um"]) for r in extracted)
    sch = Counter((r.model, round(r.w, 6), round(r.l, 6)) for r in schematic for _ in range(r.m))
    out = []
    for key in sorted(set(ext) | set(sch), key=str):
        if ext[key] != sch[key]:
            out.append(f"{key[0]} w={key[1]} l={key[2]} µm: extracted {ext[key]}, schematic {sch[key]}")
    return out


def compare_capacitors(extracted: list[dict], schematic: list) -> list[str]:
    """Differences between the extracted MIM capacitors (mim_caps()) and the schematic's (netlist.Cap,
    flattened): each (model, w, l) must occur as often in both (w along x, as the kit LVS measures)."""
    from collections import Counter
    ext = Counter((c["model"], c["w_um"], c["l_um"]) for c in extracted)
    sch = Counter((c.model, round(c.w, 6), round(c.l, 6)) for c in schematic for _ in range(c.m))
    return [f"{k[0]} w={k[1]} l={k[2]} µm: extracted {ext[k]}, schematic {sch[k]}"
            for k in sorted(set(ext) | set(sch), key=str) if ext[k] != sch[k]]


def mim_caps(text: str) -> list[dict]:
    """MIM capacitors of an extracted netlist: card, model, nodes (top, bottom), w and l in µm."""
    out = []
    for m in _MIM.finditer(text):
        par = dict(kv.split("=", 1) for kv in m.group(5).split() if "=" in kv)
        out.append({"card": m.group(1), "model": m.group(4), "nodes": [m.group(2), m.group(3)],
                    "w_um": _um(par.get("w")), "l_um": _um(par.get("l"))})
    return out


def poly_resistors(text: str) -> list[dict]:
    """Poly resistors of an extracted netlist: card, model, nodes (1, 2, bulk), w and l in µm."""
    out = []
    for m in _POLY_RES.finditer(text):
        par = dict(kv.split("=", 1) for kv in m.group(6).split() if "=" in kv)
        out.append({"card": m.group(1), "model": m.group(5), "nodes": [m.group(2), m.group(3), m.group(4)],
                    "w_um": _um(par.get("w")), "l_um": _um(par.get("l"))})
    return out


def _um(v: str | None) -> float | None:
    """A Magic length ('0.5u', '2u', '5e-07') in µm."""
    if v is None:
        return None
    m = _VALUE.match(v)
    if not m:
        return None
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6, "p": 1e-6}.get(m.group(2).lower()[:1])
    return None if scale is None else round(float(m.group(1)) * scale, 6)


def _magic(gds: Path, topcell: str, run_dir: Path, mode: str) -> Path:
    """One Magic run in RUN_DIR (one per folder: several ext2spice calls in one run skip netlists)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{topcell}_{mode}.spice"
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(paths.PDK_ROOT), PSG_GDS=str(Path(gds).resolve()),
               PSG_TOP=topcell, PSG_MODE=mode, PSG_OUT=str(out))
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(paths.MAGICRC),
                           str(paths.MAGIC_DIR / "extract.tcl")], cwd=run_dir, env=env,
                          capture_output=True, text=True, timeout=600)
    (run_dir / "magic.log").write_text(proc.stdout + proc.stderr)
    if not out.exists():
        raise PexError(f"Magic wrote no netlist for {topcell}; see {run_dir}/magic.log")
    return out


SUPPLIES = ("VDD", "VSS", "0", "sub")
_CAP = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)\s*$")
_UNIT = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


def net_of(node: str) -> str:
    """The net a Magic RC node belongs to: 'L.n3' and 'L.t2' are pieces of L."""
    return node.split(".")[0]


def cap_card(line: str) -> tuple[str, str, str, float] | None:
    """(card name, node a, node b, farads) of a capacitor card, else None."""
    m = _CAP.match(line)
    if not m:
        return None
    return m.group(1), m.group(2), m.group(3), float(m.group(4)) * _UNIT[m.group(5).lower()[:1]]


def _to_supply(a: str, b: str) -> str | None:
    """The non-supply node of a card between a node and VDD/VSS, else None."""
    return a if b in SUPPLIES and a not in SUPPLIES else b if a in SUPPLIES and b not in SUPPLIES else None


def _supply_caps(text: str) -> dict[str, float]:
    """{net: capacitance from all its pieces (NET, NET.n3, NET.t1) to VDD/VSS}, in F."""
    out: dict[str, float] = {}
    for line in text.splitlines():
        card = cap_card(line)
        node = card and _to_supply(card[1], card[2])
        if node:
            out[net_of(node)] = out.get(net_of(node), 0.0) + card[3]
    return out


def substrate_from(c_text: str, rc_text: str) -> str:
    """The RC netlist with each net's capacitance to VDD/VSS scaled to what the C-only extraction of
    the same layout gives, keeping its distribution over the resistor network.

    Magic's `extresist` adds every coupling capacitor of a net to that net's substrate capacitance
    and spreads the sum over the network's nodes, while ext2spice still writes the coupling
    capacitors themselves (RTimothyEdwards/magic issue #550): each coupling C is counted twice. Measured
    on psg_dmp8_9: CLK 42.4 fF to VDD/VSS in the RC netlist, 5.0 fF in the C-only one, beside 36.2 fF
    of coupling in both. Coupling capacitors are kept as they are."""
    true = _supply_caps(c_text)
    total = _supply_caps(rc_text)
    out = []
    for line in rc_text.splitlines():
        card = cap_card(line)
        node = card and _to_supply(card[1], card[2])
        if node:
            name, a, b, farads = card
            t = total[net_of(node)]
            out.append(f"{name} {a} {b} {farads * (true.get(net_of(node), 0.0) / t if t > 0 else 0.0) * 1e15:.6g}f")
        else:
            out.append(line)
    return "\n".join(out) + ("\n" if rc_text.endswith("\n") else "")


_RC = re.compile(r"^([RC])\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([A-Za-z]*)$")
RC_DIGITS = 4       # significant digits kept of each parasitic R and C


def _round_value(v: str) -> str:
    m = _VALUE.match(v)
    return f"{float(m.group(1)):.{RC_DIGITS}g}{m.group(2)}" if m else v


def canonical(text: str) -> str:
    """The netlist with its parasitic R and C cards in one fixed order.

    Magic writes the coupling capacitors of one layout in a different order (and with their two
    nodes swapped) from run to run. ngspice then sums the same matrix in another order, and the
    results move in the 5th significant digit: a regenerated Liberty then differed in its last
    written digit (issue 12). Magic's sums also move in their 6th digit (one coupling C written
    1.30501f in one run and 1.305f in the next), so each R and C value is rounded to RC_DIGITS
    significant digits (0.1 % at worst, far below what the extraction itself resolves).
    Every two-terminal R/C card gets its nodes in sorted order;
    within each subcircuit the cards are sorted by (nodes, value) and renumbered, R before C, at
    the place of the first one. Devices (X) and every other line keep their place."""
    out: list[str] = []
    cards: list[tuple[str, str, str, str]] = []
    at = None

    def flush():
        nonlocal at, cards
        if at is None:
            return
        counts = {"R": 0, "C": 0}
        lines = []
        for kind, a, b, v in sorted(cards, key=lambda c: (c[0] != "R", c[1], c[2], c[3])):
            lines.append(f"{kind}{counts[kind]} {a} {b} {v}")
            counts[kind] += 1
        out[at:at] = lines
        at, cards = None, []

    for line in text.split("\n"):
        m = _RC.match(line)
        if m:
            kind, a, b, v = m.groups()
            a, b = sorted((a, b))
            if at is None:
                at = len(out)
            cards.append((kind, a, b, _round_value(v)))
            continue
        if line.lower().startswith(".ends"):
            flush()
        out.append(line)
    flush()
    return "\n".join(out)


def check_netlist(text: str, topcell: str, where: Path | str = "") -> None:
    """Raise PexError unless TEXT reads as a Magic netlist of TOPCELL: comments, `.subckt`/`.ends` pairs (not
    nested, TOPCELL among them), continuation lines, and inside a subcircuit only X cards (device or
    instance: name, nodes, model) and R/C cards (name, two nodes, a value). Anything else (an empty file, a
    cut-off subcircuit, a line that is none of these) is an unparsed netlist, never an extraction."""
    if not text.strip():
        raise PexError(f"{where}: Magic's netlist is empty")
    names, inside = [], False
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        low, f = s.lower(), s.split()
        if low.startswith(".subckt"):
            if inside or len(f) < 2:
                raise PexError(f"{where}:{n}: unparsed .subckt line {s[:80]!r}")
            names.append(f[1])
            inside = True
        elif low.startswith(".ends"):
            if not inside:
                raise PexError(f"{where}:{n}: .ends outside a subcircuit")
            inside = False
        elif low == ".end":
            continue
        elif not inside:
            raise PexError(f"{where}:{n}: a line outside any subcircuit: {s[:80]!r}")
        elif s.startswith("+") or s[0] in "Xx" and len(f) >= 3:
            continue
        elif s[0] in "RrCc" and _RC.match(s) and _VALUE.match(f[3]):
            continue
        else:
            raise PexError(f"{where}:{n}: unparsed netlist line {s[:80]!r}")
    if inside:
        raise PexError(f"{where}: subcircuit {names[-1]} has no .ends (a cut-off netlist)")
    if topcell not in names:
        raise PexError(f"{where}: no .subckt {topcell} in the extracted netlist")


def subckt_line(text: str, topcell: str) -> list[str]:
    """[name, port1, port2, ...] of TOPCELL's .subckt line (continuations joined)."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(topcell)}\b(.*)$", joined, re.M | re.I)
    if not m:
        raise PexError(f"no .subckt {topcell} in the extracted netlist")
    return [topcell, *m.group(1).split()]
