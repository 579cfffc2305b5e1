"""Hang guards for the external tools without one (kit DRC, kit LVS, ORFS, OpenROAD STA, Icarus Verilog):
params/guards.yaml's seconds, read once into a typed object; a run past its guard is stopped with its whole
process group and raises HangGuard naming the tool. A guard, not a verdict."""
from __future__ import annotations

import os
import signal
import subprocess
from dataclasses import dataclass, fields
from functools import lru_cache
from pathlib import Path

from . import paths
from .params import ParamError, load_yaml


@dataclass(frozen=True)
class Guards:
    kit_drc_s: float
    kit_lvs_s: float
    orfs_s: float
    openroad_sta_s: float
    iverilog_s: float


class HangGuard(RuntimeError):
    """A tool ran past its guard and was stopped."""


def read(path: Path) -> Guards:
    data = load_yaml(path)
    names = [f.name for f in fields(Guards)]
    unknown = sorted(set(data) - set(names))
    if unknown:
        raise ParamError(f"{path}: unknown key(s) {unknown}; known: {names}")
    values = {}
    for n in names:
        if n not in data:
            raise ParamError(f"{path}: missing key '{n}'")
        v = data[n]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0:
            raise ParamError(f"{path}: '{n}' must be a positive number of seconds, got {v!r}")
        values[n] = float(v)
    return Guards(**values)


@lru_cache(maxsize=None)
def load() -> Guards:
    return read(paths.PARAMS / "guards.yaml")


def run(cmd: list[str], what: str, guard_s: float, *, capture_output: bool = False, text: bool = False,
        stdout=None, stderr=None, cwd=None, env=None) -> subprocess.CompletedProcess:
    """subprocess.run(CMD) in its own process group; past GUARD_S seconds the group is killed and HangGuard
    raised ('WHAT still running after ...')."""
    if capture_output:
        stdout = stderr = subprocess.PIPE
    with subprocess.Popen(cmd, stdout=stdout, stderr=stderr, text=text, cwd=cwd, env=env,
                          start_new_session=True) as p:
        try:
            out, err = p.communicate(timeout=guard_s)
        except subprocess.TimeoutExpired:
            try:
                os.killpg(p.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            p.communicate()
            raise HangGuard(f"{what} still running after {guard_s:g} s: stopped (hang guard, params/guards.yaml; "
                            f"command: {' '.join(map(str, cmd))[:200]})") from None
    return subprocess.CompletedProcess(cmd, p.returncode, out, err)
