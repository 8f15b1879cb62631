"""The one list of what is not yet met: reports/unmet.yaml.

Measured entries: one per (block, row) that fails somewhere, with every corner where it fails, the
worst value beside the limit and the brief's figure, and a measured reason. The full study (`make run`)
writes them from its results; nobody edits figures in it by hand (a designer's `cause` text and
`out_of_reach` record are kept when the list is regenerated). Every other run is held against it:
  - a (block, row, corner) that fails and is not listed is a NEW MISS (a regression or a new block);
  - a listed (block, row, corner) that now passes is STALE (the list hides progress until regenerated).
Both fail the check. Nothing else is waived: the list only says which red rows are already known.

Not-built entries: what the brief asks for that the study does not build or measure, derived from the
spec (a supply option with `built: false`) and from the brief's planted faults (faults.BRIEF_FAULTS),
never typed into the YAML. A row shown out of reach (analysis, three recorded attempts in
reports/design-log.md, best figure) stays on the list; only such rows may stand at a release.
"""
from __future__ import annotations

import math
from pathlib import Path

import yaml

from . import REPORTS

UNMET = REPORTS / "unmet.yaml"
DESIGN_LOG = REPORTS / "design-log.md"
MEASURED, NOT_BUILT = "measured", "not built"
ATTEMPTS = 3             # recorded attempts an out-of-reach row needs (the project's rules)
_HEADER = """\
# Figures not yet met, and what the brief asks for that is not yet built. It is empty only when every
# row, cell and fault of the brief is built and met. Written by `make run` (fullrate/unmet.py;
# `python -m fullrate unmet --refresh` rewrites only the not-built entries). Every entry has a block,
# row, kind, name and reason; by kind:
#   kind: measured   a (block, row) that fails at some corner of the full study: unit, limit, brief,
#                    direction, worst (null: not measured), worst_corner, failing (n/m corners), corners.
#                    `make check` and CI fail on a failing row not listed (new miss) and on a listed
#                    corner that now passes (stale).
#   kind: not built  derived from the spec (a supply option with `built: false`: one entry per table row
#                    of each of its blocks, with unit, limit, brief, direction, and one per layout view)
#                    and from the brief's planted faults missing in fullrate/faults.py; option (the spec's
#                    option name or null), corners_to_run (count). A run that measures such a row fails the
#                    check (failing: new miss; passing: stale) until the list is regenerated.
# Edit only `cause` (a designer's diagnosis) and `out_of_reach`; both survive regeneration.
# out_of_reach (measured entries only): {analysis: the measured reason, best: the best figure reached,
# attempts: [{change, figure, log: a heading of reports/design-log.md}, ...] (at least 3)}.
# No release is cut (`make release`) while this list holds an entry that is not a valid out-of-reach row.
"""
VIEW_NAMES = {
    "layout": "Magic layout from the kit's device generators",
    "drc": "zero errors on the kit's full DRC deck, Magic and KLayout",
    "lvs": "netgen LVS: pins and device sizes match, no property errors",
    "post_layout": "the table's rows after R+C extraction at the short-form corners",
}


def kind(e: dict) -> str:
    return e.get("kind") or MEASURED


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


def entries(rows: list[dict], keep: dict | None = None) -> list[dict]:
    """The list's measured entries from a run's table rows (every block, every corner it ran).
    keep: {(block, row): {cause, out_of_reach}} carried over from the list being replaced."""
    from .spec import corner_key
    keep = keep or {}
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
        e = {"block": b, "row": f, "kind": MEASURED, "name": w.get("name", f), "unit": w["unit"],
             "limit": w["limit"], "brief": w["brief"], "direction": w["direction"],
             "worst": _num(w["value"]), "worst_corner": w["corner"],
             "failing": f"{len(bad)}/{len(rs)}",
             "corners": sorted({r["corner"] for r in bad}, key=corner_key),
             "reason": reason(rs)}
        out.append(_kept(e, keep))
    return out


def _kept(e: dict, keep: dict) -> dict:
    for k, v in (keep.get((e["block"], e["row"])) or {}).items():
        if v:
            e[k] = v
    return e


