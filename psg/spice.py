"""Run an ngspice deck with the kit's models and read back its measurements."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from . import paths

# corner name -> (model section, supply V, temperature °C); values come from params/corners.yaml
_MEAS = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", re.M)


class SimulationError(RuntimeError):
    pass


NUM_THREADS_LINE = "set num_threads=1"   # one thread per deck: parallel decks must not oversubscribe cores


def run(deck: str, workdir: Path, name: str = "deck", timeout: float = 600) -> dict[str, float]:
    """Write DECK into WORKDIR/NAME.sp, run ngspice in batch (run_deck), return {measure: value}."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sp = workdir / f"{name}.sp"
    sp.write_text(deck)
    return run_deck(sp, timeout)


def run_deck(sp: Path, timeout: float = 600) -> dict[str, float]:
    """Run ngspice in batch on the deck file SP in its own folder (its log SP.log beside it), return
    {measure: value}.

    Measurements are read from the log (lines 'name = value'); a measure that ngspice
    reports as failed is absent from the result, so callers can tell.
    """
    paths.require_tool("ngspice")
    paths.require_file(paths.SPICEINIT, "kit .spiceinit")
    sp = Path(sp)
    if not sp.is_file():
        raise SimulationError(f"no SPICE deck {sp}")
    workdir, name = sp.parent, sp.stem
    # ngspice reads .spiceinit from the deck's folder: the kit's, plus one line of ours. ngspice
    # runs 2 OpenMP threads unless num_threads says otherwise (OMP_NUM_THREADS is overridden);
    # measured: 3 decks on 2 cores took 142-193 s each with 2 threads, 2.5-3.8 s with 1.
    # Written aside and renamed: decks running in parallel in one folder never read a half-written file.
    tmp = workdir / f".spiceinit.{os.getpid()}.{name}"
    tmp.write_text(paths.SPICEINIT.read_text() + "\n" + NUM_THREADS_LINE + "\n")
    os.replace(tmp, workdir / ".spiceinit")
    log = workdir / f"{name}.log"
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(paths.PDK_ROOT))
    env.setdefault("OMP_NUM_THREADS", "1")
    proc = subprocess.run(["ngspice", "-b", sp.name, "-o", log.name], cwd=workdir, env=env,
                          capture_output=True, text=True, timeout=timeout)
    text = log.read_text(errors="replace") if log.exists() else ""
    if proc.returncode != 0 or "fatal" in text.lower():
        tail = "\n".join((text or proc.stderr).splitlines()[-15:])
        raise SimulationError(f"ngspice failed on {sp} (exit {proc.returncode}):\n{tail}")
    return {k.lower(): float(v) for k, v in _MEAS.findall(text)}


def measured(meas: dict[str, float], key: str, where: Path | str = "") -> float:
    """MEAS[KEY] (a result of run()), a finite number; a measure ngspice did not give (failed, missing from
    the deck, not a number) is a SimulationError naming it, never a NaN in a report."""
    import math
    v = meas.get(key.lower())
    if not isinstance(v, float) or not math.isfinite(v):
        raise SimulationError(f"ngspice gave no measure '{key}'" + (f" in {where}" if where else "")
                              + ("" if v is None else f" (got {v!r})"))
    return v


def read_wrdata(path: Path) -> dict[str, "list[float]"]:
    """Read an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`.

    Returns {column name: values}; the first column is 'time' (or the sweep variable). A missing or empty
    file, a row that is not numbers, and a NaN or infinite value are each a SimulationError.
    """
    import numpy as np

    if not Path(path).exists():
        raise SimulationError(f"{path}: ngspice wrote no wave file")
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path}: no data rows in the wave file")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"{path}: unreadable wave data ({str(exc).splitlines()[0]})") from None
    if data.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    if not np.isfinite(data).all():
        raise SimulationError(f"{path}: a NaN or infinite value in the waves")
    return {n.lower(): data[:, k] for k, n in enumerate(names)}
