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
    out = run_dir / f"{topcell}_{mode}.spice"
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(paths.PDK_ROOT), PSG_GDS=str(Path(gds).resolve()),
               PSG_TOP=topcell, PSG_MODE=mode, PSG_OUT=str(out))
    t0 = time.time()
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(paths.MAGICRC),
                           str(paths.MAGIC_DIR / "extract.tcl")], cwd=run_dir, env=env,
                          capture_output=True, text=True, timeout=600)
    (run_dir / "magic.log").write_text(proc.stdout + proc.stderr)
    if not out.exists():
        raise PexError(f"Magic wrote no netlist for {topcell}; see {run_dir}/magic.log")
    text = canonical(out.read_text())
    out.write_text(text)
    sub = subckt_line(text, topcell)
    return {"netlist": str(out), "subckt": sub, "mode": mode, "seconds": round(time.time() - t0, 1),
            "devices": len(re.findall(r"^X\S*\s.*sg13_lv_[np]mos", text, re.M)),
            "resistors": len(re.findall(r"^R", text, re.M)),
            "capacitors": len(re.findall(r"^C", text, re.M))}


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


def subckt_line(text: str, topcell: str) -> list[str]:
    """[name, port1, port2, ...] of TOPCELL's .subckt line (continuations joined)."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(topcell)}\b(.*)$", joined, re.M | re.I)
    if not m:
        raise PexError(f"no .subckt {topcell} in the extracted netlist")
    return [topcell, *m.group(1).split()]
