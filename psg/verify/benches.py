"""SPICE bench templates in bench/ (jinja2)."""
from __future__ import annotations

import jinja2

from .. import paths


def render_bench(template: str, **kw) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(paths.BENCH)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template(template).render(**kw)
