"""Hold every measured figure against the specification table.

`python -m fullrate check` is the short form (the spec's short corners + the fixed-seed Monte Carlo);
`run` covers all 45 corners. A deck that failed or a figure that is missing is a FAIL row naming the
deck, never dropped. Exit status: non-zero when a block listed in reports/signoff.yaml misses a row,
when any bench failed to run, or when the table lost a row; every other miss is printed in red.
"""
from __future__ import annotations

import csv
import math
import sys
import time
from pathlib import Path

import yaml

from . import BUILD, REPORTS, benches, crosscheck, sim
from .milestone import area_estimate
from .provenance import block as provenance, record
from .spec import corner_name, margin

SIGNOFF = REPORTS / "signoff.yaml"
RED, GREEN, OFF = "\033[31m", "\033[32m", "\033[0m"
OPAMP_ROWS = [r for r in ("dc_gain", "gbw", "pm", "out_range", "slew", "settle", "offset_sigma", "i_amp", "area")]
# the measured figure the offset row is judged on: the upper end of the sigma's 95 % interval, as in the
# Monte Carlo over the table (montecarlo.judge_rows); the sample sigma is shown beside it
OFFSET_JUDGED = "offset_sigma_hi95"


def judge(row: dict, value: float | None) -> tuple[bool, float | None]:
    """(pass, margin): margin is value - limit for a min row, limit - value for a max row (spec.margin)."""
    m = margin(row, value)
    if m is None:
        return False, None
    return m >= 0, m


def table_rows(spec: dict, block: str, measured: list[dict], area_mm2: float | None) -> list[dict]:
    """Join the bench rows with the table: one row per (figure in the table, corner)."""
    t = spec["table"]
    out = []
    by = {(r["corner"], r["figure"]): r for r in measured}
    corners = sorted({r["corner"] for r in measured})
    for rid in OPAMP_ROWS:
        row = t[rid]
        for cn in corners:
            if rid == "area":
                m = {"value": area_mm2, "deck": "area", "ok": area_mm2 is not None, "error": ""}
            elif rid == "offset_sigma":
                # one definition with the Monte Carlo over the table: the row holds the upper end of the
                # sigma's 95 % chi-square interval (benches.sigma_ci), the stricter reading of few samples
                if (cn, rid) not in by and (cn, OFFSET_JUDGED) not in by:
                    continue          # Monte Carlo runs at its one corner only
                m = by.get((cn, OFFSET_JUDGED)) or {**by[(cn, rid)], "value": None, "ok": False,
                                                     "error": "no 95 % upper end of the offset sigma"}
                if m["value"] is not None and m["value"] < 1e-6:
                    # identical samples: the mismatch was never redrawn; that is a broken bench, not a pass
                    m = {**m, "value": None, "ok": False, "error": "Monte Carlo samples show no variation"}
            else:
                m = by.get((cn, rid)) or {"value": None, "deck": f"{block} {cn} {row['bench']}", "ok": False,
                                            "error": "no such measurement"}
            ok, margin = judge(row, m["value"])
            out.append({"block": block, "corner": cn, "figure": rid, "name": row["name"], "unit": row["unit"],
                        "value": m["value"], "limit": row["limit"], "brief": row["brief"],
                        "direction": row["direction"], "margin": margin, "pass": ok, "deck": m["deck"],
                        "ran": m["ok"] or rid == "area", "error": m.get("error", "")})
    return out


def _fmt(v, unit=""):
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return "—"
    if isinstance(v, float) and math.isinf(v):
        return "inf"
    if unit == "mm2":
        return f"{v:.4f}"
    return f"{v:.3g}" if abs(v) < 10 else f"{v:.1f}"


def _brief(op: str, brief) -> str:
    return "the brief gives no figure" if brief is None else f"brief {op} {brief:g}"


