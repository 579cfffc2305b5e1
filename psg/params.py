"""Parameter files: load, validate, and fail with a message naming the bad key."""
from __future__ import annotations

from pathlib import Path
from typing import Any

import yaml


class ParamError(ValueError):
    """A parameter file is missing a key, has a wrong type, or a value out of range."""


def load_yaml(path: Path) -> dict:
    path = Path(path)
    if not path.exists():
        raise ParamError(f"{path}: parameter file not found")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        # one line: the problem and where (PyYAML's own message spans several lines)
        mark = getattr(exc, "problem_mark", None)
        where = f" (line {mark.line + 1}, column {mark.column + 1})" if mark else ""
        what = " ".join(str(getattr(exc, "problem", None) or exc).split())
        raise ParamError(f"{path}: not valid YAML: {what}{where}") from None
    if not isinstance(data, dict):
        raise ParamError(f"{path}: top level must be a mapping")
    return data


def get(d: dict, dotted: str, kind: type | tuple = (int, float), *, src: Path | str = "",
        positive: bool = False, nonneg: bool = False, choices: tuple | None = None) -> Any:
    """Fetch d['a']['b'] for 'a.b', checking type and range; errors name file and key."""
    cur: Any = d
    for part in dotted.split("."):
        if not isinstance(cur, dict) or part not in cur:
            raise ParamError(f"{src}: missing key '{dotted}'")
        cur = cur[part]
    if kind in ((int, float), float) and isinstance(cur, bool):
        raise ParamError(f"{src}: '{dotted}' must be a number, got {cur!r}")
    if not isinstance(cur, kind):
        want = kind.__name__ if isinstance(kind, type) else "/".join(k.__name__ for k in kind)
        raise ParamError(f"{src}: '{dotted}' must be {want}, got {cur!r}")
    if positive and cur <= 0:
        raise ParamError(f"{src}: '{dotted}' must be > 0, got {cur}")
    if nonneg and cur < 0:
        raise ParamError(f"{src}: '{dotted}' must be >= 0, got {cur}")
    if choices is not None and cur not in choices:
        raise ParamError(f"{src}: '{dotted}' must be one of {choices}, got {cur!r}")
    return cur


def on_grid(value: float, pitch: float) -> bool:
    n = round(value / pitch)
    return n >= 1 and abs(n * pitch - value) < 1e-6
