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
    text = out.read_text()
    sub = subckt_line(text, topcell)
    return {"netlist": str(out), "subckt": sub, "mode": mode, "seconds": round(time.time() - t0, 1),
            "devices": len(re.findall(r"^X\S*\s.*sg13_lv_[np]mos", text, re.M)),
            "resistors": len(re.findall(r"^R", text, re.M)),
            "capacitors": len(re.findall(r"^C", text, re.M))}


def subckt_line(text: str, topcell: str) -> list[str]:
    """[name, port1, port2, ...] of TOPCELL's .subckt line (continuations joined)."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(topcell)}\b(.*)$", joined, re.M | re.I)
    if not m:
        raise PexError(f"no .subckt {topcell} in the extracted netlist")
    return [topcell, *m.group(1).split()]
