"""Compare two run records: what moved beyond tolerance, what changed pass/fail, rows only in one, and
which provenance differs.

    python -m fullrate.compare [RUN_A RUN_B]       (make compare [A=... B=...])

A record is a folder written by check.save_record (figures.csv + provenance.yaml), the name of such a
folder under build/runs/, or a figures CSV (e.g. reports/baseline.csv; its provenance is read from
`<stem>.provenance.yaml` or `<stem>.yaml` beside it when present). Without arguments: the last two
records in build/runs/ sorted by name (the names start with the timestamp), older first.

Exit 0 whatever the differences (they are information, not failures); exit 2 with one line naming the
record or field on bad input.
"""
from __future__ import annotations

import csv
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import BUILD

# unit -> (absolute floor, relative tolerance): a figure moved when |b - a| > max(floor, rel * max(|a|, |b|)).
# dB and deg are absolute (a relative band on a log figure or a phase means nothing); the rest 0.5 %
# relative with a floor so that figures near zero (a systematic offset) do not flag their last digit.
# figures.csv holds 6 significant digits, so identical inputs compare exactly equal anyway. dB at 0.01:
# every figure repeats bit for bit (the kT/C noise of the FFT decks is a seeded draw), so a 0.01 dB move
# is a real one (the 0.1 dB band once hid TRNOISE's run-to-run noise and every real move under it).
TOLERANCES: dict[str, tuple[float, float]] = {
    "dB": (0.01, 0.0),
    "deg": (0.5, 0.0),
    "MHz": (0.01, 0.005),
    "V/us": (0.01, 0.005),
    "ns": (0.01, 0.005),
    "uA": (0.01, 0.005),
    "mV": (0.01, 0.005),
    "V": (0.001, 0.005),
    "mm2": (1e-5, 0.005),
}
DEFAULT_TOL = (1e-9, 0.005)          # any other unit
COLUMNS = ["block", "corner", "figure", "unit", "value", "limit", "brief", "direction", "margin", "pass", "deck"]
PROV_KEYS = ["git", "dirty", "spec_hash", "seed", "corners"]   # listed first; tool versions follow


class BadInput(ValueError):
    """One line naming the missing record or field."""


@dataclass
class Record:
    name: str
    rows: dict            # (block, corner, figure) -> row dict (value/limit as float or None)
    prov: dict | None     # None: no provenance stored with this record


@dataclass
class Diff:
    a: Record
    b: Record
    moved: list = field(default_factory=list)       # (key, unit, va, vb, tol)
    flipped: list = field(default_factory=list)     # (key, pass_a, pass_b, va, vb, limit)
    limits: list = field(default_factory=list)      # (key, limit_a, limit_b)
    only_a: list = field(default_factory=list)
    only_b: list = field(default_factory=list)
    prov: list = field(default_factory=list)        # (key, value_a, value_b)

    @property
    def clean(self) -> bool:
        return not (self.moved or self.flipped or self.limits or self.only_a or self.only_b or self.prov)


def tolerance(unit: str, a: float, b: float) -> float:
    floor, rel = TOLERANCES.get(unit, DEFAULT_TOL)
    return max(floor, rel * max(abs(a), abs(b)))


def tolerance_text() -> str:
    parts = []
    for u, (floor, rel) in TOLERANCES.items():
        parts.append(f"{u} {floor:g}" if not rel else f"{u} {rel * 100:g} % (floor {floor:g})")
    return "; ".join(parts) + f"; other units {DEFAULT_TOL[1] * 100:g} % (floor {DEFAULT_TOL[0]:g})"


def _num(s: str, where: str) -> float | None:
    s = (s or "").strip()
    if s == "":
        return None
    try:
        return float(s)
    except ValueError:
        raise BadInput(f"{where}: not a number: {s!r}") from None


def read_csv(path: Path) -> dict:
    if not path.is_file():
        raise BadInput(f"compare: no such record: {path}")
    with open(path, newline="") as f:
        rd = csv.DictReader(f)
        missing = [c for c in ("block", "corner", "figure", "unit", "value", "limit", "pass")
                   if c not in (rd.fieldnames or [])]
        if missing:
            raise BadInput(f"compare: {path}: missing column '{missing[0]}'")
        rows = {}
        for i, r in enumerate(rd, start=2):
            key = (r["block"], r["corner"], r["figure"])
            if key in rows:
                raise BadInput(f"compare: {path} line {i}: duplicate row {' '.join(key)}")
            if r["pass"] not in ("PASS", "FAIL"):
                raise BadInput(f"compare: {path} line {i}: field 'pass' is {r['pass']!r}, not PASS/FAIL")
            rows[key] = {**r, "value": _num(r["value"], f"compare: {path} line {i} value"),
                         "limit": _num(r["limit"], f"compare: {path} line {i} limit"), "pass": r["pass"] == "PASS"}
    return rows


def _read_prov(path: Path) -> dict:
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise BadInput(f"compare: {path}: not YAML ({str(e).splitlines()[0]})") from None
    if not isinstance(data, dict):
        raise BadInput(f"compare: {path}: not a mapping")
    return data


def load(arg: str | Path, runs: Path | None = None) -> Record:
    """A record folder, a folder name under build/runs, or a CSV."""
    runs = runs or BUILD / "runs"
    p = Path(arg)
    if not p.exists() and not p.is_absolute() and (runs / p).exists():
        p = runs / p
    if p.is_dir():
        csvp, provp = p / "figures.csv", p / "provenance.yaml"
        if not csvp.is_file():
            raise BadInput(f"compare: record {p} has no figures.csv")
        if not provp.is_file():
            raise BadInput(f"compare: record {p} has no provenance.yaml")
        return Record(str(p), read_csv(csvp), _read_prov(provp))
    if p.suffix == ".csv":
        rows = read_csv(p)
        side = [p.with_name(p.stem + ".provenance.yaml"), p.with_name(p.stem + ".yaml")]
        if p.name == "figures.csv":
            side.append(p.with_name("provenance.yaml"))
        prov = next((_read_prov(s) for s in side if s.is_file()), None)
        return Record(str(p), rows, prov)
    raise BadInput(f"compare: no such record: {arg}")


