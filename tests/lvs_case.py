"""One planted LVS fault (a file of tests/cases/faults/) against a signed-off design: the fault applied to a
copy of the design's CDL (or GDS), the kit LVS as the sign-off runs it (psg.verify.lvs.signoff, the declared
port order) on the copy against the other, unmodified file, and both verdicts recorded (tests/faults.py). The
original's verdict is the sign-off's own run of the same function on the unmodified files."""
from __future__ import annotations

from pathlib import Path

import faults
from psg.verify import lvs


def original_matches(verdict: dict) -> bool:
    """Both of the kit's outputs say match: the .lvsdb's cross-reference and the script's log."""
    return bool(verdict["lvsdb_match"] and verdict["log_says_pass"] and verdict["match"])


def run(fault_id: str, original: dict, gds: Path, cdl: Path, top: str, ports: list[str], tmp: Path,
        *args: str) -> dict:
    """The damaged copy's kit LVS verdict, after recording the fault; the caller asserts. A text fault (.sed)
    patches a copy of the CDL, a KLayout fault (.py, given ARGS after IN OUT) a copy of the GDS; the other file is
    the original. A copy the kit cannot read (no .lvsdb written) counts as failing, with the error as its detail."""
    gds, cdl = Path(gds), Path(cdl)
    if faults.get(fault_id).kind == ".py":
        gds = faults.apply(fault_id, gds, Path(tmp) / "damaged" / gds.name, *args)
    else:
        cdl = faults.apply(fault_id, cdl, Path(tmp) / "damaged" / cdl.name)
    try:
        r = lvs.signoff(gds, cdl, top, list(ports), Path(tmp) / "lvs_damaged")
    except lvs.LvsError as e:
        r = {"match": False, "lvsdb_match": False, "log_says_pass": False, "error": str(e), "problems": [],
             "seconds": None}
    fails = not r["lvsdb_match"] and not r["log_says_pass"] and not r["match"]
    if "error" in r:
        detail = f"kit LVS: no verdict ({r['error'].splitlines()[0]})"
    else:
        first = f"; first: {r['problems'][0]}" if r["problems"] else ""
        detail = (f"kit LVS: .lvsdb {'match' if r['lvsdb_match'] else 'no match'}, log "
                  f"{'PASS' if r['log_says_pass'] else 'FAIL'}, {len(r['problems'])} problem(s){first}")
    faults.record(fault_id, original_matches(original), fails, detail)
    return r


def ids(test: str) -> list[str]:
    """The fault ids whose '# test:' line names a case of TEST (tests/x.py::test_y)."""
    return [f.id for f in faults.all_faults() if f.test.startswith(test + "[")]