def not_built(spec: dict, missing_faults: dict | None = None) -> list[dict]:
    """Entries for what the brief asks for and the study does not build: every table row and layout view
    of each block of a supply option with `built: false` (spec supply_options), and each planted fault of
    the brief that fullrate/faults.py does not plant ({the brief's words: [fault ids]},
    faults.missing_brief_faults())."""
    from .spec import option_corners
    out = []
    for oname, o in (spec.get("supply_options") or {}).items():
        if o["built"]:
            continue
        n = len(option_corners(spec, oname))
        where = (f"{o['name']} (spec supply_options.{oname}, built: false): {n} corners at "
                 + " ".join(f"{v:g}" for v in o["corners"]["vdd"]) + f" V, {o['devices']['nmos']} / "
                 f"{o['devices']['pmos'].removeprefix('sky130_fd_pr__')}, L >= {o['devices']['l_min']} um")
        for g in o["blocks"]:
            block = f"{oname}_{g}"
            for rid, row in spec["table"].items():
                if g in (row.get("blocks") or []):
                    out.append({"block": block, "row": rid, "kind": NOT_BUILT, "name": row["name"],
                                "unit": row["unit"], "limit": row["limit"], "brief": row["brief"],
                                "direction": row["direction"], "option": oname, "corners_to_run": n,
                                "reason": f"not built: {where}"})
            for v in o["views"]:
                out.append({"block": block, "row": v, "kind": NOT_BUILT, "name": VIEW_NAMES[v], "unit": None,
                            "limit": None, "brief": None, "direction": None, "option": oname,
                            "corners_to_run": n if v == "post_layout" else 0,
                            "reason": f"not built: the {g} layout of the {o['name']} (spec supply_options.{oname}, "
                                      f"built: false)"})
    for words, fs in (missing_faults or {}).items():
        out.append({"block": "faults", "row": ",".join(fs), "kind": NOT_BUILT, "name": words, "unit": None,
                    "limit": None, "brief": None, "direction": None, "option": None, "corners_to_run": 0,
                    "reason": f"not built: the brief's planted fault '{words}' is not planted by "
                              f"fullrate/faults.py ({', '.join(fs)} missing)"})
    return out


def load(path: Path | None = None) -> list[dict]:
    path = path or UNMET
    if not Path(path).exists():
        return []
    data = yaml.safe_load(Path(path).read_text()) or {}
    return list(data.get("rows") or [])


def _save(es: list[dict], path: Path) -> list[dict]:
    Path(path).write_text(_HEADER + yaml.safe_dump({"rows": es}, sort_keys=False, width=110, allow_unicode=True))
    return es


def _keep(path: Path) -> dict:
    return {(e["block"], e["row"]): {k: e.get(k) for k in ("cause", "out_of_reach")} for e in load(path)}


def write(rows: list[dict], path: Path | None = None, unbuilt: list[dict] = ()) -> list[dict]:
    """Regenerate the list from a full run's rows and the not-built entries (not_built); a designer's
    `cause` and `out_of_reach` records survive."""
    path = path or UNMET
    keep = _keep(path)
    return _save(entries(rows, keep) + [_kept(dict(e), keep) for e in unbuilt], path)


def refresh(unbuilt: list[dict], path: Path | None = None) -> list[dict]:
    """Rewrite only the not-built entries (`python -m fullrate unmet --refresh`): the measured entries
    stay as the last full run wrote them."""
    path = path or UNMET
    keep = _keep(path)
    measured = [{"block": e["block"], "row": e["row"], "kind": MEASURED, **e} for e in load(path) if kind(e) == MEASURED]
    return _save(measured + [_kept(dict(e), keep) for e in unbuilt], path)


def compare(rows: list[dict], listed: list[dict]) -> tuple[list[dict], list[tuple]]:
    """(new misses: failing rows not on the list, stale: (block, row, corner) listed but passing).
    Only the blocks and corners this run measured are compared. A `not built` entry lists no corner: a
    failing row of it is a new miss, a passing one makes it stale (the list must be regenerated)."""
    known = {(e["block"], e["row"]): set(e.get("corners") or []) for e in listed if kind(e) == MEASURED}
    unbuilt = {(e["block"], e["row"]) for e in listed if kind(e) == NOT_BUILT}
    new, stale = [], []
    for r in rows:
        key = (r["block"], r["figure"])
        listed_corners = known.get(key, set())
        if not r["pass"] and r["corner"] not in listed_corners:
            new.append(r)
        elif r["pass"] and (r["corner"] in listed_corners or key in unbuilt):
            stale.append((r["block"], r["figure"], r["corner"]))
    return new, stale


def _headings(log: Path) -> list[str]:
    if not Path(log).exists():
        return []
    return [ln.lstrip("#").strip() for ln in Path(log).read_text().splitlines() if ln.startswith("#")]


