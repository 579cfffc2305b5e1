"""A bench's files copied into another folder with one planted fault (tests/faults.py) applied to one
of them: the copy runs alone (its deck names its netlist by file name) and never touches the original."""
from __future__ import annotations

import shutil
from pathlib import Path

import faults


def copy_with_fault(fault_id: str, base: Path, files: list[str], target: str | tuple[str, ...],
                    folder: Path) -> Path:
    """FILES (paths relative to BASE) copied into FOLDER at the same relative paths, TARGET (one of
    them, or several: each must change) with FAULT_ID applied; returns FOLDER."""
    base, folder = Path(base), Path(folder)
    targets = (target,) if isinstance(target, str) else tuple(target)
    if not targets or set(targets) - set(files):
        raise ValueError(f"{targets} are not all among the bench's files {files}")
    if folder.resolve() == base.resolve():
        raise ValueError(f"the damaged copy must not be written into its original's folder {folder}")
    for rel in files:
        dst = folder / rel
        dst.parent.mkdir(parents=True, exist_ok=True)
        if rel in targets:
            faults.apply(fault_id, base / rel, dst)
        else:
            shutil.copyfile(base / rel, dst)
    return folder