def last_two(runs: Path | None = None) -> tuple[Path, Path]:
    runs = runs or BUILD / "runs"
    recs = sorted(d for d in runs.glob("*") if d.is_dir()) if runs.is_dir() else []
    if len(recs) < 2:
        raise BadInput(f"compare: need two records in {runs}, found {len(recs)} (run `make check` twice, or name two)")
    return recs[-2], recs[-1]


def _same(a: float | None, b: float | None) -> bool:
    if a is None or b is None:
        return a is b
    if math.isnan(a) or math.isnan(b):
        return math.isnan(a) and math.isnan(b)
    if math.isinf(a) or math.isinf(b):
        return a == b
    return False


def compare(a: Record, b: Record) -> Diff:
    d = Diff(a, b)
    for key in sorted(a.rows.keys() | b.rows.keys()):
        ra, rb = a.rows.get(key), b.rows.get(key)
        if rb is None:
            d.only_a.append(key)
            continue
        if ra is None:
            d.only_b.append(key)
            continue
        va, vb = ra["value"], rb["value"]
        if not _same(va, vb):
            if va is None or vb is None or not all(map(math.isfinite, (va, vb))):
                d.moved.append((key, rb["unit"], va, vb, None))   # measured in one only, or inf/nan
            else:
                tol = tolerance(rb["unit"], va, vb)
                if abs(vb - va) > tol:
                    d.moved.append((key, rb["unit"], va, vb, tol))
        if ra["pass"] != rb["pass"]:
            d.flipped.append((key, ra["pass"], rb["pass"], va, vb, rb["limit"]))
        if ra["limit"] != rb["limit"] or ra["unit"] != rb["unit"]:
            d.limits.append((key, f"{ra['limit']} {ra['unit']}", f"{rb['limit']} {rb['unit']}"))
    if a.prov is not None and b.prov is not None:
        keys = PROV_KEYS + sorted((a.prov.keys() | b.prov.keys()) - set(PROV_KEYS))
        for k in keys:
            if a.prov.get(k) != b.prov.get(k):
                d.prov.append((k, a.prov.get(k, "(absent)"), b.prov.get(k, "(absent)")))
    elif (a.prov is None) != (b.prov is None):
        d.prov.append(("provenance", "recorded" if a.prov else "not recorded", "recorded" if b.prov else "not recorded"))
    return d


def _v(x: float | None) -> str:
    return "—" if x is None else f"{x:.6g}"


def _k(key) -> str:
    return f"{key[0]:13} {key[1]:16} {key[2]:13}"


def report(d: Diff) -> str:
    L = [f"compare A = {d.a.name}", f"        B = {d.b.name}",
         f"tolerance per unit (moved when |B-A| > max(floor, rel x max(|A|,|B|))): {tolerance_text()}", ""]
    if d.a.prov is None and d.b.prov is None:
        L.append("provenance: not recorded for either")
    elif d.prov:
        L.append(f"provenance differs ({len(d.prov)}):")
        L += [f"  {k}: {va} -> {vb}" for k, va, vb in d.prov]
    else:
        L.append("provenance: identical")
    L.append("")
    L.append(f"moved beyond tolerance ({len(d.moved)}):")
    for key, unit, va, vb, tol in d.moved:
        relative = TOLERANCES.get(unit, DEFAULT_TOL)[1] > 0      # no % on dB or deg
        rel = f" ({(vb - va) / abs(va) * 100:+.1f} %)" if tol is not None and va and relative else ""
        L.append(f"  {_k(key)} {_v(va):>10} -> {_v(vb):<10} {unit}{rel}" + (f"  tol {tol:.3g}" if tol is not None else ""))
    L.append(f"pass/fail changed ({len(d.flipped)}):")
    for key, pa, pb, va, vb, lim in d.flipped:
        L.append(f"  {_k(key)} {'PASS' if pa else 'FAIL'} -> {'PASS' if pb else 'FAIL'} (value {_v(va)} -> {_v(vb)}, limit {_v(lim)})")
    if d.limits:
        L.append(f"limit or unit changed ({len(d.limits)}):")
        L += [f"  {_k(k)} {la} -> {lb}" for k, la, lb in d.limits]
    L.append(f"only in A ({len(d.only_a)}):")
    L += [f"  {_k(k)}" for k in d.only_a]
    L.append(f"only in B ({len(d.only_b)}):")
    L += [f"  {_k(k)}" for k in d.only_b]
    common = len(d.a.rows.keys() & d.b.rows.keys())
    L += ["", f"{common} rows in both: " + ("no difference" if d.clean else
          f"{len(d.moved)} moved, {len(d.flipped)} changed pass/fail, {len(d.limits)} limits changed, "
          f"{len(d.only_a)} only in A, {len(d.only_b)} only in B, {len(d.prov)} provenance fields differ")]
    return "\n".join(L)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 0:
            pa, pb = last_two()
        elif len(argv) == 2:
            pa, pb = argv
        else:
            raise BadInput("usage: python -m fullrate.compare [RUN_A RUN_B]")
        d = compare(load(pa), load(pb))
    except BadInput as e:
        print(str(e), file=sys.stderr)
        return 2
    print(report(d))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