def red_line(what: str, rows: list[dict], unit: str, detail: str = "", note=None) -> list[str]:
    """The red row of one (block, row): how many of the corners run fail, the worst value and its corner
    beside the limit and the brief's figure; the per-corner detail stays in `detail` (a file).
    rows: {corner, value, margin, pass, limit, brief, direction[, deck]}; note(worst row) -> extra text."""
    bad = [r for r in rows if not r["pass"]]
    if not bad:
        return []
    w = min(bad, key=lambda r: (r["margin"] is not None, r["margin"] if r["margin"] is not None else 0))
    op = ">=" if w["direction"] == "min" else "<="
    worst = "no value" if w["value"] is None else f"{_fmt(w['value'], unit)} {unit}"
    line = (f"- **FAIL** {what}: {len(bad)}/{len(rows)} corners fail; worst {worst} at {w['corner']} against "
            f"{op} {w['limit']:g} {unit} ({_brief(op, w['brief'])})"
            + ("" if w["margin"] is None else f", margin {_fmt(w['margin'], unit)}"))
    nov = [r for r in bad if r["value"] is None]
    if nov:
        line += f"; {len(nov)} corner(s) gave no value (deck {nov[0].get('deck', '?')}" + \
                (f": {nov[0]['error']}" if nov[0].get("error") else "") + ")"
    extra = note(w) if note else ""
    return [line + (f"; {extra}" if extra else "") + (f"; per corner: `{detail}`" if detail else "")]


