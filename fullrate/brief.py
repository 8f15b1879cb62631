"""The user's brief read as data: its table (figure, sign, unit of every row), its corner list and its
bench conditions, parsed from the text itself, and the spec held against them.

The brief lives outside the repository (`<shared>/reference/brief.txt`, verbatim); `FULLRATE_SHARED`
names the shared folder, default the repository's sibling `shared/`. Nothing here copies a figure of
the brief: every number comes from its text, so a spec that lowers a row together with its `brief:`
figure, flips a sign or moves a corner or a bench condition disagrees with it.
"""
from __future__ import annotations

import math
import os
import re
from pathlib import Path

from . import ROOT


class BriefError(ValueError):
    """The brief is missing or a sentence the study relies on cannot be read; str() is one line."""


def path() -> Path:
    return Path(os.environ.get("FULLRATE_SHARED") or ROOT.parent / "shared") / "reference" / "brief.txt"


def read(p: Path | None = None) -> str:
    p = Path(p or path())
    try:
        return p.read_text()
    except OSError as e:
        raise BriefError(f"brief: {p}: cannot read ({e.strerror}); set FULLRATE_SHARED to the folder "
                         "holding reference/brief.txt") from None


# the words that name each table row in the brief (lower case); a clause must name exactly one row
ROW_WORDS = {
    "dc_gain": r"\bdc gain\b", "gbw": r"\bgbw\b", "pm": r"\bpm\b", "out_range": r"\boutput range\b",
    "slew": r"\bslew\b", "settle": r"\bsettling\b", "offset_sigma": r"\boffset sigma\b",
    "i_amp": r"\bamplifier current\b", "area": r"\barea\b", "sndr": r"\bsndr\b",
}
# added rows whose `brief:` figure is a figure of the brief given for another row: the differential
# sampler is held to the hold path's SNDR figure
BRIEF_SOURCE = {"sd_sndr": "sndr"}
SIGNS = {">=": "min", "<=": "max"}
WORDS = {"half": 0.5, "third": 1 / 3, "quarter": 0.25, "one": 1, "two": 2, "three": 3, "four": 4}
_CLAUSE = re.compile(r"^(?P<name>.+?)\s*(?P<sign>>=|<=)\s*(?P<num>[0-9]*\.?[0-9]+)\s*(?P<unit>[A-Za-z][A-Za-z0-9/]*)"
                     r"(?P<rest>.*)$", re.S)


def _sentence(text: str, start: str) -> str:
    """The sentence that begins with `start` (ends at a full stop followed by a space and a capital)."""
    m = re.search(re.escape(start) + r".*?\.(?=\s+[A-Z]|\s*$)", text, re.S)
    if not m:
        raise BriefError(f"brief: no sentence beginning {start!r}")
    return " ".join(m.group(0).split())


def _row(clause: str, where: str) -> tuple[str, dict]:
    m = _CLAUSE.match(clause.strip())
    if not m:
        raise BriefError(f"brief: {where}: no '<name> >=|<= <figure> <unit>' in {clause.strip()!r}")
    name = m["name"].lower()
    hits = [rid for rid, w in ROW_WORDS.items() if re.search(w, name)]
    if len(hits) != 1:
        raise BriefError(f"brief: {where}: {m['name']!r} names {len(hits)} table rows, expected one")
    return hits[0], {"figure": float(m["num"]), "direction": SIGNS[m["sign"]], "unit": m["unit"],
                     "name": m["name"], "rest": m["rest"].strip(" ,.")}


def table(text: str) -> dict[str, dict]:
    """{row id: {figure, direction, unit, name, rest}} for every row of the starting table and the
    hold path's SNDR sentence."""
    s = _sentence(text, "Starting table,")
    head, _, body = s.partition(":")
    rows = {}
    for clause in body.rstrip(".").split(";"):
        rid, r = _row(clause, "starting table")
        if rid in rows:
            raise BriefError(f"brief: starting table: row {rid} named twice")
        rows[rid] = r
    hold = _sentence(text, "Hold path")
    m = re.search(r"(SNDR\s*(>=|<=)\s*[0-9.]+\s*\S+)", hold)
    if not m:
        raise BriefError("brief: hold path: no 'SNDR >=|<= <figure> <unit>'")
    rid, r = _row(m.group(1), "hold path")
    rows[rid] = r
    return rows


