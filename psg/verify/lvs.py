"""The kit's KLayout LVS (run_lvs.py --run_mode=deep). The script exits 0 on a mismatch, so the
verdict is read from the .lvsdb (its cross-reference and the error entries of its logs) and the script's
log, never from the exit code.

The kit compares a top cell's pins by name, so a schematic whose top `.SUBCKT` line lists two ports in
another order still matches, although every netlist that instantiates the cell by position breaks.
`signoff` (a slice's and the 8/9 block's sign-off) therefore compares through a positional instance: the
CDL's top is renamed and a new top of the original name, whose ports are the order the product declares
(the Circuit the CDL, Verilog and LEF are written from), instantiates it by position. Tolerance: the kit
deck sets none for the MOS, rppd/rhigh and cap_cmim classes (KLayout's default parameter compare); see
docs/template.md ("How slices are checked") for the one-grid-step cases measured."""
from __future__ import annotations

import re
import shutil
import time
from pathlib import Path

from .. import guards, paths


class LvsError(RuntimeError):
    pass


def run(gds: Path, cdl: Path, topcell: str, run_dir: Path, implicit_nets: str = "") -> dict:
    """IMPLICIT_NETS: the kit script's --implicit_nets (same-named nets inside a cell joined, e.g.
    a cell's two VSS rails that the block's power grid connects). Top pins compared by name: a sign-off
    uses `signoff`, which also sees their order."""
    return _kit(gds, cdl, topcell, _fresh(run_dir), implicit_nets)


def signoff(gds: Path, cdl: Path, topcell: str, ports: list[str], run_dir: Path) -> dict:
    """Kit LVS of GDS against CDL through a positional instance: the CDL handed to the kit has its top
    subcircuit renamed and a new top TOPCELL with PORTS (the declared order) instantiating it by position,
    so a top `.SUBCKT` line whose ports are in another order connects the wrong nets and does not match."""
    run_dir = _fresh(run_dir)
    cdl = Path(cdl).resolve()
    checked = run_dir / f"{topcell}_by_position.cdl"
    checked.write_text(by_position(cdl.read_text(), topcell, list(ports), str(cdl)))
    verdict = _kit(gds, checked, topcell, run_dir, "")
    verdict["ports"] = list(ports)
    verdict["netlist"] = str(checked)
    return verdict


_CONT = re.compile(r"\n\+")     # a SPICE continuation line


def top_ports(text: str, topcell: str, where: str = "CDL") -> list[str]:
    """The port list of TOPCELL's `.SUBCKT` line (continuation lines joined); LvsError when the CDL
    defines it never or more than once."""
    heads = re.findall(rf"^\.SUBCKT[ \t]+{re.escape(topcell)}(?:[ \t]+([^\n]*))?$", _CONT.sub(" ", text),
                       flags=re.M | re.I)
    if len(heads) != 1:
        raise LvsError(f"{where}: {len(heads)} '.SUBCKT {topcell}' lines, need exactly one")
    return [w for w in (heads[0] or "").split() if "=" not in w]


def by_position(text: str, topcell: str, ports: list[str], where: str = "CDL") -> str:
    """TEXT with subcircuit TOPCELL renamed and a new top TOPCELL (PORTS, in this order) instantiating it by
    position. LvsError when the CDL's top has another number of ports, or PORTS names one twice."""
    if not ports or len(set(p.upper() for p in ports)) != len(ports):
        raise LvsError(f"{where}: the declared ports of {topcell} must be distinct and not empty, got {ports}")
    have = top_ports(text, topcell, where)
    if len(have) != len(ports):
        raise LvsError(f"{where}: '.SUBCKT {topcell}' has {len(have)} ports ({' '.join(have)}), "
                       f"{topcell} declares {len(ports)} ({' '.join(ports)})")
    inner = f"{topcell}_as_written"
    if re.search(rf"^\.SUBCKT[ \t]+{re.escape(inner)}\b", text, flags=re.M | re.I):
        raise LvsError(f"{where}: already defines a subcircuit {inner}")
    out = re.sub(rf"^(\.SUBCKT[ \t]+){re.escape(topcell)}(?=[ \t]|$)", rf"\g<1>{inner}", text, flags=re.M | re.I)
    out = re.sub(rf"^(\.ENDS[ \t]+){re.escape(topcell)}(?=[ \t]|$)", rf"\g<1>{inner}", out, flags=re.M | re.I)
    return (out.rstrip("\n") + "\n\n* the top as declared, through a positional instance of the CDL's own top\n"
            f".SUBCKT {topcell} {' '.join(ports)}\nXPORTS {' '.join(ports)} {inner}\n.ENDS {topcell}\n")


def _fresh(run_dir: Path) -> Path:
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    return run_dir


def _kit(gds: Path, cdl: Path, topcell: str, run_dir: Path, implicit_nets: str) -> dict:
    paths.require_file(paths.RUN_LVS, "kit run_lvs.py")
    gds = Path(gds).resolve()
    cdl = Path(cdl).resolve()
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
    # a match needs both of the kit's outputs: the database's verdict and the script's own
    verdict["lvsdb_match"] = verdict["match"]
    if verdict["match"] and not verdict["log_says_pass"]:
        verdict["problems"].append(f"the .lvsdb matches but the kit's log does not say PASS ({run_dir}/run_lvs.log)")
    verdict["match"] = verdict["lvsdb_match"] and verdict["log_says_pass"]
    verdict["seconds"] = round(time.time() - t0, 1)
    verdict["report"] = str(dbs[0])
    return verdict


# an error entry of the cross-reference's log, short or long form of the .lvsdb ("M(E B('Port mismatch ...'))"):
# the kit's strict port check writes a top port matched to another name there, with every pair marked Match
LVSDB_HEADER = "#%lvsdb-klayout"       # first line of every .lvsdb KLayout writes
_XREF_ERROR = re.compile(r"\b(?:M|message)\(\s*(?:E|error)\s+(?:B|description)\('((?:[^'\\]|\\.)*)'\)")


def read_lvsdb(path: Path, topcell: str) -> dict:
    """Match verdict and the mismatching objects, from the LVS database's cross-reference and the error
    entries of its logs. LvsError when the file is missing or KLayout cannot read it; a database without a
    cross-referenced circuit is no match."""
    import klayout.db as db
    path = Path(path)
    if not path.is_file():
        raise LvsError(f"no LVS database {path}")
    text = path.read_text(errors="replace")
    if not text.startswith(LVSDB_HEADER):
        raise LvsError(f"{path}: not a KLayout LVS database (" +
                       ("empty" if not text.strip() else f"its first line is not {LVSDB_HEADER}") + ")")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as exc:          # truncated or unreadable: no verdict, not a mismatch
        raise LvsError(f"{path}: not a readable LVS database ({str(exc).splitlines()[0] if str(exc) else exc!r})") \
            from None
    xref = lvs.xref()
    if xref is None:                     # read, but it holds no cross-reference
        raise LvsError(f"{path}: LVS database holds no cross-reference")
    problems = [f"extraction log error: {e.message}" for e in lvs.each_log_entry()
                if e.severity == db.LogEntryData.Error]
    problems += [f"cross-reference log error: {m}".replace("\\'", "'")
                 for m in _XREF_ERROR.findall(text)]
    circuits = 0
    ok = not problems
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
