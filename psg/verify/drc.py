"""The kit's KLayout DRC (run_drc.py), with the verdict read from its report database."""
from __future__ import annotations

import shutil
import time
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from .. import guards, paths


class DrcError(RuntimeError):
    pass


def run(gds: Path, topcell: str, run_dir: Path, density: bool = False, threads: int = 1) -> dict:
    """Run kit DRC on GDS/TOPCELL; returns {'errors': n, 'by_rule': {...}, 'seconds': s}.

    THREADS goes to every deck the script runs (its --density_thr sets $threads for all of them);
    the kit's default is one thread per CPU in each run, which oversubscribes the machine when
    the tests run several DRCs at once.
    """
    paths.require_file(paths.RUN_DRC, "kit run_drc.py")
    paths.require_file(paths.KIT_PYTHON, "kit python")
    run_dir = Path(run_dir).resolve()
    gds = Path(gds).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [str(paths.KIT_PYTHON), str(paths.RUN_DRC), f"--path={gds}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", "--mp=1", f"--density_thr={threads}"]
    if not density:
        cmd.append("--no_density")
    t0 = time.time()
    proc = guards.run(cmd, f"kit DRC of {gds.name}", guards.load().kit_drc_s, capture_output=True, text=True,
                      cwd=run_dir)
    (run_dir / "run_drc.log").write_text(proc.stdout + proc.stderr)
    dbs = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise DrcError(f"kit DRC wrote no report for {gds} (exit {proc.returncode}); see {run_dir}/run_drc.log")
    by_rule: Counter = Counter()
    for db in dbs:
        by_rule.update(read_lyrdb(db))
    errors = sum(by_rule.values())
    # the script exits 1 on violations and 0 when clean: both must agree with the database
    if (errors == 0) != (proc.returncode == 0):
        tail = "\n".join((proc.stdout + proc.stderr).splitlines()[-15:])
        raise DrcError(f"kit DRC exit {proc.returncode} disagrees with {errors} items in {dbs[0]}; "
                       f"the run's last lines:\n{tail}")
    return {"errors": errors, "by_rule": dict(by_rule), "seconds": round(time.time() - t0, 1),
            "report": str(dbs[0])}


def read_lyrdb(path: Path) -> Counter:
    """{rule: items} of one KLayout report database. A missing file, text that is not XML, a root that is
    not <report-database>, a database without its <items> list, and an item that names no rule are each
    a DrcError (an unreadable report is never zero errors)."""
    path = Path(path)
    if not path.exists():
        raise DrcError(f"{path}: DRC report not found")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise DrcError(f"{path}: DRC report is not valid XML ({exc})") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise DrcError(f"{path}: not a complete KLayout report database (root <{root.tag}>, "
                       f"{'no' if root.find('items') is None else 'an'} <items> list)")
    by_rule: Counter = Counter()
    for item in root.find("items").iter("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise DrcError(f"{path}: a DRC item names no rule (no <category>)")
        by_rule[rule] += 1
    return by_rule
