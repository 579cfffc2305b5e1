"""The kit's KLayout LVS (run_lvs.py --run_mode=deep). The script exits 0 on a mismatch, so the
verdict is read from the cross-reference in the .lvsdb, never from the exit code."""
from __future__ import annotations

import shutil
import time
from pathlib import Path

from .. import guards, paths


class LvsError(RuntimeError):
    pass


def run(gds: Path, cdl: Path, topcell: str, run_dir: Path, implicit_nets: str = "") -> dict:
    """IMPLICIT_NETS: the kit script's --implicit_nets (same-named nets inside a cell joined, e.g.
    a cell's two VSS rails that the block's power grid connects)."""
    paths.require_file(paths.RUN_LVS, "kit run_lvs.py")
    run_dir = Path(run_dir).resolve()
    gds = Path(gds).resolve()
    cdl = Path(cdl).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [str(paths.KIT_PYTHON), str(paths.RUN_LVS), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={topcell}", f"--run_dir={run_dir}", "--run_mode=deep"]
    if implicit_nets:
        cmd.append(f"--implicit_nets={implicit_nets}")
    t0 = time.time()
    proc = guards.run(cmd, f"kit LVS of {gds.name}", guards.load().kit_lvs_s, capture_output=True, text=True,
                      cwd=run_dir)
    log = proc.stdout + proc.stderr
    (run_dir / "run_lvs.log").write_text(log)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise LvsError(f"kit LVS wrote no .lvsdb for {gds} (exit {proc.returncode}); see {run_dir}/run_lvs.log")
    verdict = read_lvsdb(dbs[0], topcell)
    verdict["log_says_pass"] = "Comparison mode: PASS" in log or "Congratulations! Netlists match" in log
    verdict["seconds"] = round(time.time() - t0, 1)
    verdict["report"] = str(dbs[0])
    return verdict


def read_lvsdb(path: Path, topcell: str) -> dict:
    """Match verdict and the mismatching objects, from the LVS database's cross-reference."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as exc:          # missing, truncated or unreadable: no verdict, not a mismatch
        raise LvsError(f"{path}: LVS database unreadable ({str(exc).splitlines()[0]})") from None
    xref = lvs.xref()
    if xref is None:                     # read, but it holds no cross-reference (empty or not an lvsdb)
        raise LvsError(f"{path}: LVS database holds no cross-reference")
    problems = []
    circuits = 0
    ok = True
    for cp in xref.each_circuit_pair():
        circuits += 1
        first, second = cp.first(), cp.second()
        name = (first or second).name
        if cp.status() != db.NetlistCrossReference.Match:
            ok = False
        for kind, it in (("net", xref.each_net_pair(cp)), ("device", xref.each_device_pair(cp)),
                         ("pin", xref.each_pin_pair(cp)), ("subcircuit", xref.each_subcircuit_pair(cp))):
            for pair in it:
                if pair.status() not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning):
                    a = pair.first().expanded_name() if pair.first() and hasattr(pair.first(), "expanded_name") else \
                        (pair.first().name if pair.first() else "-")
                    b = pair.second().expanded_name() if pair.second() and hasattr(pair.second(), "expanded_name") else \
                        (pair.second().name if pair.second() else "-")
                    problems.append(f"{name}: {kind} layout={a} schematic={b}")
    if circuits == 0:
        ok = False
        problems.append("no circuits cross-referenced")
    return {"match": ok, "circuits": circuits, "problems": problems[:40]}
