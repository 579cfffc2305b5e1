"""A bench's files copied into another folder with one planted fault (tests/faults.py) applied to one
of them: the copy runs alone (its deck names its netlist by file name) and never touches the original."""
from __future__ import annotations

import shutil
from pathlib import Path

import faults


def copy_with_fault(fault_id: str, files: list[Path], target: Path, folder: Path) -> dict[Path, Path]:
    """FILES copied into FOLDER under their own names, TARGET (one of them) with FAULT_ID applied;
    returns {original: copy}."""
    files = [Path(f) for f in files]
    if Path(target) not in files:
        raise ValueError(f"{target} is not one of the bench's files {[f.name for f in files]}")
    folder = Path(folder)
    if any(f.parent.resolve() == folder.resolve() for f in files):
        raise ValueError(f"the damaged copy must not be written into its original's folder {folder}")
    folder.mkdir(parents=True, exist_ok=True)
    out = {}
    for f in files:
        dst = folder / f.name
        if f == Path(target):
            faults.apply(fault_id, f, dst)
        else:
            shutil.copyfile(f, dst)
        out[f] = dst
    return out
