"""The one list of figures not yet met: reports/unmet.yaml.

One entry per (block, row) that fails somewhere, with every corner where it fails, the worst value
beside the limit and the brief's figure, and a measured reason. The full study (`make run`) writes it
from its results; nobody edits figures in it by hand (the `cause` text of an entry, a designer's
diagnosis, is kept when the list is regenerated). Every other run is held against it:
  - a (block, row, corner) that fails and is not listed is a NEW MISS (a regression or a new block);
  - a listed (block, row, corner) that now passes is STALE (the list hides progress until regenerated).
Both fail the check. Nothing else is waived: the list only says which red rows are already known.
"""
from __future__ import annotations

import math
from pathlib import Path

import yaml

from . import REPORTS

UNMET = REPORTS / "unmet.yaml"
_HEADER = """\
# Figures not yet met: one entry per (block, row) that fails at some corner of the full study.
# Written by `make run` (fullrate/unmet.py) from its results; `make check` and CI fail on a failing
# row that is not listed (new miss) and on a listed corner that now passes (stale). Edit only `cause`.
# No release is cut while this list holds a row (`make release`).
"""


def _num(v):
    if v is None or (isinstance(v, float) and (math.isnan(v) or math.isinf(v))):
        return None
    return float(f"{v:.4g}")


def _worst(rs: list[dict]) -> dict:
    # a row that did not measure (margin None) is worse than any measured one
    return min(rs, key=lambda r: (r["margin"] is not None, r["margin"] if r["margin"] is not None else 0))


def reason(rs: list[dict]) -> str:
    """A one-line reason from the measurements themselves."""
    bad = [r for r in rs if not r["pass"]]
    w = _worst(bad)
    op = ">=" if w["direction"] == "min" else "<="
    unmeasured = [r for r in bad if r["value"] is None]
    parts = []
    if w["value"] is not None:
        parts.append(f"worst {_num(w['value'])} {w['unit']} at {w['corner']} against {op} {w['limit']} "
                     f"(margin {_num(w['margin'])} {w['unit']})")
    if unmeasured:
        e = unmeasured[0]
        parts.append(f"{len(unmeasured)} corner(s) not measured, e.g. {e['corner']}: deck {e['deck']}"
                     + (f": {e['error']}" if e.get("error") else ""))
    parts.append(f"fails at {len(bad)} of {len(rs)} corners run")
    return "; ".join(parts)


def entries(rows: list[dict], causes: dict | None = None) -> list[dict]:
    """The list's entries from a run's table rows (every block, every corner it ran)."""
    from .spec import corner_key
    causes = causes or {}
    out = []
    keys = []
    for r in rows:
        k = (r["block"], r["figure"])
        if k not in keys:
            keys.append(k)
    for b, f in sorted(keys):
        rs = [r for r in rows if (r["block"], r["figure"]) == (b, f)]
        bad = [r for r in rs if not r["pass"]]
        if not bad:
            continue
        w = _worst(bad)
        e = {"block": b, "row": f, "name": w.get("name", f), "unit": w["unit"],
             "limit": w["limit"], "brief": w["brief"], "direction": w["direction"],
             "worst": _num(w["value"]), "worst_corner": w["corner"],
             "failing": f"{len(bad)}/{len(rs)}",
             "corners": sorted({r["corner"] for r in bad}, key=corner_key),
             "reason": reason(rs)}
        if causes.get((b, f)):
            e["cause"] = causes[(b, f)]
        out.append(e)
    return out


def load(path: Path | None = None) -> list[dict]:
    path = path or UNMET
    if not Path(path).exists():
        return []
    data = yaml.safe_load(Path(path).read_text()) or {}
    return list(data.get("rows") or [])


def write(rows: list[dict], path: Path | None = None) -> list[dict]:
    """Regenerate the list from a full run's rows; a designer's `cause` text survives."""
    path = path or UNMET
    old = {(e["block"], e["row"]): e.get("cause") for e in load(path)}
    es = entries(rows, old)
    Path(path).write_text(_HEADER + yaml.safe_dump({"rows": es}, sort_keys=False, width=110, allow_unicode=True))
    return es


def compare(rows: list[dict], listed: list[dict]) -> tuple[list[dict], list[tuple]]:
    """(new misses: failing rows not on the list, stale: (block, row, corner) listed but passing).
    Only the blocks and corners this run measured are compared."""
    known = {(e["block"], e["row"]): set(e.get("corners") or []) for e in listed}
    new, stale = [], []
    for r in rows:
        listed_corners = known.get((r["block"], r["figure"]), set())
        if not r["pass"] and r["corner"] not in listed_corners:
            new.append(r)
        elif r["pass"] and r["corner"] in listed_corners:
            stale.append((r["block"], r["figure"], r["corner"]))
    return new, stale


def lines(listed: list[dict]) -> list[str]:
    """One line per entry: what CI prints at the end of its summary."""
    out = []
    for e in listed:
        op = ">=" if e["direction"] == "min" else "<="
        brief = ("= limit" if e["brief"] == e["limit"] else
                 "the brief gives no figure" if e["brief"] is None else f"brief {op} {e['brief']}")
        worst = "not measured" if e["worst"] is None else f"{e['worst']} {e['unit']}"
        out.append(f"unmet {e['block']:15} {e['row']:13} worst {worst} at {e['worst_corner']} "
                   f"(limit {op} {e['limit']} {e['unit']}, {brief}); fails {e['failing']}"
                   + (f"; cause: {e['cause']}" if e.get("cause") else ""))
    return out


def release_line(listed: list[dict], path: Path | None = None) -> str:
    if not Path(path or UNMET).exists():
        return "release blocked: no list of figures not yet met (reports/unmet.yaml): run make run"
    return f"release blocked: {len(listed)} rows not met" if listed else "release allowed: every row met"


def release_allowed(path: Path | None = None) -> bool:
    return Path(path or UNMET).exists() and not load(path)