def out_of_reach_problems(e: dict, log: Path | None = None) -> list[str]:
    """Why an entry is not a valid out-of-reach row ([] when it is): a measured entry whose
    out_of_reach has an analysis, the best figure reached (still past the limit) and at least three
    attempts, each with what was changed, the figure it gave and a heading of reports/design-log.md
    (matched from its start, exactly one)."""
    o = e.get("out_of_reach")
    if not o:
        return ["no out_of_reach record"]
    if kind(e) != MEASURED:
        return [f"a {kind(e)} entry cannot be out of reach"]
    if not isinstance(o, dict):
        return ["out_of_reach is not a mapping"]
    bad = []
    if not (isinstance(o.get("analysis"), str) and o["analysis"].strip()):
        bad.append("no analysis")
    best = o.get("best")
    if isinstance(best, bool) or not isinstance(best, (int, float)):
        bad.append("no best figure")
    elif e.get("direction") in ("min", "max") and isinstance(e.get("limit"), (int, float)):
        if (best >= e["limit"]) if e["direction"] == "min" else (best <= e["limit"]):
            bad.append(f"best figure {best} meets the limit")
    at = o.get("attempts")
    at = at if isinstance(at, list) else []
    if len(at) < ATTEMPTS:
        bad.append(f"{len(at)} attempts recorded, {ATTEMPTS} needed")
    heads = _headings(log or DESIGN_LOG)
    for i, a in enumerate(at, 1):
        a = a if isinstance(a, dict) else {}
        if not (isinstance(a.get("change"), str) and a["change"].strip()):
            bad.append(f"attempt {i}: what was changed is missing")
        f = a.get("figure")
        if isinstance(f, bool) or not isinstance(f, (int, float)):
            bad.append(f"attempt {i}: no figure")
        ref = a.get("log")
        n = sum(h.startswith(ref.strip()) for h in heads) if isinstance(ref, str) and ref.strip() else 0
        if n != 1:
            bad.append(f"attempt {i}: design-log reference {ref!r} "
                       + ("is ambiguous" if n > 1 else "not found in reports/design-log.md"))
    return bad


def out_of_reach(e: dict, log: Path | None = None) -> bool:
    return not out_of_reach_problems(e, log)


def _limit_text(e: dict) -> str:
    op = ">=" if e["direction"] == "min" else "<="
    brief = ("= limit" if e["brief"] == e["limit"] else
             "the brief gives no figure" if e["brief"] is None else f"brief {op} {e['brief']}")
    return f"limit {op} {e['limit']} {e['unit']}, {brief}"


def lines(listed: list[dict], log: Path | None = None) -> list[str]:
    """One line per entry: what CI prints at the end of its summary."""
    out = []
    for e in listed:
        if kind(e) == NOT_BUILT:
            what = f"({_limit_text(e)})" if e.get("limit") is not None else f"({e['name']})"
            out.append(f"unmet {e['block']:15} {e['row']:13} NOT BUILT {what}: {e['reason'].removeprefix('not built: ')}"
                       + (f"; cause: {e['cause']}" if e.get("cause") else ""))
            continue
        worst = "not measured" if e["worst"] is None else f"{e['worst']} {e['unit']}"
        line = (f"unmet {e['block']:15} {e['row']:13} worst {worst} at {e['worst_corner']} "
                f"({_limit_text(e)}); fails {e['failing']}" + (f"; cause: {e['cause']}" if e.get("cause") else ""))
        if e.get("out_of_reach"):
            why = out_of_reach_problems(e, log)
            o = e["out_of_reach"]
            line += (f"; OUT OF REACH: best {o['best']} {e['unit']}, {len(o['attempts'])} attempts "
                     f"(design-log: {'; '.join(a['log'] for a in o['attempts'])}); analysis: {o['analysis']}"
                     if not why else f"; out_of_reach record not valid, a plain unmet row: {', '.join(why)}")
        out.append(line)
    return out


def release_line(listed: list[dict], path: Path | None = None, log: Path | None = None) -> str:
    if not Path(path or UNMET).exists():
        return "release blocked: no list of figures not yet met (reports/unmet.yaml): run make run"
    oor = sum(out_of_reach(e, log) for e in listed)
    if not listed:
        return "release allowed: every row met"
    if oor == len(listed):
        return f"release allowed: every row met but {oor} shown out of reach (printed above with their best figures)"
    nb = sum(kind(e) == NOT_BUILT for e in listed)
    return (f"release blocked: {len(listed)} rows not met ({nb} not built, {oor} shown out of reach; only rows "
            f"shown out of reach may stand at a release)")


def release_allowed(path: Path | None = None, log: Path | None = None) -> bool:
    """True when the list exists and every entry in it is a valid out-of-reach row (or it is empty)."""
    return Path(path or UNMET).exists() and all(out_of_reach(e, log) for e in load(path))
