"""The datasheet (reports/datasheet.md) rebuilt from results already under build/.

Sources, in this order: build/full/figures (make run) when present, else build/check/figures (make
check); the datasheet says which. Post-layout columns come from reports/figures/<block>-post.md where
those exist; the switch-only hold-path study from build/th/study.json, the sampler from build/sampler/,
the flip-around hold and the error budget from build/flip/ and build/holdpath/ (make run and make check
write the studies they run). A headline on top gives the blocks signed off (reports/signoff.yaml) and
the entries of reports/unmet.yaml; each (block, row) that fails is one red line; each block states the
conditions its decks were rendered with. Nothing here re-measures a table figure: the only simulations are the tt plot decks (benches/plot_*.spice.j2, via sim.run_all) whose
waveforms go to build/datasheet/ and become small PNGs in reports/datasheet/. A block with no results
gets a sentence saying so, never an empty table.

    python -m fullrate.datasheet [spec.yaml] [--no-plots]      (make datasheet)
    fullrate.datasheet.write(spec)                             (end of make run)
"""
from __future__ import annotations

import argparse
import csv
import importlib.util
import json
import math
import re
import sys
from pathlib import Path

from . import BUILD, REPORTS, ROOT, check
from .spec import all_corners, corner_key, corner_name

OPAMPS = ["opamp_a", "opamp_b", "opamp_c"]
SWITCHES = ["bootstrap", "tgate"]
OPAMP_ROWS = ["dc_gain", "gbw", "pm", "out_range", "slew", "settle", "offset_sigma", "i_amp", "area"]
TT = {"process": "tt", "temp": 27.0, "vdd": 1.8}
PNG_MAX = 60_000          # bytes per plot
DPI = 80
PLOTS = ["loopgain", "step", "outrange", "noise", "startup"]
PINS = {
    "inp": "non-inverting input", "inn": "inverting input", "out": "output",
    "vdd": "supply (1.8 V nominal)", "vss": "ground", "vin": "analog input",
    "vhold": "held output (top plate of the 1 pF hold capacitor)",
    "clk": "sample clock (high = track)", "clkb": "complementary sample clock",
}


# ------------------------------------------------------------------------------------------- reading
def results_dir(build: Path = BUILD) -> tuple[Path | None, str]:
    """(figures dir, sentence naming it); None when neither run has left figures."""
    full, short = build / "full" / "figures", build / "check" / "figures"
    if full.is_dir() and any(full.glob("*.csv")):
        return full, f"`{_rel(full)}` (the full run, `make run`)"
    if short.is_dir() and any(short.glob("*.csv")):
        return short, (f"`{_rel(short)}` (the short form, `make check`: not the full corner set; "
                       f"`{_rel(full)}` does not exist)")
    return None, f"neither `{_rel(full)}` nor `{_rel(short)}` holds results"


def _rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def _f(s):
    if s is None or s == "" or s == "—":
        return None
    try:
        return float(s)
    except ValueError:
        return None


def read_rows(path: Path) -> list[dict]:
    """A check.py figures CSV -> rows with floats (value/margin None when missing) and pass as bool."""
    if not path.exists():
        return []
    out = []
    with open(path, newline="") as f:
        for r in csv.DictReader(f):
            v, lim = _f(r["value"]), float(r["limit"])
            # judged again here: a row passes only when the CSV says so AND the value meets the limit
            m = None if v is None else (v - lim if r["direction"] == "min" else lim - v)
            out.append({**r, "value": v, "margin": m, "limit": lim, "brief": float(r["brief"]),
                        "pass": r["pass"] == "PASS" and m is not None and m >= 0})
    return out


def post_cells(rows: list[dict], tt: str, unit: str = "") -> tuple[str, str, list[dict]]:
    """Post-layout columns of a datasheet row: 'min / typ / max', the pass count, and the failing rows."""
    pv = [r["value"] for r in rows if r["value"] is not None]
    typ = next((r["value"] for r in rows if r["corner"] == tt), None)
    col = f"{fmt(min(pv) if pv else None, unit)} / {fmt(typ, unit)} / {fmt(max(pv) if pv else None, unit)}"
    bad = [r for r in rows if not r["pass"]]
    return col, ("PASS" if not bad else f"**FAIL** {len(bad)}/{len(rows)}"), bad


def _md_rows(path: Path, ncols: int) -> list[list[str]]:
    """Cells of the corner rows (first cell like 'tt_27C_1p80V') of a markdown table with ncols columns."""
    if not path.exists():
        return []
    rows = ([x.strip() for x in line.strip().strip("|").split("|")] for line in path.read_text().splitlines())
    return [c for c in rows if len(c) == ncols and re.match(r"^[a-z]{2}_", c[0])]


def read_post(path: Path) -> list[dict]:
    """reports/figures/opamp_*-post.md: | corner | figure | unit | pre | post | limit | brief | post result |."""
    return [{"corner": c[0], "figure": c[1], "unit": c[2], "pre": _f(c[3]), "value": _f(c[4]),
             "pass": c[7].startswith("PASS"), "result": c[7]} for c in _md_rows(path, 8)]


def read_th_post(path: Path) -> list[dict]:
    """reports/figures/th_*-post.md SNDR table: | corner | pre | post | post-pre | limit | brief | result | s |."""
    num = lambda s: _f(s.split(" ")[0])
    return [{"corner": c[0], "pre": num(c[1]), "value": num(c[2]), "pass": c[6].startswith("PASS"), "result": c[6]}
            for c in _md_rows(path, 8)]


def hold_timing(spec: dict, switch: str) -> str:
    """The clock and the sampling instants of the hold-path decks (trackhold._timing, as fft_job renders them)."""
    from . import trackhold as th
    T, clk, clkb, toff = th._timing(spec, spec["supply"]["vdd"], complement=(switch == "tgate"))
    track = clk["pw"] + 2 * clk["tr"]
    hold = ("clkb its exact complement" if switch == "tgate" else
            f"clkb high {clkb['pw'] * 1e9:.2f} ns from {clkb['td'] * 1e9:.2f} ns ({(clkb['td'] - track) * 1e9:.2f} ns "
            "non-overlap)")
    return (f"period {T * 1e9:g} ns, clk high (track) {clk['pw'] * 1e9:.2f} ns plus {clk['tr'] * 1e9:g} ns edges, {hold}; "
            f"each sample read {toff * 1e9:.2f} ns into its period, after a {th.N_LEAD}-period lead-in")


def hold_conditions(spec: dict, switch: str) -> str:
    h = spec["hold"]
    fin = h["cycles"] / h["npts"] * h["fs"]
    return (f"{h['ch'] * 1e12:g} pF hold capacitor, {h['fs'] / 1e6:g} MS/s, {h['amplitude_vpp']:g} Vpp tone at "
            f"{h['cycles']}/{h['npts']} fs = {fin / 1e6:.3f} MHz, common mode {spec['design']['vcm']:g} V, "
            f"{h['npts']}-point coherent FFT, kT/C noise on; timing: {hold_timing(spec, switch)}")


def study_label(path: Path) -> str:
    """Which run wrote a study file (its `_label` / `label`), for the section that reads it."""
    try:
        d = json.loads(Path(path).read_text())
    except (OSError, ValueError):
        return "no run"
    return d.get("_label") or d.get("label") or "a run that did not name itself"


def read_th_study(path: Path) -> dict:
    """build/th/study.json -> {switch: [{corner, ok, sndr, sfdr, thd, enob, error}]}."""
    if not path.exists():
        return {}
    d = json.loads(path.read_text())
    out: dict = {}
    for k, v in d.items():
        if "|" not in k:       # `_label`: which run wrote it
            continue
        sw, cn = k.split("|")
        ok = v.get("ok") in (True, "True")
        out.setdefault(sw, []).append({"corner": cn, "ok": ok, "error": v.get("error", ""),
                                       **{m: _f(v.get(m)) if ok else None for m in ("sndr", "sfdr", "thd", "enob")}})
    return out


def post_worst(post: list[dict], bad: list[dict]) -> tuple | None:
    """(corners, failing, worst value, its corner) of a post-layout table; a corner with no value is worst."""
    if not post:
        return None
    w = min(post, key=lambda r: (r["value"] is not None, r["value"] if r["value"] is not None else 0))
    return len(post), len(bad), w["value"], w["corner"]


def judged_post(r: dict, t: dict) -> dict:
    """A post-layout table row with the table row's limit, brief and direction, and its margin."""
    ok, m = check.judge(t, r["value"])
    return {**r, "limit": t["limit"], "brief": t["brief"], "direction": t["direction"], "margin": m,
            "pass": r["pass"] and ok}


def opamp_conditions(spec: dict, topo: str, corners, tt: str) -> str:
    """The conditions the op-amp benches ran at, from the values the decks are rendered with
    (benches._ctx: the topology's bench common mode, the load, the step)."""
    from . import benches
    vcm, st = benches.bench_vcm(spec, topo), benches.STEP
    return (f"**Operating conditions** (as the benches ran): unity-gain buffer, {spec['load']['cl'] * 1e12:g} pF load, "
            f"bench common mode {vcm:g} V (the spec's `vcm_bench` for opamp_{topo}; the hold path runs at "
            f"{spec['design']['vcm']:g} V), step {vcm - st / 2:g} -> {vcm + st / 2:g} V ({st:g} V), settling band "
            f"+-{benches.SETTLE_TOL * 100:g} % of the step; corners run: {corners_text(spec, corners)}; typ = {tt}.")


