"""Render circuits and benches from jinja2 templates. Deterministic: no dates, no dict-order surprises."""
from __future__ import annotations

import os
import threading
from pathlib import Path

import jinja2

from . import ROOT, sim


def _fmt(x, digits: int = 4) -> str:
    """Numbers in a fixed format so that the same inputs give byte-identical netlists."""
    if isinstance(x, int):
        return str(x)
    return f"{float(x):.{digits}g}"


def _si(x: float) -> str:
    """A time or value with a SPICE scale suffix (50p, 200n): ngspice reads 50p as 50 x 1e-12, which is
    not the same double as 5e-11, and a step ceiling one unit in the last place apart moves the
    timepoints. Decks keep the suffixed form their figures were taken with."""
    for suffix, m in (("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3)):
        if abs(x) < m * 999.5:
            return f"{x / m:.6g}{suffix}"
    return _fmt(x)


def env() -> jinja2.Environment:
    e = jinja2.Environment(loader=jinja2.FileSystemLoader(str(ROOT)), undefined=jinja2.StrictUndefined,
                           keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    e.filters["n"] = _fmt
    e.filters["si"] = _si
    e.globals["counts"] = sim.COUNTS      # every deck states its DC / operating-point iteration counts
    return e


def render(template: str, out: Path | None = None, **ctx) -> str:
    """template is a path relative to the repository, e.g. 'cells/opamp_b.spice.j2'."""
    text = env().get_template(template).render(**ctx)
    if out is not None:
        write_if_changed(out, text)
    return text


def write_if_changed(out: Path, text: str) -> None:
    """Write a deck or netlist only when its text changed, by rename: stages running side by side
    may render the same file while ngspice reads it, and must never see it half-written."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        if out.read_text() == text:
            return
    except OSError:
        pass
    tmp = out.with_name(f".{out.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, out)




def opamp_netlists(spec: dict, sizes: dict, outdir: Path) -> dict[str, Path]:
    """Render opamp_a/b/c from the sizes (fullrate.sizing) into outdir; returns {topo: path}."""
    out = {}
    for topo in ("a", "b", "c"):
        path = outdir / f"opamp_{topo}.spice"
        render(f"cells/opamp_{topo}.spice.j2", path, dev=sizes[topo]["devices"],
               nmos=spec["design"]["nmos"], pmos=spec["design"]["pmos"],
               title=spec["topologies"][topo]["name"], spec_hash=spec["_hash"], seed=spec["seed"])
        out[topo] = path
    return out