def write_tables(spec: dict, block: str, rows: list[dict], extra: list[dict], outdir: Path, title: str) -> None:
    outdir.mkdir(parents=True, exist_ok=True)
    with open(outdir / f"{block}.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["block", "corner", "figure", "unit", "value", "limit", "brief", "direction", "margin", "pass", "deck"])
        for r in rows:
            w.writerow([r["block"], r["corner"], r["figure"], r["unit"], "" if r["value"] is None else f"{r['value']:.6g}",
                        r["limit"], r["brief"], r["direction"], "" if r["margin"] is None else f"{r['margin']:.6g}",
                        "PASS" if r["pass"] else "FAIL", r["deck"]])
    L = [f"# {block}: {title}", "", provenance(spec), "", "## Summary (worst corner of each row)", "",
         "| figure | unit | worst value | worst corner | limit | brief | margin | corners failing |",
         "|---|---|---|---|---|---|---|---|"]
    for fig in OPAMP_ROWS:
        rs = [r for r in rows if r["figure"] == fig]
        if not rs:
            continue
        bad = [r for r in rs if not r["pass"]]
        key = lambda r: (r["margin"] is not None, r["margin"] if r["margin"] is not None else 0)
        worst = min(rs, key=key)
        op = ">=" if worst["direction"] == "min" else "<="
        L.append(f"| {worst['name']} | {worst['unit']} | {_fmt(worst['value'], worst['unit'])} | {worst['corner']} | "
                 f"{op} {worst['limit']} | {op} {worst['brief']} | {_fmt(worst['margin'], worst['unit'])} | "
                 f"{len(bad)}/{len(rs)}{' **FAIL**' if bad else ''} |")
    mc = {r["figure"]: r["value"] for r in extra if r["figure"].startswith(("offset_sigma", "mc_n"))}
    if mc.get("offset_sigma") is not None:
        L += ["", f"Monte Carlo (kit `_mm` sections, seed {spec['seed']}): sigma {mc['offset_sigma']:.3f} mV over "
              f"{int(mc.get('mc_n', 0))} samples, 95 % interval {mc.get('offset_sigma_lo95', float('nan')):.3f} .. "
              f"{mc.get('offset_sigma_hi95', float('nan')):.3f} mV; the offset row holds the upper end."]
    L += ["", "## Every corner", "", "| corner | figure | value | limit | brief | margin | result | deck |",
          "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        res = "PASS" if r["pass"] else ("FAIL" + ("" if r["ran"] else f" ({r['error']})"))
        L.append(f"| {r['corner']} | {r['figure']} ({r['unit']}) | {_fmt(r['value'], r['unit'])} | {r['limit']} | "
                 f"{r['brief']} | {_fmt(r['margin'], r['unit'])} | {res} | {r['deck']} |")
    other = [r for r in extra if r["figure"] not in OPAMP_ROWS]
    if other:
        L += ["", "## Other measured figures (no limit in the table)", "", "| corner | figure | value | deck |",
              "|---|---|---|---|"]
        for r in other:
            L.append(f"| {r['corner']} | {r['figure']} | {_fmt(r['value'])}{'' if r['ok'] else ' FAILED ' + r['error']} | {r['deck']} |")
    (outdir / f"{block}.md").write_text("\n".join(L) + "\n")


def comparison(spec: dict, rows: list[dict]) -> str:
    blocks = sorted({r["block"] for r in rows})
    L = ["| figure | unit | limit | brief | " + " | ".join(f"{b} worst (margin)" for b in blocks) + " |",
         "|---|---|---|---|" + "---|" * len(blocks)]
    for fig in OPAMP_ROWS:
        row = spec["table"][fig]
        op = ">=" if row["direction"] == "min" else "<="
        cells = []
        for b in blocks:
            rs = [r for r in rows if r["block"] == b and r["figure"] == fig]
            if not rs:
                cells.append("—")
                continue
            w = min(rs, key=lambda r: (r["margin"] is not None, r["margin"] or 0))
            cells.append(f"{_fmt(w['value'], row['unit'])} ({_fmt(w['margin'], row['unit'])}){'' if w['pass'] else ' FAIL'}")
        L.append(f"| {row['name']} | {row['unit']} | {op} {row['limit']} | {op} {row['brief']} | " + " | ".join(cells) + " |")
    return "\n".join(L)


def signed_off(block: str, signed) -> bool:
    """A signed-off block's post-layout ("-post") and Monte Carlo ("-mc") tables are held as it is."""
    return block.split("-")[0] in signed


def signoff_blocks() -> list[str]:
    if not SIGNOFF.exists():
        return []
    data = yaml.safe_load(SIGNOFF.read_text()) or {}
    return list(data.get("blocks") or [])


def measure(spec: dict, netlists: dict[str, Path], areas: dict[str, float | None], corners: list[dict],
            mc_samples: int, outdir: Path, label: str,
            bench_names: list[str] | None = None, raw: dict | None = None) -> tuple[dict, dict, list[str]]:
    """Run every bench of every topology at every corner in parallel; returns
    ({block: table rows}, {block: all measured rows}, [failed deck names]); raw, when given, receives
    every deck's result by name (the cross-check reads the offset Monte Carlo's samples)."""
    jobs = []
    for topo, nl in netlists.items():
        jobs += benches.build_jobs(spec, topo, nl, corners, outdir / "decks", mc_samples, bench_names)
    print(f"[fullrate] {label}: {len(jobs)} decks, {len(netlists)} topologies x {len(corners)} corners, "
          f"{sim.workers()} in parallel", file=sys.stderr, flush=True)
    results = sim.run_all(jobs)
    if raw is not None:
        raw.update(results)
    rows, meas = {}, {}
    for topo in netlists:
        block = f"opamp_{topo}"
        meas[block] = benches.collect(spec, topo, results)
        rows[block] = table_rows(spec, block, meas[block], areas.get(topo))
    return rows, meas, sorted(n for n, r in results.items() if not r.ok)


def run(spec: dict, netlists: dict[str, Path], sizes: dict, corners: list[dict], mc_samples: int,
        outdir: Path, label: str, buffer_topo: str = "b", hold: bool = True,
        layout_areas: dict | None = None) -> int:
    """layout_areas: {topology: mm2 of the layout of exactly this netlist, or None} from the layout
    step (the caller's: check runs before layout in the data flow and does not import it)."""
    t0 = time.time()
    areas, area_src = {}, {}
    for t in netlists:     # the layout's bounding box when it exists for this netlist, else the estimate
        la = (layout_areas or {}).get(t)
        areas[t] = la if la is not None else area_estimate(sizes[t]["devices"])
        area_src[t] = "layout bounding box" if la is not None else "pre-layout estimate"
    def xc_stage():      # the second measurement of every row at the short-form corners (fullrate/crosscheck.py)
        jobs = [j for t, nl in netlists.items()
                for j in crosscheck.build_jobs(spec, t, nl, corners, outdir / "xc", mc_samples)]
        return sim.run_all(jobs) if jobs else {}

    def hold_stage():
        print(f"[fullrate] {label}: hold path, both switches, buffer opamp_{buffer_topo}", file=sys.stderr, flush=True)
        return hold_rows(spec, corners, buffer_topo, netlists[buffer_topo])
    # the op-amp benches and the hold-path FFT side by side on the shared workers
    raw: dict = {}
    res = sim.side_by_side(lambda: measure(spec, netlists, areas, corners, mc_samples, outdir, label, raw=raw), xc_stage,
                           *([hold_stage] if hold else []))
    rows, meas, failed = res[0]
    xres = res.pop(1)
    failed += sorted(n for n, r in xres.items() if not r.ok)
    for t in netlists:
        for r in rows[f"opamp_{t}"]:
            if r["figure"] == "area":
                r["deck"] = area_src[t]
    all_rows = []
    for topo in netlists:
        block = f"opamp_{topo}"
        write_tables(spec, block, rows[block], meas[block], outdir / "figures",
                     f"{spec['topologies'][topo]['name']} ({label})")
        all_rows += rows[block]
        xrows = crosscheck.collect(spec, topo, {**raw, **xres}, meas[block], outdir / "xc")
        if xrows:     # the csv beside figures/ (figures/*.csv are the run record's table rows)
            crosscheck.write(xrows, outdir / "crosscheck", outdir / "figures", block, label)
            all_rows += crosscheck.check_rows(xrows)
    cmp_text = comparison(spec, all_rows)
    if hold:
        hrows, hfailed, _raw = res[1]
        write_hold_tables(spec, hrows, outdir / "figures", label)
        failed += hfailed
        all_rows += hrows
    (outdir / "figures" / "comparison.md").write_text(f"# Three topologies side by side ({label})\n\n{provenance(spec)}\n\n"
                                                       + cmp_text + "\n")
    return finish(spec, all_rows, failed, label, time.time() - t0, summary_file=True)


def expected_rows(spec: dict, blocks: list[str], corners) -> set:
    """corners: one list for every block, or {block: its corners} (a block run at fewer corners, e.g.
    post-layout beside a 45-corner pre-layout block in one table)."""
    out = set()
    for b in blocks:
        cs = corners[b] if isinstance(corners, dict) else corners
        if b.endswith(("-mc", "-xc")):   # Monte Carlo rows / second measurements: their plans chose them
            figs = []
        elif b.startswith("opamp_"):
            figs = [f for f in OPAMP_ROWS if f != "offset_sigma"]
        elif b.startswith("th_"):
            figs = ["sndr"]
        else:       # other blocks (the sampler) bring their own rows; a failed deck is a FAIL row there
            figs = []
        out |= {(b, c, f) for c in cs for f in figs}
    return out


# every row held against the table in this process, for the list of figures not yet met
# (`make run` regenerates reports/unmet.yaml from them at its end; see fullrate/unmet.py)
SEEN: list[dict] = []
REGENERATE = False     # True in `make run`: the list is rewritten from this run, not held against


def colour_on() -> bool:
    """Colour only on a terminal and never under CI."""
    import os
    return sys.stdout.isatty() and os.environ.get("CI", "").lower() != "true"


def _c(text: str, ok: bool) -> str:
    return f"{GREEN if ok else RED}{text}{OFF}" if colour_on() else text


def _order(rows: list[dict]) -> list[dict]:
    from .spec import corner_key
    figs = list(dict.fromkeys(list(OPAMP_ROWS) + [r["figure"] for r in rows]))
    return sorted(rows, key=lambda r: (r["block"], figs.index(r["figure"]), corner_key(r["corner"])))


def block_summary(rows: list[dict]) -> list[str]:
    """One screen per block: rows met at every corner, each row's worst corner and margin, plots."""
    L = []
    for b in sorted({r["block"] for r in rows}):
        rs = [r for r in rows if r["block"] == b]
        figs = list(dict.fromkeys(r["figure"] for r in _order(rs)))
        met = [f for f in figs if all(r["pass"] for r in rs if r["figure"] == f)]
        ncorn = len({r["corner"] for r in rs})
        L.append(_c(f"{b}: {len(met)}/{len(figs)} rows met at every corner ({ncorn} corners)", len(met) == len(figs)))
        for f in figs:
            fr = [r for r in rs if r["figure"] == f]
            w = min(fr, key=lambda r: (r["margin"] is not None, r["margin"] or 0))
            op = ">=" if w["direction"] == "min" else "<="
            bad = sum(not r["pass"] for r in fr)
            L.append(f"  {f:13} worst {_fmt(w['value'], w['unit']):>8} {w['unit']:5} at {w['corner']:15} "
                     f"limit {op}{w['limit']} margin {_fmt(w['margin'], w['unit'])}"
                     + (_c(f"  FAIL at {bad}/{len(fr)}", False) if bad else ""))
        base = b.split("-")[0]
        if base.startswith("sampler"):
            L.append("  tables: reports/figures/sampler.md; datasheet: reports/datasheet.md (sampler section)")
        else:
            L.append(f"  tables: reports/figures/{b}.md; plots: reports/datasheet/{base}_*.png")
    return L


def finish(spec: dict, rows: list[dict], failed_decks: list[str], label: str, seconds: float,
           summary_file: bool = False) -> int:
    """Print the table, hold it against the list of figures not yet met, decide the exit status.

    Non-zero when a deck failed, the table lost a row, a signed-off block misses a row, a failing row
    is not on reports/unmet.yaml (new miss) or a listed corner now passes (stale list)."""
    from . import unmet
    text: list[str] = []     # printed in one piece: stages of `make run` finish side by side
    out = text.append
    SEEN.extend(rows)
    rows = _order(rows)
    signed = set(signoff_blocks())
    out(f"\n{label}: every figure beside its limit and the brief's figure ('= limit': the brief's figure is the limit)")
    out(f"{'block':16} {'corner':15} {'figure':13} {'value':>9} {'unit':5} {'limit':>9} {'brief':>9} result")
    for r in rows:
        op = ">=" if r["direction"] == "min" else "<="
        brief = ("= limit" if r["brief"] == r["limit"] else
                 "none" if r["brief"] is None else op + str(r["brief"]))   # none: a row the brief has no figure for
        out(f"{r['block']:16} {r['corner']:15} {r['figure']:13} {_fmt(r['value'], r['unit']):>9} {r['unit']:5} "
              f"{op + str(r['limit']):>9} {brief:>9} {_c('PASS' if r['pass'] else 'FAIL', r['pass'])}"
              f"{'' if r['ran'] else ' deck ' + r['deck'] + ': ' + r['error']}")
    blocks = sorted({r["block"] for r in rows})
    corners = sorted({r["corner"] for r in rows})
    per_block = {b: sorted({r["corner"] for r in rows if r["block"] == b}) for b in blocks}
    lost = expected_rows(spec, blocks, per_block) - {(r["block"], r["corner"], r["figure"]) for r in rows}
    status = 0
    out("")
    for line in block_summary(rows):
        out(line)
    out("")
    for b in blocks:
        n_fail = sum(not r["pass"] for r in rows if r["block"] == b)
        if signed_off(b, signed) and n_fail:
            out(_c(f"FAIL: {b} is listed in reports/signoff.yaml and misses {n_fail} rows", False))
            status = 1
    for d in failed_decks:
        out(_c(f"FAIL: deck did not run to the end: {d}", False))
        status = 1
    for b, c, f in sorted(lost):
        out(_c(f"FAIL: the table lost a row: {b} {c} {f}", False))
        status = 1
    new, stale = unmet.compare(rows, unmet.load())
    for r in new:
        out(_c(f"{'newly failing' if REGENERATE else 'FAIL: new miss, not on reports/unmet.yaml'}: "
                 f"{r['block']} {r['figure']} at {r['corner']}: {_fmt(r['value'], r['unit'])} {r['unit']}", False))
    for b, f, c in stale:
        out(_c(f"{'newly met' if REGENERATE else 'FAIL: stale entry in reports/unmet.yaml, now met'}: {b} {f} at {c}",
                 True if REGENERATE else False))
    if (new or stale) and not REGENERATE:
        status = 1
    out(f"{label}: {len(rows)} rows in {seconds:.0f} s; exit {status}")
    sim.say("\n".join(text))
    summary = [f"{label}: " + ", ".join(
        f"{b} {sum(r['pass'] for r in rows if r['block'] == b)}/{sum(r['block'] == b for r in rows)} rows pass"
        + (" (signed off)" if signed_off(b, signed) else "") for b in blocks)
        + (f"; {len(failed_decks)} decks failed" if failed_decks else "")
        + (f"; {len(new)} new misses, {len(stale)} stale list entries" if (new or stale) and not REGENERATE else "")
        + f"; {seconds:.0f} s"]
    if summary_file:
        d = BUILD / "summary"
        d.mkdir(parents=True, exist_ok=True)
        (d / f"{label.replace(' ', '_')}.txt").write_text("\n".join(summary) + "\n")
    return status


def save_record(spec: dict, rows_csv: list[Path], label: str) -> Path:
    """build/runs/<timestamp>/ with figures.csv and the provenance (for run-to-run comparison)."""
    stamp = time.strftime("%Y%m%d-%H%M%S")
    d = BUILD / "runs" / f"{stamp}-{label}"
    d.mkdir(parents=True, exist_ok=True)
    with open(d / "figures.csv", "w") as out:
        for i, p in enumerate(rows_csv):
            lines = p.read_text().splitlines()
            out.write("\n".join(lines if i == 0 else lines[1:]) + "\n")
    (d / "provenance.yaml").write_text(yaml.safe_dump(record(spec), sort_keys=True))
    return d


__all__ = ["run", "judge", "table_rows", "finish", "corner_name"]


def hold_rows(spec: dict, corners: list[dict], buffer_topo: str, buffer_path: Path) -> tuple[list[dict], list[str], dict]:
    """Hold-path SNDR of both switches with the op-amp as unity-gain buffer, one row per corner.
    A failed deck (noise sizing or FFT) is a FAIL row naming it."""
    from . import trackhold as th
    sizes = th.size_switches(spec)
    row = spec["table"]["sndr"]
    rows, failed, raw = [], [], {}
    buf = f"opamp_{buffer_topo}"
    try:     # both switches, every corner, in one parallel batch
        res = th.run_study(spec, sizes, corners, buffer=buf, buffer_path=str(Path(buffer_path).resolve()))
    except RuntimeError as e:              # a .noise sizing deck failed: every row fails, naming it
        res = {(sw, corner_name(c)): {"corner": c, "ok": False, "error": str(e)[:160]}
               for sw in th.SWITCHES for c in corners}
        failed.append(str(e).split(":")[0])
    for sw in th.SWITCHES:
        block = th.CELL[sw]
        raw[sw] = {k: v for k, v in res.items() if k[0] == sw}
        for c in corners:
            cn = corner_name(c)
            r = res[(sw, cn)]
            v = r.get("sndr") if r.get("ok") else None
            ok, margin = judge(row, v)
            deck = f"th_{sw}_{cn}_{buf}"
            if not r.get("ok"):
                failed.append(deck)
            rows.append({"block": block, "corner": cn, "figure": "sndr", "name": row["name"], "unit": row["unit"],
                         "value": v, "limit": row["limit"], "brief": row["brief"], "direction": row["direction"],
                         "margin": margin, "pass": ok, "deck": deck, "ran": bool(r.get("ok")),
                         "error": r.get("error", ""), "buffer": buf})
    return rows, failed, {"sizes": sizes, "res": raw}


def write_hold_tables(spec: dict, rows: list[dict], outdir: Path, label: str) -> None:
    outdir.mkdir(parents=True, exist_ok=True)
    for block in sorted({r["block"] for r in rows}):
        rs = [r for r in rows if r["block"] == block]
        with open(outdir / f"{block}.csv", "w", newline="") as f:
            w = csv.writer(f)
            w.writerow(["block", "corner", "figure", "unit", "value", "limit", "brief", "direction", "margin", "pass", "deck"])
            for r in rs:
                w.writerow([block, r["corner"], "sndr", "dB", "" if r["value"] is None else f"{r['value']:.6g}",
                            r["limit"], r["brief"], r["direction"], "" if r["margin"] is None else f"{r['margin']:.6g}",
                            "PASS" if r["pass"] else "FAIL", r["deck"]])
        worst = min(rs, key=lambda r: (r["margin"] is not None, r["margin"] or 0))
        L = [f"# {block}: hold-path SNDR with {rs[0]['buffer']} as unity-gain buffer ({label})", "", provenance(spec), "",
             f"1 pF cap_mim_m3_1 hold capacitor, {spec['hold']['fs'] / 1e6:.0f} MS/s, {spec['hold']['amplitude_vpp']} Vpp "
             f"tone at {spec['hold']['cycles']}/{spec['hold']['npts']} fs, coherent {spec['hold']['npts']}-point FFT, "
             f"seeded kT/C source sized by .noise; common mode {spec['design']['vcm']} V.", "",
             f"Worst: {_fmt(worst['value'])} dB at {worst['corner']} (limit >= {worst['limit']}, brief >= {worst['brief']}); "
             f"{sum(not r['pass'] for r in rs)}/{len(rs)} corners fail.", "",
             "| corner | SNDR dB | limit | brief | margin | result | deck |", "|---|---|---|---|---|---|---|"]
        for r in rs:
            L.append(f"| {r['corner']} | {_fmt(r['value'])} | {r['limit']} | {r['brief']} | {_fmt(r['margin'])} | "
                     f"{'PASS' if r['pass'] else 'FAIL' + ('' if r['ran'] else ' (' + r['error'] + ')')} | {r['deck']} |")
        (outdir / f"{block}-buffered.md").write_text("\n".join(L) + "\n")