def mc_line(md: Path) -> str | None:
    if not md.exists():
        return None
    m = re.search(r"sigma ([\d.]+) mV over (\d+) samples, 95 % interval ([\d.]+) \.\. ([\d.]+) mV", md.read_text())
    return f"{m.group(1)} mV (n = {m.group(2)}, 95 % CI {m.group(3)} .. {m.group(4)})" if m else None


def pins(kind: str, switch: str = "") -> list[str]:
    """The .subckt line of the block's netlist (built netlist first, else the cell template)."""
    if kind.startswith("opamp_"):
        cands = [BUILD / "netlists" / f"{kind}.spice", ROOT / "cells" / "opamp.spice.j2"]
    elif kind == "frontend":
        cands = [ROOT / "cells" / "frontend.spice.j2"]
    else:
        cands = [ROOT / "cells" / f"{kind}.spice.j2"]
    for p in cands:
        if p.exists():
            # templates carry jinja fields in the name (frontend_{{ switch }}): blank them first
            m = re.search(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", re.sub(r"\{\{.*?\}\}", "X", p.read_text()))
            if m:
                return m.group(2).split()
    return []


# ------------------------------------------------------------------------------------------ judging
def _op(direction: str) -> str:
    return ">=" if direction == "min" else "<="


fmt = check._fmt     # one number format for every table


def summary(rows: list[dict], tt: str) -> dict | None:
    """min / typ / max of one figure's rows, the worst row (smallest margin; a missing value is worst)."""
    if not rows:
        return None
    vals = [r["value"] for r in rows if r["value"] is not None]
    typ = next((r["value"] for r in rows if r["corner"] == tt), None)
    worst = min(rows, key=lambda r: (r["margin"] is not None, r["margin"] if r["margin"] is not None else 0))
    fails = [r for r in rows if not r["pass"]]
    return {"min": min(vals) if vals else None, "max": max(vals) if vals else None, "typ": typ, "worst": worst,
            "fails": fails, "n": len(rows), "all_pass": not fails}


def norm_margin(margin: float | None, limit: float) -> float:
    if margin is None:
        return -math.inf
    return margin / abs(limit) if limit else margin


def winner(cands: dict[str, list[dict]]) -> tuple[str | None, list[tuple], str]:
    """cands: {name: [{figure, all_pass, margin, limit, n_fail}]} -> (winner, ranking, why).
    Fewest failing (row, corner) pairs first (an amplifier unstable at most corners cannot win on the
    two rows it meets); then rows met at all corners; then the tightest row's margin relative to its
    limit. n_fail defaults to 0 for a passing row and 1 for a failing one."""
    if not cands:
        return None, [], "no candidates with results"
    score = {}
    for name, rows in cands.items():
        n_ok = sum(bool(r["all_pass"]) for r in rows)
        n_fail = sum(r.get("n_fail", 0 if r["all_pass"] else 1) for r in rows)
        tight = min(rows, key=lambda r: norm_margin(r["margin"], r["limit"])) if rows else None
        score[name] = (n_ok, norm_margin(tight["margin"], tight["limit"]) if tight else -math.inf, len(rows),
                       tight["figure"] if tight else "—", n_fail)
    rank = sorted(score.items(), key=lambda kv: (-kv[1][4], kv[1][0], kv[1][1]), reverse=True)
    best = rank[0]
    if len(rank) == 1:
        return best[0], rank, f"{best[0]} is the only candidate with results"
    second = rank[1]
    if best[1][4] < second[1][4]:
        why = (f"{best[0]} fails {best[1][4]} (row, corner) pairs against {second[0]}'s {second[1][4]}; "
               f"it meets {best[1][0]}/{best[1][2]} rows at every corner, {second[0]} {second[1][0]}/{second[1][2]}")
    elif best[1][0] > second[1][0]:
        why = (f"{best[0]} meets {best[1][0]}/{best[1][2]} rows at every corner, "
               f"{second[0]} {second[1][0]}/{second[1][2]}")
    else:
        why = (f"all leaders meet {best[1][0]}/{best[1][2]} rows at every corner; {best[0]}'s tightest row "
               f"({best[1][3]}) keeps {100 * best[1][1]:+.1f} % of its limit against {second[0]}'s "
               f"({second[1][3]}) {100 * second[1][1]:+.1f} %")
    return best[0], rank, why


red_line = check.red_line     # one red-row format for every section (hold paths too)


def detail_file(figdir: Path, name: str) -> str:
    """Where a reader finds a table's per-corner detail: the published copy in reports/figures/ when it
    is the same file (make run publishes build/full/figures there), else the run's own."""
    src, pub = Path(figdir) / name, REPORTS / "figures" / name
    if src.exists() and pub.exists() and src.resolve() != pub.resolve() and src.read_bytes() == pub.read_bytes():
        return _rel(pub)
    return _rel(src)


def ordered(corners) -> list[str]:
    """Corner names in the spec's one order (spec.corner_key: tt 27 C 1.8 V first, then tt ss ff sf fs)."""
    return sorted(set(corners), key=corner_key)


def corners_text(spec: dict, corners) -> str:
    """'N (names in the spec's order)', or the whole set named by its axes when every corner ran."""
    cs = ordered(corners)
    full = ordered(corner_name(c) for c in all_corners(spec))
    if cs == full:
        c = spec["corners"]
        return (f"{len(cs)}, every corner of the spec (process {', '.join(c['process'])} x "
                f"{', '.join(str(t) for t in c['temp'])} C x {', '.join(str(v) for v in c['vdd'])} V)")
    return f"{len(cs)} ({', '.join(cs)})"


def slug(title: str) -> str:
    """The anchor a markdown renderer gives a heading (lower case, punctuation dropped, spaces to '-')."""
    return re.sub(r"[^\w\- ]", "", title.strip().lower()).replace(" ", "-")


# --------------------------------------------------------------------------------------- sections
def opamp_section(spec: dict, block: str, figdir: Path | None, tt: str, post_dir: Path, plots: dict) -> list[str]:
    topo = block[-1]
    L = [f"## {block}: {spec['topologies'][topo]['name']}", ""]
    p = pins(block)
    L += ["**Pins** (`.subckt " + block + " " + " ".join(p) + "`): " +
          "; ".join(f"`{x}` {PINS.get(x, '')}" for x in p) if p else "**Pins**: netlist not found.", ""]
    rows = read_rows(figdir / f"{block}.csv") if figdir else []
    if not rows:
        L += [f"**No results for {block}**: `{_rel(figdir / (block + '.csv')) if figdir else 'build/*/figures'}` "
              "is missing. Run `make check` or `make run`; no figure of this block is shown.", ""]
        return L
    L += [opamp_conditions(spec, topo, [r["corner"] for r in rows], tt), ""]
    post = read_post(post_dir / f"{block}-post.md")
    detail = detail_file(figdir, f"{block}.md")
    L += ["| figure | unit | min | typ | max | worst corner | MC sigma | limit | brief | worst margin | "
          "post-layout min / typ / max | pre result | post result |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    fails, post_fails = [], []
    for fig in OPAMP_ROWS:
        t = spec["table"][fig]
        u = t["unit"]
        rs = [r for r in rows if r["figure"] == fig]
        s = summary(rs, tt)
        if s is None:
            L.append(f"| {t['name']} | {u} | — | — | — | — | — | {_op(t['direction'])} {t['limit']} | "
                     f"{_op(t['direction'])} {t['brief']} | — | — | **FAIL (no row)** | — |")
            fails.append(f"- **FAIL** {block} `{fig}`: no row in the results table")
            continue
        fails += red_line(f"{block} `{fig}`", rs, u, detail)
        mc = "—"
        if fig == "offset_sigma":
            mc = mc_line(figdir / f"{block}.md") or fmt(s["typ"], u)
        pr = [r for r in post if r["figure"] == fig]
        if pr:
            pcol, pres, _pbad = post_cells(pr, tt, u)
            post_fails += red_line(f"{block} post-layout `{fig}`", [judged_post(r, t) for r in pr], u,
                                   _rel(post_dir / f"{block}-post.md"))
        else:
            pcol, pres = "not run", "—"
        w = s["worst"]
        res = "PASS" if s["all_pass"] else f"**FAIL** {len(s['fails'])}/{s['n']}"
        L.append(f"| {t['name']} | {u} | {fmt(s['min'], u)} | {fmt(s['typ'], u)} | {fmt(s['max'], u)} | {w['corner']} | "
                 f"{mc} | {_op(t['direction'])} {t['limit']} | {_op(t['direction'])} {t['brief']} | "
                 f"{fmt(w['margin'], u)} | {pcol} | {res} | {pres} |")
    L += ["", "MC sigma: the offset row's sigma at tt 27 C 1.8 V (kit `_mm` sections); the other rows under "
          "mismatch are in the Monte Carlo table below. The offset row is judged everywhere (corner table, short "
          "form, post-layout, Monte Carlo) on the upper end of its sigma's 95 % chi-square interval, the stricter "
          "reading, and its value columns give that upper end. Area before layout is the device-area estimate."]
    mc_rows, mc_fails = mc_table(block, figdir / f"{block}-mc.csv" if figdir else None, spec["table"])
    L += mc_rows
    fails += mc_fails
    xc_rows, xc_fails = xc_table(block, figdir.parent / "crosscheck" / f"{block}-xc.csv" if figdir else None, tt)
    L += xc_rows
    fails += xc_fails
    if not post:
        L += ["", f"Post-layout: no `{_rel(post_dir / (block + '-post.md'))}` (this op-amp was not laid out and "
                  "re-simulated), so the post columns say *not run*."]
    else:
        # the post table carries its own pre-layout column: say when it is not the run shown here
        odd = [(r["figure"], r["pre"], next((x["value"] for x in rows if x["figure"] == r["figure"]
                                             and x["corner"] == r["corner"]), None)) for r in post if r["corner"] == tt]
        odd = [(f, a, b) for f, a, b in odd if a is not None and b is not None and abs(a - b) > 0.1 * max(abs(b), 1e-12)]
        L += ["", f"Post-layout: `{_rel(post_dir / (block + '-post.md'))}` (extracted R and C, short-form corners)."]
        if odd:
            L += ["That table's own pre-layout column disagrees with the pre-layout results above by more than "
                  "10 % at tt (" + "; ".join(f"{f}: {fmt(a)} there, {fmt(b)} here" for f, a, b in odd) +
                  "): it was made from another run or netlist; re-run the layout step to line them up."]
    L += ["", "**Red rows**:" if fails or post_fails else "**Red rows**: none; every row passes at every corner run."]
    L += fails + post_fails + [""]
    L += plot_links(block, plots)
    lay = REPORTS / "layout" / f"{block}.png"
    L += [f"Layout: [{block}.png](layout/{block}.png)" if lay.exists() else "Layout: no picture (not laid out).", ""]
    return L


def mc_table(block: str, csv_path: Path | None, table: dict | None = None) -> tuple[list[str], list[str]]:
    """The Monte Carlo over the table (fullrate/montecarlo.py): mean, sigma, worst sample and the judged
    value beside the limit, per corner; (lines, red-row lines). Global-process (`mc`) rows are shown in
    brackets, not judged, as in the Monte Carlo report."""
    if csv_path is None or not csv_path.exists():
        return ["", f"Monte Carlo over the table: not run in this build (`make run` runs it)."], []
    with open(csv_path) as f:
        rows = list(csv.DictReader(f))
    num = lambda v: float(v) if v not in ("", None) else None
    ns = sorted({int(r["n"]) for r in rows if r.get("n") not in ("", None)})
    n_txt = "/".join(str(n) for n in ns) or "no"
    L = ["", f"Monte Carlo over the table (`{detail_file(csv_path.parent, block + '-mc.md')}`: {n_txt} samples per corner, kit `_mm` mismatch "
         "at tt and at each row's worst corner; a row passes on its 3-sigma value, the offset row on the upper end of "
         "its sigma's 95 % interval):", "",
         "| corner | why | figure | unit | mean | sigma | worst sample | judged value | limit | result |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    judged_rows: dict = {}
    for r in rows:
        u = r["unit"]
        off = r["figure"] == "offset_sigma"
        judged = num(r["sigma_hi95"]) if off else num(r["three_sigma"])
        # judged again from the value, not from the csv's own flag (as the corner rows above)
        ok, _m = check.judge({"limit": float(r["limit"]), "direction": r["direction"]}, judged)
        res = ("PASS" if ok else "FAIL") if r["section"] == "mm" else f"({'PASS' if ok else 'FAIL'})"
        what = "sigma hi95 " if off else "3-sigma "
        L.append(f"| {r['corner']}{' (mc)' if r['section'] == 'mc' else ''} | {r['why']} | {r['figure']} | {u} | "
                 f"{fmt(num(r['mean']), u)} | {fmt(num(r['sigma']), u)} | {fmt(num(r['worst']), u)} | "
                 f"{what}{fmt(judged, u)} | {_op(r['direction'])} {r['limit']} | {'**FAIL**' if res == 'FAIL' else res} |")
        if r["section"] == "mm":      # the judged (mismatch) rows; the global-process ones are shown only
            judged_rows.setdefault(r["figure"], []).append(
                {"corner": r["corner"], "value": judged, "pass": ok, "limit": float(r["limit"]),
                 "brief": (table or {}).get(r["figure"], {}).get("brief"),
                 "direction": r["direction"], "margin": _m, "unit": u, "sigma": num(r["sigma"]), "mean": num(r["mean"]),
                 "n": r["n"]})
    bad = []
    for fig, rs in judged_rows.items():
        off = fig == "offset_sigma"
        what = ("upper end of sigma's 95 % interval" if off else "3-sigma value")
        note = (lambda w: f"sigma there {fmt(w['sigma'], w['unit'])} {w['unit']}") if off else \
               (lambda w: f"{w['n']}-sample mean {fmt(w['mean'], w['unit'])}, sigma {fmt(w['sigma'], w['unit'])}")
        bad += red_line(f"{block} Monte Carlo `{fig}` ({what})", rs, rs[0]["unit"], detail_file(csv_path.parent, f"{block}-mc.md"), note)
    return L, bad


def xc_table(block: str, csv_path: Path | None, tt: str) -> tuple[list[str], list[str]]:
    """The second measurement of each row (fullrate/crosscheck.py): at tt both figures, their difference and
    its band; at the other short-form corners how many checks stay inside their bands; (lines, red lines)."""
    if csv_path is None or not csv_path.exists():
        return ["", "Second measurement of each row: not run in this build (`make check` and `make run` run it)."], []
    with open(csv_path) as f:
        rows = list(csv.DictReader(f))
    from .crosscheck import PELGROM_FACTOR, DERIV_MIN
    def band(r):
        if (r["row"], r["check"]) == ("offset_sigma", "pelgrom"):
            return f"{1 / PELGROM_FACTOR:.3g} .. {PELGROM_FACTOR:g} x"
        if r["check"].startswith("deriv") and r["half"] in ("", "—", None):
            return f">= {DERIV_MIN:g} x"
        return f"{float(r['centre']):+.3g} ± {r['half']} {r['unit']}"
    L = ["", f"Every row measured twice (`{detail_file(csv_path.parent.parent / 'figures', block + '-xc.md')}`; "
         "methods and bands: `fullrate/crosscheck.py`). At tt 27 C 1.8 V, first = the table's bench, second = the "
         "other bench or method, difference (second - first unless the band says otherwise) against its band:", "",
         "| row | check | first | second | difference | band | result |", "|---|---|---|---|---|---|---|"]
    for r in (x for x in rows if x["corner"] == tt):
        res = "PASS" if r["pass"] == "PASS" else "**FAIL**" + (f" ({r['error']})" if r["error"] else "")
        L.append(f"| {r['row']} | {r['check']} | {r['first']} | {r['second']} | {r['diff']} {r['unit']} | "
                 f"{band(r)} | {res} |")
    others = sorted({x["corner"] for x in rows if x["corner"] != tt})
    if others:
        L += ["", "Other short-form corners: " + "; ".join(
            f"{c}: {sum(x['pass'] == 'PASS' for x in rows if x['corner'] == c)}/{sum(x['corner'] == c for x in rows)} "
            "inside their bands" for c in others) + "."]
    bad = [f"- **FAIL** {block} second measurement `{r['row']} {r['check']}` at {r['corner']}: first {r['first']}, "
           f"second {r['second']}, difference {r['diff']} {r['unit']} outside {band(r)}"
           + (f" ({r['error']})" if r["error"] else "") for r in rows if r["pass"] != "PASS"]
    return L, bad


def plot_links(block: str, plots: dict) -> list[str]:
    got = plots.get(block, {})
    if not got:
        return ["Plots: not made in this build (`make datasheet` runs the tt plot decks).", ""]
    names = {"loopgain": "loop gain (Bode, PM marked)", "step": "step response and settling band",
             "outrange": "output range and half-peak-gain line", "noise": "input noise spectrum",
             "mc": "Monte-Carlo offset histogram", "startup": "start-up ramp"}
    out = []
    for k, title in names.items():
        v = got.get(k)
        if isinstance(v, Path):
            out.append(f"![{block} {title}](datasheet/{v.name})")
        else:
            out.append(f"- {title}: **not plotted** ({v or 'no data'})")
    return out + [""]


def th_sections(spec: dict, figdir: Path | None, tt: str, post_dir: Path, th_study: Path) -> tuple[list[str], dict]:
    """Switch-only sections (th_bootstrap, th_tgate) and the front end; returns text and comparison rows."""
    row = spec["table"]["sndr"]
    study = read_th_study(th_study)
    cmp: dict = {}
    L = []
    for sw in SWITCHES:
        cell = f"th_{sw}"
        L += [f"## {cell}: {spec['switches'][sw]['name']} (switch only)", ""]
        p = pins(cell)
        L += ["**Pins** (`.subckt " + cell + " " + " ".join(p) + "`): " +
              "; ".join(f"`{x}` {PINS.get(x, '')}" for x in p), ""]
        L += [f"**Operating conditions** (as the decks ran): {hold_conditions(spec, sw)}; no buffer: the samples "
              "are read at `vhold`.", ""]
        rs = study.get(sw, [])
        if not rs:
            L += [f"**No results for {cell} alone**: `{_rel(th_study)}` is missing or has no {sw} rows "
                  "(`make check` and `make run` write it; so does `python -m fullrate.trackhold --all`).", ""]
        else:
            srows = [{"corner": r["corner"], "figure": "sndr", "value": r["sndr"], "limit": row["limit"],
                      "brief": row["brief"], "direction": "min", "deck": f"{cell} {r['corner']}",
                      "margin": None if r["sndr"] is None else r["sndr"] - row["limit"],
                      "pass": r["sndr"] is not None and r["sndr"] >= row["limit"]} for r in rs]
            s = summary(srows, tt)
            L += [f"Corners run: {corners_text(spec, [r['corner'] for r in rs])} (from `{_rel(th_study)}`, "
                  f"written by {study_label(th_study)}).", "",
                  "| figure | unit | min | typ | max | worst corner | limit | brief | worst margin | result |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
            L.append(f"| {row['name']} | dB | {fmt(s['min'])} | {fmt(s['typ'])} | {fmt(s['max'])} | {s['worst']['corner']} | "
                     f">= {row['limit']} | >= {row['brief']} | {fmt(s['worst']['margin'])} | "
                     f"{'PASS' if s['all_pass'] else '**FAIL** %d/%d' % (len(s['fails']), s['n'])} |")
            for m_, u in (("sfdr", "dB"), ("thd", "dB"), ("enob", "bit")):
                v = [r[m_] for r in rs if r[m_] is not None]
                ty = next((r[m_] for r in rs if r["corner"] == tt), None)
                L.append(f"| {m_.upper()} (no limit) | {u} | {fmt(min(v) if v else None)} | {fmt(ty)} | "
                         f"{fmt(max(v) if v else None)} | — | — | — | — | — |")
            L += ["", "MC sigma: no mismatch run of the hold path. Post-layout of the switch alone: see the front end "
                  "(the switch is extracted as part of it).", ""]
            L += ["**Red rows**:" if s["fails"] else "**Red rows**: none at any corner run."]
            L += red_line(f"{cell} (switch only) `sndr`", srows, "dB", detail_file(figdir, f"{cell}.md") if figdir else "") + [""]
            cmp.setdefault(sw, []).append({"figure": "sndr, switch only", "all_pass": s["all_pass"], "n_fail": len(s["fails"]), "n": s["n"],
                                           "margin": s["worst"]["margin"], "limit": row["limit"],
                                           "worst": s["worst"]["value"], "corner": s["worst"]["corner"]})
        spec_png = post_dir / f"{cell}_spectrum_tt.png"
        L += [f"FFT spectrum at tt: ![{cell} spectrum](figures/{spec_png.name})" if spec_png.exists()
              else "FFT spectrum: not made (`python -m fullrate.trackhold` draws it).", ""]
        lay = REPORTS / "layout" / f"{cell}.png"
        L += [f"Layout: [{cell}.png](layout/{cell}.png)" if lay.exists() else "Layout: no picture.", ""]
    if (post_dir / "th_sndr_vs_fin.png").exists():
        L += ["SNDR against input frequency (switch only, tt): ![sndr vs fin](figures/th_sndr_vs_fin.png)", ""]

    # the front end: hold path with the central op-amp as unity-gain buffer
    L += ["## Front end: hold path + opamp_b unity-gain buffer", ""]
    p = pins("frontend")
    L += ["**Pins** (`.subckt frontend_<switch> " + " ".join(p) + "`): " +
          "; ".join(f"`{x}` {PINS.get(x, 'buffered held output' if x == 'out' else '')}" for x in p), ""]
    any_rows = False
    fails = []
    tab = ["| switch | min | typ | max | worst corner | limit | brief | worst margin | post-layout min / typ / max | pre result | post result |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for sw in SWITCHES:
        cell = f"th_{sw}"
        rs = read_rows(figdir / f"{cell}.csv") if figdir else []
        post = read_th_post(post_dir / f"{cell}-post.md")
        if not rs:
            tab.append(f"| {sw} | — | — | — | — | >= {row['limit']} | >= {row['brief']} | — | — | "
                       f"**FAIL (no results: `{cell}.csv` missing)** | — |")
            fails.append(f"- **FAIL** front end ({sw}): no results in the figures directory")
            continue
        any_rows = True
        s = summary(rs, tt)
        fails += red_line(f"front end ({sw}) `sndr`", rs, "dB", detail_file(figdir, f"{cell}-buffered.md"))
        pb = []
        if post:
            pcol, pres, pb = post_cells(post, tt)
            fails += red_line(f"front end ({sw}) post-layout `sndr`", [judged_post(r, row) for r in post], "dB",
                              _rel(post_dir / f"{cell}-post.md"))
        else:
            pcol, pres = "not run", "—"
        tab.append(f"| {sw} | {fmt(s['min'])} | {fmt(s['typ'])} | {fmt(s['max'])} | {s['worst']['corner']} | "
                   f">= {row['limit']} | >= {row['brief']} | {fmt(s['worst']['margin'])} | {pcol} | "
                   f"{'PASS' if s['all_pass'] else '**FAIL** %d/%d' % (len(s['fails']), s['n'])} | {pres} |")
        cmp.setdefault(sw, []).append({"figure": "sndr, front end (opamp_b buffer)", "all_pass": s["all_pass"], "n_fail": len(s["fails"]),
                                       "n": s["n"], "post": post_worst(post, pb),
                                       "margin": s["worst"]["margin"], "limit": row["limit"],
                                       "worst": s["worst"]["value"], "corner": s["worst"]["corner"]})
    if any_rows:
        corners = {r["corner"] for sw in SWITCHES for r in (read_rows(figdir / f"th_{sw}.csv") if figdir else [])}
        L += [f"**Operating conditions** (as the decks ran): {hold_conditions(spec, 'bootstrap')} (transmission gate: "
              f"{hold_timing(spec, 'tgate')}); the held voltage read at the output of opamp_b (unity gain, "
              f"{spec['load']['cl'] * 1e12:g} pF load); corners run: {corners_text(spec, corners)}.", "",
              row["name"] + " (dB):", ""]
        L += tab + [""]
    else:
        L += ["**No front-end results**: neither `th_bootstrap.csv` nor `th_tgate.csv` is in the figures directory "
              "(`make check` / `make run` write them).", ""]
    L += ["**Red rows**:" if fails else "**Red rows**: none."] + fails + [""]
    for sw in SWITCHES:
        lay = REPORTS / "layout" / f"frontend_{sw}.png"
        L.append(f"Layout: [frontend_{sw}.png](layout/frontend_{sw}.png)" if lay.exists()
                 else f"Layout frontend_{sw}: no picture.")
    return L + [""], cmp


def compensation_table(spec: dict, figdir: Path, per: dict, sizes_path: Path | None = None) -> list[str]:
    """What each compensation buys: GBW per mA at typ, the PM spread over the corners run, the worst
    settling, the area and the compensation capacitor (from the sizing, build/netlists/sizes.json)."""
    sizes_path = sizes_path or BUILD / "netlists" / "sizes.json"
    sizes = json.loads(sizes_path.read_text()) if sizes_path.exists() else {}
    tt = corner_name(TT)
    L = ["What the compensation buys (typ = tt 27 C 1.8 V; spread = max - min over the corners run):", "",
         "| op-amp | GBW/I typ MHz/mA | PM min .. max deg (spread) | settle worst ns | area mm2 | Cc pF |",
         "|---|---|---|---|---|---|"]
    for b in OPAMPS:
        rows = read_rows(figdir / f"{b}.csv")
        if not rows:
            continue
        val = lambda fig: next((r["value"] for r in rows if r["figure"] == fig and r["corner"] == tt), None)
        g, i = val("gbw"), val("i_amp")
        pms = [r["value"] for r in rows if r["figure"] == "pm" and r["value"] is not None]
        st = per.get((b, "settle"))
        ar = per.get((b, "area"))
        cc = sizes.get(b[-1], {}).get("devices", {}).get("CC", {}).get("c")
        L.append(f"| {b} | {fmt(g / i * 1e3) if g and i else 'n/a'} | "
                 + (f"{fmt(min(pms))} .. {fmt(max(pms))} ({fmt(max(pms) - min(pms))})" if pms else "n/a") + " | "
                 + (fmt(st["max"]) if st and st["max"] is not None else "n/a") + " | "
                 + (fmt(ar["max"], "mm2") if ar and ar["max"] is not None else "n/a") + " | "
                 + (f"{cc * 1e12:.2f}" if cc else "n/a") + " |")
    return L + [""]


def comparison_section(spec: dict, figdir: Path | None, th_cmp: dict, flip_dir: Path | None = None) -> list[str]:
    flip_dir = flip_dir or BUILD / "flip"
    L = ["## Comparison: three compensation schemes, two switches", ""]
    cands: dict = {}
    per: dict = {}
    for b in OPAMPS:
        rows = read_rows(figdir / f"{b}.csv") if figdir else []
        if not rows:
            continue
        cands[b] = []
        for fig in OPAMP_ROWS:
            s = summary([r for r in rows if r["figure"] == fig], "")
            if s is None:
                cands[b].append({"figure": fig, "all_pass": False, "margin": None, "limit": spec["table"][fig]["limit"]})
                continue
            per[(b, fig)] = s
            cands[b].append({"figure": fig, "all_pass": s["all_pass"], "margin": s["worst"]["margin"],
                             "limit": spec["table"][fig]["limit"], "n_fail": len(s["fails"])})
    if not cands:
        L += ["**No op-amp results**: no comparison can be made.", ""]
    else:
        bl = [b for b in OPAMPS if b in cands]
        L += ["Op-amps, worst case over the corners run (margin in the row's unit; FAIL = some corner misses):", "",
              "| figure | unit | limit | brief | " + " | ".join(bl) + " |", "|---|---|---|---|" + "---|" * len(bl)]
        for fig in OPAMP_ROWS:
            t = spec["table"][fig]
            cells = []
            for b in bl:
                s = per.get((b, fig))
                cells.append("no row, FAIL" if s is None else
                             f"{fmt(s['worst']['value'], t['unit'])} ({fmt(s['worst']['margin'], t['unit'])})"
                             f"{'' if s['all_pass'] else ' **FAIL**'}")
            L.append(f"| {t['name']} | {t['unit']} | {_op(t['direction'])} {t['limit']} | {_op(t['direction'])} "
                     f"{t['brief']} | " + " | ".join(cells) + " |")
        none = []      # rows no op-amp meets at every corner: said, with the closest
        for fig in OPAMP_ROWS:
            ss = [(b, per[(b, fig)]) for b in bl if (b, fig) in per]
            if ss and not any(x["all_pass"] for _, x in ss):
                t = spec["table"][fig]
                b, x = max(ss, key=lambda bx: norm_margin(bx[1]["worst"]["margin"], t["limit"]))
                none.append(f"- `{fig}`: none meets {_op(t['direction'])} {t['limit']} {t['unit']} at every corner; "
                            f"closest: {b}, worst {fmt(x['worst']['value'], t['unit'])} {t['unit']} at "
                            f"{x['worst']['corner']} ({len(x['fails'])}/{x['n']} corners fail)")
        if none:
            L += ["", "Rows no op-amp meets:"] + none
        w, rank, why = winner(cands)
        L += ["", "| op-amp | rows met at every corner | tightest row | its margin / limit |", "|---|---|---|---|"]
        L += [f"| {n} | {s[0]}/{s[2]} | {s[3]} | {100 * s[1]:+.1f} % |" for n, s in rank]
        best = dict(rank)[w]
        if best[0] == best[2]:      # the leader meets every row at every corner run
            head = f"**Op-amp winner: {w}** ({spec['topologies'][w[-1]]['name']}): {why}."
        else:
            head = (f"**No op-amp meets every row at every corner run**; closest: {w} "
                    f"({spec['topologies'][w[-1]]['name']}), {best[0]}/{best[2]} rows met, {best[4]} (row, corner) "
                    f"pairs failing: {why}.")
        L += ["", head + ("" if len(cands) == 3 else f" Only {', '.join(bl)} had results."),
              "The ranking uses the pre-layout rows over the corners run; post-layout rows (where a block was laid "
              "out) are in the block's section and are not part of the ranking, since not every op-amp has them.", ""]
        L += compensation_table(spec, figdir, per)
    if not th_cmp:
        L += ["**No hold-path results**: the switches cannot be compared.", ""]
    else:
        figs = sorted({r["figure"] for rs in th_cmp.values() for r in rs})
        sws = [s for s in SWITCHES if s in th_cmp]
        L += ["Switches (SNDR in dB, worst over the corners run, margin against >= "
              f"{spec['table']['sndr']['limit']}):", "",
              "| row | " + " | ".join(f"th_{s}" for s in sws) + " |", "|---|" + "---|" * len(sws)]
        for f in figs:
            cells = []
            for s in sws:
                r = next((x for x in th_cmp[s] if x["figure"] == f), None)
                cells.append("no results" if r is None else
                             f"{fmt(r['worst'])} at {r['corner']} ({fmt(r['margin'])}){'' if r['all_pass'] else ' **FAIL**'}")
            L.append(f"| {f} | " + " | ".join(cells) + " |")
        # a switch missing a row counts that row as not met
        full = {s: th_cmp[s] + [{"figure": f, "all_pass": False, "margin": None, "limit": 1.0}
                                for f in figs if f not in {x["figure"] for x in th_cmp[s]}] for s in sws}
        w, rank, why = winner({f"th_{s}": v for s, v in full.items()})
        best = dict(rank)[w]
        if best[0] == best[2]:
            L += ["", f"**Switch winner: {w}** ({spec['switches'][w[3:]]['name']}): {why}.", ""]
        else:
            t = spec["table"]["sndr"]
            def said(sw):
                return "; ".join(f"{r['figure']}: " + ("meets it" if r["all_pass"] else
                                 f"worst {fmt(r['worst'])} dB at {r['corner']}, {r['n_fail']}/{r.get('n', '?')} corners fail")
                                 for r in th_cmp[sw])
            L += ["", f"**No switch meets {t['limit']:g} dB on every row at every corner run** (limit >= {t['limit']:g}, "
                      f"brief >= {t['brief']:g}); closest: {w} ({said(w[3:])})"
                  + "".join(f"; then th_{s} ({said(s)})" for s in sws if f"th_{s}" != w) + ".", ""]
    L += hold_answer_lines(spec, th_cmp, flip_dir)
    return L


def flip_conditions(spec: dict) -> str:
    """The flip-around hold's conditions as flip.fft_job renders them (one clock pin, its phases made in the cell)."""
    from . import flip, trackhold as th
    h = spec["hold"]
    tm = flip.timing(spec)
    T, toff = tm["T"], tm["toff"]
    return (f"**Conditions of the flip-around hold** (as its decks ran): {h['amplitude_vpp']:g} Vpp tone at "
            f"{h['cycles']}/{h['npts']} fs, {h['fs'] / 1e6:g} MS/s, common mode {spec['design']['vcm']:g} V, "
            f"{spec['load']['cl'] * 1e12:g} pF load on the op-amp output; one clock pin (period {T * 1e9:g} ns, clk high "
            f"(track) {tm['clk']['pw'] * 1e9:.2f} ns), the bottom-plate, input-switch, hold and load phases made in the "
            "cell (cells/flip_clkgen.spice.j2; their order a gate of the row, flip.PHASE_ORDER); the row's sample (a) "
            f"read at the op-amp output {toff * 1e9:.2f} ns into each period after a {th.N_LEAD}-period lead-in, reads b "
            "and c " + " and ".join(f"{dt * 1e9:g}" for _lab, dt in flip.READS[1:]) + " ns earlier (diagnostic). The "
            "buffered paths' conditions are in the front-end section.")


def flip_results(flip_dir: Path) -> tuple[dict | None, dict | None]:
    """The flip-around hold's pre-layout (45 corners, else the short form) and post-layout results."""
    ld = lambda f: json.loads(f.read_text()) if f.exists() else None
    return ld(flip_dir / "pre_all.json") or ld(flip_dir / "pre_short.json"), ld(flip_dir / "post.json")


def hold_paths(spec: dict, th_cmp: dict, flip_dir: Path) -> list[dict]:
    """Every hold path judged on the brief's SNDR row: {name, n, n_fail, worst, corner, post}; post is
    None (not laid out) or (n, n_fail, worst, corner)."""
    lim = spec["table"]["sndr"]["limit"]
    out = []
    for sw in SWITCHES:
        r = next((x for x in th_cmp.get(sw, []) if x["figure"].startswith("sndr, front end")), None)
        if r:
            out.append({"name": f"th_{sw} + opamp_b buffer", "n": r.get("n"), "n_fail": r["n_fail"], "worst": r["worst"],
                        "corner": r["corner"], "post": r.get("post")})
    pre, post = flip_results(flip_dir)
    if pre:
        vals = [(k, v.get("sndr_a") if v.get("ok") else None) for k, v in pre.items()]
        k, v = min(vals, key=lambda kv: (kv[1] is not None, kv[1] if kv[1] is not None else 0))
        pp = None
        if post and post.get("post"):
            pv = [(k2, v2.get("sndr_a") if v2.get("ok") else None) for k2, v2 in post["post"].items()]
            k2, v2 = min(pv, key=lambda kv: (kv[1] is not None, kv[1] if kv[1] is not None else 0))
            pp = (len(pv), sum(x is None or x < lim or post["post"][c].get("phase_ok") is False for c, x in pv),
                  v2, k2, bool(post.get("layout_ok")))
        op = next(iter(pre.values())).get("opamp") or "op-amp not recorded"
        # a corner whose clock phases are out of order fails whatever its SNDR (flip.PHASE_ORDER)
        out.append({"name": f"frontend_flip (flip-around, {op})", "n": len(vals),
                    "n_fail": sum(x is None or x < lim or pre[c].get("phase_ok") is False for c, x in vals),
                    "worst": v, "corner": k, "post": pp})
    return out


def hold_answer(spec: dict, th_cmp: dict, flip_dir: Path) -> str:
    """Which hold path answers the brief's SNDR row (every corner run, and after extraction where it was
    laid out), or, when none does, that none does and which comes closest."""
    t = spec["table"]["sndr"]
    paths = hold_paths(spec, th_cmp, flip_dir)
    if not paths:
        return f"no hold path has results for the SNDR row (>= {t['limit']:g} dB)"
    # post: (corners, failing, worst, its corner[, layout clean]) of the extracted path, or None
    clean = lambda p: p["post"] is None or (p["post"][1] == 0 and (len(p["post"]) < 5 or p["post"][4]))
    ok = [p for p in paths if p["n_fail"] == 0 and clean(p)]
    post_txt = lambda p: ("" if p["post"] is None else
                          f"; after extraction worst {fmt(p['post'][2])} dB at {p['post'][3]}, {p['post'][1]}/{p['post'][0]} fail"
                          + ("" if len(p["post"]) < 5 or p["post"][4] else ", layout NOT CLEAN (DRC/LVS)"))
    if ok:
        return (f"answered by {', '.join(p['name'] for p in ok)} (>= {t['limit']:g} dB at all "
                f"{ok[0]['n']} corners run{post_txt(ok[0])})")
    best = min(paths, key=lambda p: (p["n_fail"] / max(p["n"] or 1, 1), -(p["worst"] if p["worst"] is not None else -1e9)))
    return (f"none meets {t['limit']:g} dB (brief {t['brief']:g}) at every corner; closest: {best['name']}, "
            f"{best['n'] - best['n_fail']}/{best['n']} corners meet it, worst {fmt(best['worst'])} dB at {best['corner']}"
            f"{post_txt(best)}")


def hold_answer_lines(spec: dict, th_cmp: dict, flip_dir: Path) -> list[str]:
    return [f"**The brief's SNDR row** ({spec['table']['sndr']['name']}): {hold_answer(spec, th_cmp, flip_dir)}. "
            "The hold paths side by side are in the next section.", ""]


def not_built(e: dict) -> bool:
    """An entry of reports/unmet.yaml for an item not built (`kind: not built`), not a measured row."""
    from . import unmet
    return unmet.kind(e) == unmet.NOT_BUILT


def _reach(e: dict) -> str:
    """The out-of-reach note of a list entry: a valid record (analysis, three attempts, best figure) or why not."""
    from . import unmet
    if not e.get("out_of_reach"):
        return ""
    if unmet.out_of_reach(e):
        return f"; shown out of reach (best {e['out_of_reach'].get('best')} {e.get('unit', '')})"
    return "; out-of-reach record incomplete: " + "; ".join(unmet.out_of_reach_problems(e))


def section_for(block: str, titles: list[str]) -> str | None:
    """The datasheet heading where an entry's block is shown (opamp_c-mc -> opamp_c's section; the
    buffered switches' table row -> the front end; th_flip -> the hold paths; sampler_* -> the sampler)."""
    base = str(block).split("-")[0]
    if base.startswith("opamp_"):
        key = base + ":"
    elif base in ("th_bootstrap", "th_tgate", "frontend_bootstrap", "frontend_tgate"):
        key = "Front end"
    elif base in ("th_flip", "frontend_flip"):
        key = "Hold paths compared"
    elif base.startswith("sampler"):
        key = "Differential bottom-plate sampler"
    else:
        key = base
    return next((t for t in titles if t.startswith(key)), None)


def _link(text: str, title: str | None) -> str:
    return f"[{text}](#{slug(title)})" if title else text


def headline(spec: dict, titles: list[str], answer: str, unmet_path: Path, signoff_path: Path, short: bool) -> list[str]:
    """The top of the datasheet: the blocks signed off, the entries of the list of figures not yet met
    (rows not met, items not built), and the brief's hold-path row; each with a link to its section."""
    import yaml
    from . import unmet
    try:
        signed = list((yaml.safe_load(signoff_path.read_text()) or {}).get("blocks") or []) if signoff_path.exists() else []
    except yaml.YAMLError as e:
        signed, bad = [], f" (unreadable: {e})"
    else:
        bad = "" if signoff_path.exists() else " (missing)"
    entries = unmet.load(unmet_path)
    nb = [e for e in entries if not_built(e)]
    rows = [e for e in entries if not not_built(e)]
    L = ["## Headline", ""]
    L.append(f"- **Signed off** (`{_rel(signoff_path)}`{bad}): " +
             (", ".join(_link(f"**{b}**", section_for(b, titles)) for b in signed) if signed else "no block") +
             ". A block is signed off after a full run shows every row met at every corner, in the Monte Carlo and "
             "after extraction.")
    listed = sorted({b for b in signed for e in rows if str(e.get("block", "")).split("-")[0] == b})
    if listed:    # the two files disagree: say so rather than pick one
        L.append(f"- **Signed off but listed as not met**: {', '.join(listed)} (reports/unmet.yaml holds rows of "
                 "them): the sign-off does not stand until they are met.")
    others = []
    for e in rows:
        base = str(e.get("block", "?")).split("-")[0]
        if base not in signed and base not in others:
            others.append(base)
    if others:
        L.append("- **Not signed off** (rows not met): " + ", ".join(_link(b, section_for(b, titles)) for b in others) + ".")
    src = f"`{_rel(unmet_path)}`" + (" (the full study's list, `make run`; this datasheet shows the short form)" if short else "")
    if not unmet_path.exists():
        L.append(f"- **Not met**: no list {src}: run `make run`.")
    else:
        L.append(f"- **{len(entries)} entries in {src}**: {len(rows)} rows not met, {len(nb)} items not built"
                 + (" (release blocked)." if entries else " (release allowed)."))
        for e in rows:
            op = ">=" if e.get("direction") == "min" else "<="
            brief = "the brief gives no figure" if e.get("brief") is None else f"brief {op} {e['brief']}"
            worst = "not measured" if e.get("worst") is None else f"{e['worst']} {e.get('unit', '')}"
            b = str(e.get("block", "?"))
            L.append(f"  - {_link(b, section_for(b, titles))} `{e.get('row', e.get('item', '?'))}`: fails "
                     f"{e.get('failing', '?')} corners, worst {worst} at {e.get('worst_corner', '?')} (limit {op} "
                     f"{e.get('limit')} {e.get('unit', '')}, {brief})"
                     + _reach(e) + ".")
        if nb:
            L.append("- **Not built**: " + "; ".join(
                f"{_link(str(e.get('block', '?')), section_for(str(e.get('block', '')), titles))} `{e.get('row', e.get('item', '?'))}`"
                + (f" ({e['name']})" if e.get("name") and e.get("name") != e.get("row") else "") for e in nb) + ".")
        else:
            L.append("- **Not built**: no item of the list is marked not built.")
    L += [f"- **The brief's SNDR row**: {answer}; see {_link('the hold paths compared', section_for('th_flip', titles))}.", ""]
    return L


def _seed_module():
    p = ROOT / "tests" / "test_design_seed.py"
    spec_ = importlib.util.spec_from_file_location("_seed_replay", p)
    mod = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(mod)
    return mod


def hand_section(spec: dict, figdir: Path | None, tt: str, sizes_path: Path) -> list[str]:
    L = ["## The hand analysis, audited", "",
         "Left: the seed report's 0.35 um design replayed through `fullrate.design` (the inputs and printed "
         "values are the table of `tests/test_design_seed.py`, which also holds each relation against a planted "
         "fault). Right: the same steps as `fullrate/sizing.py` takes them on SKY130 with ngspice device data "
         "(`hand` in `build/netlists/sizes.json`), beside what the benches then measured at tt.", "",
         "### Seed report (0.35 um, 3.3 V, 10 pF, 2 mW)", ""]
    try:
        mod = _seed_module()
        s = mod.compute_seed()
        L += ["| step quantity | report printed | coded method | agreement | note |", "|---|---|---|---|---|"]
        for name, (printed, key, note) in mod.TABLE.items():
            ours = s[key]
            d = (printed / ours - 1) * 100 if ours else float("nan")
            L.append(f"| {name} | {printed:.4g} | {ours:.4g} | {d:+.2f} % | {note} |")
        lo, hi = s["icmr"]
        L += ["", f"ICMR {lo:.3f} .. {hi:.3f} V; output range {s['ovr'][0]:.3f} .. {s['ovr'][1]:.3f} V; "
                  f"A0 = {s['a0']:.0f} (the gain the W/L product was solved for).", ""]
    except Exception as e:       # the audit must say why it is missing, not vanish
        L += [f"**Seed replay not available**: {type(e).__name__}: {e}", ""]
    L += ["### This project (SKY130, 1.8 V, 2 pF)", ""]
    if not sizes_path.exists():
        return L + [f"**No sizing record**: `{_rel(sizes_path)}` is missing (`make design` writes it).", ""]
    sizes = json.loads(sizes_path.read_text())
    steps = [
        ("1. Cc = (Cc/CL) CL", "cc", 1e12, "pF"), ("1. gm1 target = Cc 2 pi GBW_design", "gm1_target", 1e3, "mS"),
        ("2. total current from the power budget", "i_total", 1e6, "uA"), ("2. tail current", "i_tail", 1e6, "uA"),
        ("2. output-stage current", "i_out", 1e6, "uA"), ("3. (W/L)1 from Vdsat_input", "wl1", 1, ""),
        ("3. (W/L)4 from Vdsat_mirror", "wl4", 1, ""), ("3. (W/L)6", "wl6", 1, ""), ("3. gm1", "gm1", 1e3, "mS"),
        ("3. gm6", "gm6", 1e3, "mS"), ("4. A0 = gm1 gm6 (ro2||ro4)(ro6||ro7)", "a0_db", 1, "dB"),
        ("4. GBW = gm1 / (2 pi Cc)", "gbw", 1e-6, "MHz"), ("5. mirror pole gm4/C4", "mirror_pole_hz", 1e-6, "MHz"),
        ("5. (W/L)4 minimum", "wl4_min", 1, ""), ("6. Rz = (1 + CL/Cc)/gm6 (seed relation)", "rz_miller", 1e-3, "kOhm"),
        ("6. Rz with the real p2", "rz", 1e-3, "kOhm"), ("6. p2", "p2_hz", 1e-6, "MHz"),
        ("6. PM of the coded transfer function", "pm_hand", 1, "deg"), ("7. R_B hand", "rb_hand", 1e-3, "kOhm"),
        ("7. R_B after the tt calibration", "rb", 1e-3, "kOhm"), ("7. (W/L)8 tracking Rz (b)", "wl8", 1, ""),
        ("(c) gmc", "gmc", 1e3, "mS"), ("(c) gmc minimum", "gmc_min", 1e3, "mS")]
    tp = [t for t in "abc" if t in sizes]
    L += ["| step | unit | " + " | ".join(f"opamp_{t}" for t in tp) + " |", "|---|---|" + "---|" * len(tp)]
    for label, key, k, u in steps:
        vals = [sizes[t]["hand"].get(key) for t in tp]
        if all(v is None for v in vals):
            continue
        L.append(f"| {label} | {u} | " + " | ".join("—" if v is None else fmt(float(v) * k) for v in vals) + " |")
    for label, key, k, u in (("4. slew = min(I_tail/Cc, I_out/(CL+Cc))", "slew", 1e-6, "V/us"),):
        L.append(f"| {label} | {u} | " + " | ".join(fmt(sizes[t]["hand"][key]["sr"] * k) for t in tp) + " |")
    L.append("| 4. ICMR | V | " + " | ".join("%.2f .. %.2f" % tuple(sizes[t]["hand"]["icmr"]) for t in tp) + " |")
    L.append("| 4. output range (ideal Vdsat ends) | V | " +
             " | ".join("%.2f .. %.2f" % tuple(sizes[t]["hand"]["out_range"]) for t in tp) + " |")
    # hand prediction beside the tt measurement
    pairs = [("dc_gain", "a0_db", 1), ("gbw", "gbw", 1e-6), ("pm", "pm_hand", 1), ("slew", None, 1e-6),
             ("i_amp", "i_total", 1e6), ("out_range", None, 1)]
    if figdir:
        L += ["", "Hand prediction against the tt measurement (prediction / measured):", "",
              "| figure | unit | " + " | ".join(f"opamp_{t}" for t in tp) + " |", "|---|---|" + "---|" * len(tp)]
        for fig, key, k in pairs:
            cells = []
            for t in tp:
                h = sizes[t]["hand"]
                hv = (h["slew"]["sr"] * k if fig == "slew" else (h["out_range"][1] - h["out_range"][0]) if fig == "out_range"
                      else (h.get(key) * k if h.get(key) is not None else None))
                mv = next((r["value"] for r in read_rows(figdir / f"opamp_{t}.csv")
                           if r["figure"] == fig and r["corner"] == tt), None)
                cells.append(f"{fmt(hv)} / {fmt(mv)}")
            L.append(f"| {spec['table'][fig]['name']} | {spec['table'][fig]['unit']} | " + " | ".join(cells) + " |")
    return L + [""]


# ----------------------------------------------------------------------------------------- plots
def _netlist_for(block: str, figdir: Path | None) -> Path:
    """The snapshot the table was measured on when it is there, else the current netlist."""
    if figdir is not None:
        snap = figdir.parent / "decks" / block / f"{block}.spice"
        if snap.exists():
            return snap
    return BUILD / "netlists" / f"{block}.spice"


def run_plot_decks(spec: dict, figdir: Path | None, outdir: Path) -> dict:
    """Render and run the tt plot decks of every op-amp; {(block, plot): (Result, deck dir)}."""
    from . import benches, sim
    from .netlist import render
    jobs, where = [], {}
    for b in OPAMPS:
        nl = _netlist_for(b, figdir)
        if not nl.exists():
            continue
        d = sim.prepare_dir(outdir / b)
        for p in PLOTS:
            ctx = benches._ctx(spec, b[-1], nl, TT, f"datasheet {b} {p}")
            deck = d / f"plot_{p}.spice"
            render(f"benches/plot_{p}.spice.j2", deck, **ctx)
            name = f"datasheet {b} {p}"
            jobs.append(sim.Job(name=name, deck=deck, budget=benches.budget(f"plot_{p}"), label=name))
            where[name] = (b, p, d)
    res = sim.run_all(jobs)
    return {(where[n][0], where[n][1]): (r, where[n][2]) for n, r in res.items()}


def _load(path: Path):
    import numpy as np
    return np.loadtxt(path, skiprows=1, ndmin=2)


def _save(fig, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    import matplotlib.pyplot as plt
    plt.close(fig)
    if path.stat().st_size > PNG_MAX:
        raise RuntimeError(f"{path.name} is {path.stat().st_size} bytes (> {PNG_MAX})")
    return path


def make_plots(spec: dict, figdir: Path | None, png_dir: Path, sim_dir: Path) -> dict:
    """{block: {plot: Path | 'reason'}}; every plot that could not be made says why."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    res = run_plot_decks(spec, figdir, sim_dir)
    tt = corner_name(TT)
    out: dict = {}
    for b in OPAMPS:
        got = out.setdefault(b, {})
        rows = read_rows(figdir / f"{b}.csv") if figdir else []
        val = lambda f: next((r["value"] for r in rows if r["figure"] == f and r["corner"] == tt), None)
        for p in PLOTS:
            r = res.get((b, p))
            if r is None:
                got[p] = "no netlist"
                continue
            result, d = r
            if not result.ok:
                got[p] = f"plot deck failed: {result.error}"
                continue
            try:
                data = _load(d / f"{p}.txt")
                fig, ax = plt.subplots(figsize=(5, 2.8))
                if p == "loopgain":
                    f, m, ph = data[:, 0], data[:, 1], data[:, 2]
                    ax.semilogx(f, m, "b")
                    ax.set_ylabel("|T| (dB)", color="b")
                    ax2 = ax.twinx()
                    ax2.semilogx(f, ph, "g")
                    ax2.set_ylabel("phase (deg)", color="g")
                    ax.axhline(0, color="k", lw=0.5)
                    ugf, pm = result.values.get("ugf"), result.values.get("pm")
                    if ugf and pm is not None:
                        ax.axvline(ugf, color="r", ls="--", lw=0.8)
                        ax2.annotate("", xy=(ugf, pm - 180), xytext=(ugf, -180),
                                     arrowprops=dict(arrowstyle="<->", color="r"))
                        ax2.axhline(-180, color="r", lw=0.5, ls=":")
                        ax.set_title(f"{b} loop gain, tt: UGF {ugf / 1e6:.0f} MHz, PM {pm:.1f} deg", fontsize=9)
                    ax.set_xlabel("frequency (Hz)")
                elif p == "step":
                    t, vout = data[:, 0], data[:, 2]
                    sel = (t > 15e-9) & (t < 120e-9)
                    vf = float(np.interp(519.8e-9, t, vout))
                    band = benches_settle_band()
                    ax.plot((t[sel] - 20e-9) * 1e9, (vout[sel] - vf) * 1e3, "b", lw=0.8)
                    ax.axhline(band * 1e3, color="r", ls="--", lw=0.8)
                    ax.axhline(-band * 1e3, color="r", ls="--", lw=0.8)
                    ax.set_ylim(-10 * band * 1e3, 10 * band * 1e3)
                    st = val("settle")
                    if st is not None:
                        ax.axvline(st, color="g", lw=0.8)
                    ax.set_xlabel("time after the rising input step (ns)")
                    ax.set_ylabel("vout - final (mV)")
                    ax.set_title(f"{b} 0.5 V step, tt: +-0.1 % band; settle {fmt(st)} ns (table)", fontsize=9)
                    ins = ax.inset_axes([0.62, 0.55, 0.35, 0.4])
                    s2 = (t > 15e-9) & (t < 60e-9)
                    ins.plot((t[s2] - 20e-9) * 1e9, data[s2, 1], "k", lw=0.6)
                    ins.plot((t[s2] - 20e-9) * 1e9, vout[s2], "b", lw=0.8)
                    ins.tick_params(labelsize=6)
                elif p == "outrange":
                    vo, g = data[:, 1], data[:, 2]
                    ax.plot(vo, g, "b")
                    ax.axhline(g.max() / 2, color="r", ls="--", lw=0.8, label="half peak gain")
                    lo = val("out_range")
                    ax.set_xlabel("vout (V)")
                    ax.set_ylabel("d vout / d vid (V/V)")
                    ax.set_title(f"{b} open-loop gain vs output, tt: range {fmt(lo)} V (table)", fontsize=9)
                    ax.legend(fontsize=7)
                elif p == "noise":
                    ax.loglog(data[:, 0], data[:, 1] * 1e9, "b")
                    ax.set_xlabel("frequency (Hz)")
                    ax.set_ylabel("input noise (nV/rtHz)")
                    ax.set_title(f"{b} input-referred noise, unity-gain buffer, tt", fontsize=9)
                elif p == "startup":
                    t = data[:, 0] * 1e6
                    ax.plot(t, data[:, 1], "k", label="VDD")
                    ax.plot(t, data[:, 3], "b", label="vout")
                    ax.set_ylabel("V")
                    ax2 = ax.twinx()
                    ax2.plot(t, data[:, 2] * 1e6, "r", label="I(MB1)")
                    ax2.set_ylabel("bias current (uA)", color="r")
                    ax.set_xlabel("time (us)")
                    ax.legend(fontsize=7, loc="upper left")
                    ax.set_title(f"{b} start-up from a 100 us supply ramp, tt", fontsize=9)
                got[p] = _save(fig, png_dir / f"{b}_{p}.png")
            except Exception as e:        # a broken waveform file is named, not skipped
                plt.close("all")
                got[p] = f"{type(e).__name__}: {e}"[:160]
        # MC histogram from the very Monte-Carlo deck the table's sigma came from
        log = (figdir.parent / "decks" / b / tt / "offset_mc.log") if figdir else None
        if log is None or not log.exists():
            got["mc"] = f"no Monte-Carlo log ({_rel(log) if log else 'no results'})"
            continue
        from .sim import parse_results
        v = parse_results(log.read_text())
        xs = [v[k] for k in sorted(v) if k.startswith("os_") and math.isfinite(v[k])]
        if len(xs) < 2:
            got["mc"] = "fewer than two Monte-Carlo samples in the log"
            continue
        fig, ax = plt.subplots(figsize=(5, 2.8))
        ax.hist(xs, bins=max(6, len(xs) // 4), color="tab:blue", edgecolor="k")
        sd = float(np.std(xs, ddof=1))
        ax.set_xlabel("input offset (mV)")
        ax.set_ylabel("samples")
        ax.set_title(f"{b} offset, {len(xs)} mismatch samples at tt: sigma {sd:.2f} mV "
                     f"(limit {spec['table']['offset_sigma']['limit']})", fontsize=9)
        got["mc"] = _save(fig, png_dir / f"{b}_mc.png")
    return out


def benches_settle_band() -> float:
    from . import benches
    return benches.SETTLE_TOL * benches.STEP


# ------------------------------------------------------------------------------------------ build
def build(spec: dict, figdir: Path | None | str = "auto", out: Path | None = None, png_dir: Path | None = None,
          post_dir: Path | None = None, th_study: Path | None = None, sizes_path: Path | None = None,
          plots: bool = True, sim_dir: Path | None = None, flip_dir: Path | None = None,
          unmet_path: Path | None = None, signoff_path: Path | None = None, sampler_dir: Path | None = None) -> str:
    """Write the datasheet and return its text. figdir 'auto' picks build/full, else build/check."""
    from .provenance import block as provenance
    if figdir == "auto":
        figdir, src = results_dir()
    else:
        src = f"`{_rel(figdir)}` (given)" if figdir and Path(figdir).is_dir() else f"`{figdir}` holds no results"
        figdir = Path(figdir) if figdir and Path(figdir).is_dir() else None
    out = out or REPORTS / "datasheet.md"
    png_dir = png_dir or out.parent / "datasheet"
    post_dir = post_dir or REPORTS / "figures"
    th_study = th_study or BUILD / "th" / "study.json"
    sizes_path = sizes_path or BUILD / "netlists" / "sizes.json"
    flip_dir = flip_dir or BUILD / "flip"
    unmet_path = unmet_path or REPORTS / "unmet.yaml"
    signoff_path = signoff_path or REPORTS / "signoff.yaml"
    tt = corner_name(TT)
    made: dict = {}
    if plots and figdir is not None:
        made = make_plots(spec, figdir, png_dir, sim_dir or BUILD / "datasheet")
    top = ["# FullrateHoldStudy datasheet", "", provenance(spec), "",
           f"Generated by `fullrate.datasheet` (`make datasheet`). Results from {src}.", ""]
    L = []
    if figdir is None:
        L += ["**No results**: no figures table was found, so every block below states that it has none. "
              "Run `make check` (short form) or `make run` (45 corners) first.", ""]
    c = spec["corners"]
    L += ["## Operating conditions (the spec)", "",
          f"Process {', '.join(c['process'])}; temperature {', '.join(str(t) for t in c['temp'])} C; supply "
          f"{', '.join(str(v) for v in c['vdd'])} V: {len(all_corners(spec))} corners in the full run; the short "
          f"form runs " + ", ".join(ordered(corner_name(x) for x in c["short"])) + ". typ = tt 27 C 1.8 V. Load "
          f"{spec['load']['cl'] * 1e12:g} pF; Monte Carlo {spec['montecarlo']['samples']} samples (the offset row's in "
          f"every run and the Monte Carlo over the table; the short form's sampler common-mode step "
          f"{spec['montecarlo']['short_samples']}), seed {spec['seed']}.", "",
          "Every row: min / typ / max over the corners that ran, beside the checked limit and the brief's figure; "
          "*pre* = pre-layout result over all corners run, *post* = post-layout (extracted) where it ran.", ""]
    th_text, th_cmp = th_sections(spec, figdir, tt, post_dir, th_study)
    L += comparison_section(spec, figdir, th_cmp, flip_dir)
    from . import holdpath   # the flip-around column, the hold-path error budget and its red rows
    hp = holdpath.datasheet_section(spec, th_cmp, flip_dir.parent)
    L += hp[:2] + [flip_conditions(spec), ""] + hp[2:]
    for b in OPAMPS:
        L += opamp_section(spec, b, figdir, tt, post_dir, made)
    L += th_text
    from . import sampler   # the next release's differential sampler (build/sampler/, `make sampler`)
    L += sampler.datasheet_lines(spec, read_th_study(th_study), sampler_dir)
    L += hand_section(spec, figdir, tt, sizes_path)
    titles = [x[3:] for x in L if x.startswith("## ")]
    short = figdir is not None and figdir.parent.name == "check"
    L = top + headline(spec, titles, hold_answer(spec, th_cmp, flip_dir), unmet_path, signoff_path, short) + L
    text = "\n".join(L) + "\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text


SECTIONS = ["Headline", "Comparison", "Hold paths compared", "opamp_a", "opamp_b", "opamp_c", "th_bootstrap",
            "th_tgate", "Front end", "Differential bottom-plate sampler", "The hand analysis"]
HOLES = ("**No results", "**No op-amp results", "**No hold-path results", "**No front-end results",
         "**No sizing record", "**Seed replay not available", "no results", "NOT MEASURED")


def holes(text: str) -> list[str]:
    """What a reader would find empty: a section missing, or a line saying a block has no results."""
    titles = [x[3:] for x in text.splitlines() if x.startswith("## ")]
    out = [f"section missing: {t}" for t in SECTIONS if not any(x.startswith(t) for x in titles)]
    cur = "top"
    for line in text.splitlines():
        if line.startswith("## "):
            cur = line[3:]
        elif any(h in line for h in HOLES):
            out.append(f"{cur}: {line[:160]}")
    return out


def write(spec: dict, plots: bool = True) -> Path:
    """The call at the end of `make run`: reports/datasheet.md from build/ (prefers build/full)."""
    build(spec, plots=plots)
    return REPORTS / "datasheet.md"


def main(argv=None) -> int:
    from .spec import DEFAULT, SpecError, load
    ap = argparse.ArgumentParser(description="Build reports/datasheet.md from build/ results")
    ap.add_argument("spec_file", nargs="?", default=str(DEFAULT))
    ap.add_argument("--no-plots", action="store_true", help="skip the tt plot decks")
    a = ap.parse_args(argv)
    try:
        spec = load(a.spec_file)
    except SpecError as e:
        print(str(e), file=sys.stderr)
        return 2
    p = write(spec, plots=not a.no_plots)
    print(f"[fullrate] datasheet: {p}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
