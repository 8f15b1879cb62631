"""Render circuits and benches from jinja2 templates. Deterministic: no dates, no dict-order surprises."""
from __future__ import annotations

from pathlib import Path

import jinja2

from . import ROOT


def _fmt(x, digits: int = 4) -> str:
    """Numbers in a fixed format so that the same inputs give byte-identical netlists."""
    if isinstance(x, int):
        return str(x)
    return f"{float(x):.{digits}g}"


def env() -> jinja2.Environment:
    e = jinja2.Environment(loader=jinja2.FileSystemLoader(str(ROOT)), undefined=jinja2.StrictUndefined,
                           keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    e.filters["n"] = _fmt
    return e


def render(template: str, out: Path | None = None, **ctx) -> str:
    """template is a path relative to the repository, e.g. 'cells/opamp_b.spice.j2'."""
    text = env().get_template(template).render(**ctx)
    if out is not None:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    return text
