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

from . import BUILD, REPORTS, benches, sim
from .milestone import area_estimate
from .provenance import block as provenance, record
from .spec import corner_name

SIGNOFF = REPORTS / "signoff.yaml"
RED, GREEN, OFF = "\033[31m", "\033[32m", "\033[0m"
OPAMP_ROWS = [r for r in ("dc_gain", "gbw", "pm", "out_range", "slew", "settle", "offset_sigma", "i_amp", "area")]


def judge(row: dict, value: float | None) -> tuple[bool, float | None]:
    """(pass, margin): margin is value - limit for a min row, limit - value for a max row."""
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return False, None
    m = value - row["limit"] if row["direction"] == "min" else row["limit"] - value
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
                m = {"value": area_mm2, "deck": "pre-layout estimate", "ok": area_mm2 is not None, "error": ""}
            elif rid == "offset_sigma":
                m = by.get((cn, rid))
                if m is None:
                    continue          # Monte Carlo runs at its one corner only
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
    if v is None:
        return "—"
    if isinstance(v, float) and math.isinf(v):
        return "inf"
    if unit == "mm2":
        return f"{v:.4f}"
    return f"{v:.3g}" if abs(v) < 10 else f"{v:.1f}"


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
              f"{mc.get('offset_sigma_hi95', float('nan')):.3f} mV."]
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


def signoff_blocks() -> list[str]:
    if not SIGNOFF.exists():
        return []
    data = yaml.safe_load(SIGNOFF.read_text()) or {}
    return list(data.get("blocks") or [])


def measure(spec: dict, netlists: dict[str, Path], areas: dict[str, float | None], corners: list[dict],
            mc_samples: int, outdir: Path, label: str, bench_names: list[str] | None = None
            ) -> tuple[dict, dict, list[str]]:
    """Run every bench of every topology at every corner in parallel; returns
    ({block: table rows}, {block: all measured rows}, [failed deck names])."""
    jobs = []
    for topo, nl in netlists.items():
        jobs += benches.build_jobs(spec, topo, nl, corners, outdir / "decks", mc_samples, bench_names)
    print(f"[fullrate] {label}: {len(jobs)} decks, {len(netlists)} topologies x {len(corners)} corners, "
          f"{sim.workers()} in parallel", file=sys.stderr, flush=True)
    results = sim.run_all(jobs)
    rows, meas = {}, {}
    for topo in netlists:
        block = f"opamp_{topo}"
        meas[block] = benches.collect(spec, topo, results)
        rows[block] = table_rows(spec, block, meas[block], areas.get(topo))
    return rows, meas, sorted(n for n, r in results.items() if not r.ok)


def run(spec: dict, netlists: dict[str, Path], sizes: dict, corners: list[dict], mc_samples: int,
        outdir: Path, label: str) -> int:
    t0 = time.time()
    areas = {t: area_estimate(sizes[t]["devices"]) for t in netlists}
    rows, meas, failed = measure(spec, netlists, areas, corners, mc_samples, outdir, label)
    all_rows = []
    for topo in netlists:
        block = f"opamp_{topo}"
        write_tables(spec, block, rows[block], meas[block], outdir / "figures",
                     f"{spec['topologies'][topo]['name']} ({label})")
        all_rows += rows[block]
    cmp_text = comparison(spec, all_rows)
    (outdir / "figures" / "comparison.md").write_text(f"# Three topologies side by side ({label})\n\n{provenance(spec)}\n\n"
                                                       + cmp_text + "\n")
    return finish(spec, all_rows, failed, label, time.time() - t0, summary_file=True)


def expected_rows(spec: dict, blocks: list[str], corners: list[str]) -> set:
    return {(b, c, f) for b in blocks for c in corners for f in OPAMP_ROWS if f != "offset_sigma"}


def finish(spec: dict, rows: list[dict], failed_decks: list[str], label: str, seconds: float,
           summary_file: bool = False) -> int:
    """Print the table and decide the exit status."""
    signed = set(signoff_blocks())
    print(f"\n{label}: every figure beside its limit and the brief's figure")
    print(f"{'block':9} {'corner':16} {'figure':13} {'value':>9} {'limit':>9} {'brief':>9} result")
    for r in rows:
        colour = GREEN if r["pass"] else RED
        op = ">=" if r["direction"] == "min" else "<="
        print(f"{r['block']:9} {r['corner']:16} {r['figure']:13} {_fmt(r['value'], r['unit']):>9} "
              f"{op + str(r['limit']):>9} {op + str(r['brief']):>9} {colour}{'PASS' if r['pass'] else 'FAIL'}{OFF}"
              f"{'' if r['ran'] else ' deck ' + r['deck'] + ': ' + r['error']}")
    blocks = sorted({r["block"] for r in rows})
    corners = sorted({r["corner"] for r in rows})
    lost = expected_rows(spec, blocks, corners) - {(r["block"], r["corner"], r["figure"]) for r in rows}
    status = 0
    print("")
    for b in blocks:
        rs = [r for r in rows if r["block"] == b]
        n_fail = sum(not r["pass"] for r in rs)
        tag = "signed off" if b in signed else "in design"
        colour = GREEN if not n_fail else RED
        print(f"{colour}{b}: {len(rs) - n_fail}/{len(rs)} rows pass{OFF} ({tag})")
        if b in signed and n_fail:
            print(f"{RED}FAIL: {b} is listed in reports/signoff.yaml and misses {n_fail} rows{OFF}")
            status = 1
    for d in failed_decks:
        print(f"{RED}FAIL: deck did not run to the end: {d}{OFF}")
        status = 1
    for b, c, f in sorted(lost):
        print(f"{RED}FAIL: the table lost a row: {b} {c} {f}{OFF}")
        status = 1
    print(f"{label}: {len(rows)} rows in {seconds:.0f} s; exit {status}")
    summary = [f"{label}: " + ", ".join(
        f"{b} {sum(r['pass'] for r in rows if r['block'] == b)}/{sum(r['block'] == b for r in rows)} rows pass"
        + (" (signed off)" if b in signed else "") for b in blocks)
        + (f"; {len(failed_decks)} decks failed" if failed_decks else "") + f"; {seconds:.0f} s"]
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