def _num(pattern: str, s: str, what: str) -> re.Match:
    m = re.search(pattern, s)
    if not m:
        raise BriefError(f"brief: {what} not found")
    return m


def corners(text: str) -> dict:
    """The corner list: {process: [...], temp: [...], vdd: [...], nominal_vdd: v}."""
    m = _num(r"corner list \(([^;()]+);([^;()]+?)\s*C;\s*([0-9.]+)\s*V\s*\+/-\s*([0-9.]+)\s*%\)", text, "the corner list")
    vnom, tol = float(m[3]), float(m[4]) / 100
    return {"process": [p.strip() for p in m[1].split(",")],
            "temp": [float(t) for t in m[2].split(",")],
            "vdd": [round(vnom * (1 - tol), 6), vnom, round(vnom * (1 + tol), 6)], "nominal_vdd": vnom}


def short_form(text: str) -> dict:
    """CI's short form: the typical corner and at least N extreme corners."""
    m = _num(r"at typical and at least (\w+) extreme corners", text, "the short form's corners")
    n = WORDS.get(m[1].lower(), None) if not m[1].isdigit() else int(m[1])
    if n is None:
        raise BriefError(f"brief: short form: {m[1]!r} is no count")
    return {"extremes": int(n)}


def near_nyquist(npts: int) -> int:
    """The coherent tone nearest Nyquist: the largest cycle count below npts/2 prime to npts."""
    return max(m for m in range(1, (npts + 1) // 2) if math.gcd(m, npts) == 1 and 2 * m < npts)


def bench(text: str) -> dict:
    """The bench conditions the brief states: load, step, settling band, output-range criterion, hold
    capacitor, sample rate, tone amplitude, FFT length and the near-Nyquist cycle count."""
    rows = table(text)
    st = _sentence(text, "Starting table,")
    cl = float(_num(r"Starting table,\s*([0-9.]+)\s*pF load", st, "the table's load")[1]) * 1e-12
    settle = _num(r"([0-9.]+)\s*%\s*settling of a ([0-9.]+)\s*V step", rows["settle"]["name"], "the settling band and step")
    half = _num(r"above (\w+) its peak", rows["out_range"]["rest"], "the output-range criterion")
    if half[1].lower() not in WORDS:
        raise BriefError(f"brief: output range: {half[1]!r} is no fraction")
    hold = _sentence(text, "Hold path")
    fs = float(_num(r"([0-9.]+)\s*MS/s", hold, "the hold path's sample rate")[1]) * 1e6
    vpp = float(_num(r"([0-9.]+)\s*Vpp", hold, "the hold path's tone amplitude")[1])
    npts = int(_num(r"coherent\s+(\d+)-point FFT", hold, "the FFT length")[1])
    if "near-Nyquist" not in hold:
        raise BriefError("brief: hold path: the tone's frequency (near-Nyquist) not found")
    ch = float(_num(r"([0-9.]+)\s*pF cap_mim_m3_1 track-and-hold", " ".join(text.split()), "the hold capacitor")[1]) * 1e-12
    return {"cl": cl, "step": float(settle[2]), "settle_band": float(settle[1]) / 100,
            "outrange_fraction": WORDS[half[1].lower()], "ch": ch, "fs": fs, "vpp": vpp, "npts": npts,
            "cycles": near_nyquist(npts)}


def _eq(a, b) -> bool:
    return isinstance(a, (int, float)) and not isinstance(a, bool) and math.isclose(float(a), float(b),
                                                                                  rel_tol=1e-9, abs_tol=1e-15)


def stricter_or_equal(direction: str, limit: float, figure: float) -> bool:
    return limit >= figure if direction == "min" else limit <= figure


def compare(spec: dict, text: str) -> list[str]:
    """Every way the spec disagrees with the brief, one line each (empty: it agrees)."""
    out = []
    tab = spec["table"]
    rows = table(text)
    for rid, b in rows.items():
        op = ">=" if b["direction"] == "min" else "<="
        r = tab.get(rid)
        if r is None:
            out.append(f"table.{rid}: the brief's row '{b['name']} {op} {b['figure']:g} {b['unit']}' is missing")
            continue
        if r.get("unit") != b["unit"]:
            out.append(f"table.{rid}.unit: {r.get('unit')!r}, the brief's is {b['unit']!r}")
        if not _eq(r.get("brief"), b["figure"]):
            out.append(f"table.{rid}.brief: {r.get('brief')!r}, the brief's figure is {b['figure']:g} {b['unit']}")
        if r.get("direction") != b["direction"]:
            out.append(f"table.{rid}.direction: {r.get('direction')!r}, the brief's is {b['direction']} ({op})")
        lim = r.get("limit")
        if isinstance(lim, (int, float)) and not stricter_or_equal(b["direction"], lim, b["figure"]):
            out.append(f"table.{rid}.limit: {lim} eases the brief's {op} {b['figure']:g} {b['unit']}")
    for rid, r in tab.items():
        if rid in rows or r.get("brief") is None:
            continue
        src = BRIEF_SOURCE.get(rid)
        if src is None:
            out.append(f"table.{rid}.brief: {r['brief']} but the brief gives no figure for this row (brief: null)")
            continue
        b = rows[src]
        if not _eq(r["brief"], b["figure"]) or r.get("direction") != b["direction"] or r.get("unit") != b["unit"]:
            out.append(f"table.{rid}: brief {r['brief']} {r.get('unit')} ({r.get('direction')}), the brief's {src} "
                       f"figure is {b['figure']:g} {b['unit']} ({b['direction']})")
        elif not stricter_or_equal(b["direction"], r["limit"], b["figure"]):
            out.append(f"table.{rid}.limit: {r['limit']} eases the brief's {b['figure']:g} {b['unit']}")
    c, sc = corners(text), spec["corners"]
    if list(sc["process"]) != c["process"]:
        out.append(f"corners.process: {sc['process']}, the brief's list is {c['process']}")
    if len(sc["temp"]) != len(c["temp"]) or not all(_eq(a, b) for a, b in zip(sc["temp"], c["temp"])):
        out.append(f"corners.temp: {sc['temp']}, the brief's list is {c['temp']}")
    if len(sc["vdd"]) != len(c["vdd"]) or not all(_eq(a, b) for a, b in zip(sc["vdd"], c["vdd"])):
        out.append(f"corners.vdd: {sc['vdd']}, the brief's {c['nominal_vdd']} V +/- 10 % is {c['vdd']}")
    if not _eq(spec["supply"]["vdd"], c["nominal_vdd"]):
        out.append(f"supply.vdd: {spec['supply']['vdd']}, the brief's nominal is {c['nominal_vdd']} V")
    out += short_problems(spec["corners"]["short"], c, short_form(text)["extremes"])
    bc = bench(text)
    for where, v, want in (("load.cl", spec["load"]["cl"], bc["cl"]), ("hold.ch", spec["hold"]["ch"], bc["ch"]),
                           ("hold.fs", spec["hold"]["fs"], bc["fs"]),
                           ("hold.amplitude_vpp", spec["hold"]["amplitude_vpp"], bc["vpp"]),
                           ("hold.npts", spec["hold"]["npts"], bc["npts"]),
                           ("hold.cycles", spec["hold"]["cycles"], bc["cycles"])):
        if not _eq(v, want):
            out.append(f"{where}: {v}, the brief's is {want:g}")
    return out


def is_typical(c: dict, lists: dict) -> bool:
    return c["process"] == "tt" and _eq(c["temp"], 27) and _eq(c["vdd"], lists["nominal_vdd"])


def is_extreme(c: dict, lists: dict) -> bool:
    """A corner at a skewed process and at an end of both the temperature and the supply range."""
    return (c["process"] != "tt" and any(_eq(c["temp"], t) for t in (min(lists["temp"]), max(lists["temp"])))
            and any(_eq(c["vdd"], v) for v in (min(lists["vdd"]), max(lists["vdd"]))))


def short_problems(short: list[dict], lists: dict, extremes: int) -> list[str]:
    """The short form against a corner list: each corner on it, the typical one and `extremes` extremes."""
    out = []
    for i, c in enumerate(short):
        if (c.get("process") not in lists["process"] or not any(_eq(c.get("temp"), t) for t in lists["temp"])
                or not any(_eq(c.get("vdd"), v) for v in lists["vdd"])):
            out.append(f"corners.short[{i}]: {c} is not a corner of the list")
    if not any(is_typical(c, lists) for c in short):
        out.append("corners.short: no typical corner (tt, 27 C, nominal supply)")
    n = sum(is_extreme(c, lists) for c in short)
    if n < extremes:
        out.append(f"corners.short: {n} extreme corners, at least {extremes} needed")
    return out
