"""Monte Carlo over the table (issue 15, item 3): gain, GBW, PM, slew, settling and offset of the op-amps
under mismatch, at tt and at each row's worst corner of the 45-corner run.

Method
  * Samples: the spec's `montecarlo.samples` (>= 64 in the full study), fixed seeds seed+1 .. seed+N
    (`setseed` + `mc_source` per sample, as benches/offset.spice.j2), so a run is reproducible.
  * Mismatch: the kit's `_mm` section of each corner's process (per-instance mismatch, MC_MM_SWITCH=1).
    Global process: the kit's `mc` section (MC_PR_SWITCH=1, tt parameters as the centre) at tt/27 C/1.8 V,
    reported beside the mismatch table (it is the process spread the 45 corners already bound, so it is
    shown, not signed off).
  * Benches: benches/mc_loopgain.spice.j2 (dc_gain, gbw, pm and the offset out - in at the op point) and
    benches/mc_step.spice.j2 (slew, settle), the circuits and measurements of loopgain/step/offset with a
    loop over samples; chunks of CHUNK samples per deck run in parallel (sim.run_all).
  * Corners: tt/27 C/1.8 V plus, for every row in ROWS, the corner where that row has its smallest margin
    in the 45-corner table (build/full/figures/opamp_<t>.csv or reports/figures/opamp_<t>.csv).
  * Judgement: a row passes when its 3-sigma value (mean - 3 sigma for a `min` row, mean + 3 sigma for a
    `max` row) meets the limit. The offset row (offset_sigma) passes when the upper end of the 95 %
    chi-square interval of the sample sigma meets its limit (benches.sigma_ci). A missing sample is a
    FAIL of that row, never dropped.
Outputs: <outdir>/opamp_<t>-mc.csv and opamp_<t>-mc.md (the full run copies them to reports/figures/).
Entry point: `python -m fullrate.montecarlo [--topologies ab] [--samples N]` (reads the committed tables).
"""
from __future__ import annotations

import argparse
import csv
import math
import sys
import time
from pathlib import Path

from . import BUILD, REPORTS, benches, sim
from .netlist import render
from .provenance import block as provenance
from .spec import all_corners, corner_name, margin, meets

ROWS = ["dc_gain", "gbw", "pm", "slew", "settle"]     # the table rows measured per sample
OFFSET_ROW = "offset_sigma"
CHUNK = 16                      # samples per deck
TOPOLOGIES = "abc"              # every op-amp of the table: the same mismatch rules for (a), (b), (c)
TT = {"process": "tt", "temp": 27.0, "vdd": 1.8}
BENCH_KEYS = {"mc_loopgain": ["dc_gain", "gbw", "pm", "offset", "n_cross"], "mc_step": ["slew", "settle"]}


def _corner_of(name: str, spec: dict) -> dict:
    for c in all_corners(spec):
        if corner_name(c) == name:
            return c
    raise ValueError(f"unknown corner {name}")


def worst_corners(spec: dict, table_csv: Path) -> dict[str, str]:
    """{row: corner name with the smallest margin} from a 45-corner table (check.write_tables csv).
    A row without a number (a failed deck) counts as the worst."""
    worst: dict[str, tuple] = {}
    with open(table_csv) as f:
        for r in csv.DictReader(f):
            if r["figure"] not in ROWS:
                continue
            m = float(r["margin"]) if r["margin"] not in ("", None) else -math.inf
            if r["figure"] not in worst or m < worst[r["figure"]][0]:
                worst[r["figure"]] = (m, r["corner"])
    return {k: v[1] for k, v in worst.items()}


def plan(spec: dict, worst: dict[str, str]) -> list[tuple[dict, str]]:
    """[(corner, section)]: tt with mismatch and with global process, then every distinct worst corner
    with mismatch."""
    out = [(TT, "mm"), (TT, "mc")]
    seen = {corner_name(TT)}
    for row in ROWS:
        cn = worst.get(row)
        if cn and cn not in seen:
            seen.add(cn)
            out.append((_corner_of(cn, spec), "mm"))
    return out


def job_name(topo: str, cn: str, section: str, bench: str, k0: int) -> str:
    return f"mc opamp_{topo} {cn} {section} {bench} {k0}"


def build_jobs(spec: dict, topo: str, netlist: Path, todo: list[tuple[dict, str]], n: int,
               outdir: Path) -> list[sim.Job]:
    snap = Path(outdir) / f"opamp_{topo}" / f"opamp_{topo}.spice"
    snap.parent.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    if not snap.exists() or snap.read_text() != text:
        snap.write_text(text)
    jobs = []
    for c, section in todo:
        cn = corner_name(c)
        d = sim.prepare_dir(Path(outdir) / f"opamp_{topo}" / f"{cn}_{section}")
        lib = sim.lib_line("mc") if section == "mc" else sim.lib_line(c["process"], mismatch=True)
        for bench in BENCH_KEYS:
            for k0 in range(0, n, CHUNK):
                m = min(CHUNK, n - k0)
                name = job_name(topo, cn, section, bench, k0)
                ctx = benches._ctx(spec, topo, snap, c, name)
                ctx.update(lib=lib, k0=k0, n=m, mc=True)
                deck = d / f"{bench}_{k0}.spice"
                render(f"benches/{bench}.spice.j2", deck, **ctx)
                # the sample count bounds the deck; each step sample's transient has its own budget
                jobs.append(sim.Job(name=name, deck=deck, budget=benches.budget(bench), label=name))
    return jobs


def collect(spec: dict, topo: str, todo: list[tuple[dict, str]], n: int, results: dict) -> dict:
    """{(corner, section): {key: [value or None per sample]}, ...} plus {'_failed': [deck names]}."""
    out: dict = {"_failed": []}
    for c, section in todo:
        cn = corner_name(c)
        vals = {k: [None] * n for ks in BENCH_KEYS.values() for k in ks}
        for bench, keys in BENCH_KEYS.items():
            for k0 in range(0, n, CHUNK):
                name = job_name(topo, cn, section, bench, k0)
                r = results.get(name)
                if r is None or not r.ok:
                    out["_failed"].append(name)
                    continue
                for k in range(k0, min(n, k0 + CHUNK)):
                    for key in keys:
                        v = r.values.get(f"{key}_{k}")
                        vals[key][k] = v if v is not None and math.isfinite(v) else None
        out[(cn, section)] = vals
    return out


def stats(xs: list) -> dict:
    good = [x for x in xs if x is not None]
    n = len(good)
    if n < 2:
        return {"n": n, "missing": len(xs) - n}
    mean = sum(good) / n
    s = math.sqrt(sum((x - mean) ** 2 for x in good) / (n - 1))
    return {"n": n, "missing": len(xs) - n, "mean": mean, "sigma": s, "min": min(good), "max": max(good)}


def judge_rows(spec: dict, topo: str, data: dict, worst: dict[str, str]) -> list[dict]:
    """One row per (corner, section, figure) with mean, sigma, worst sample, 3-sigma value and result."""
    t = spec["table"]
    rows = []
    why = {}
    for row, cn in worst.items():
        why.setdefault(cn, []).append(row)
    for (cn, section), vals in ((k, v) for k, v in data.items() if k != "_failed"):
        tag = "tt" if cn == corner_name(TT) else "worst " + "/".join(why.get(cn, []))
        for fig in ROWS:
            lim = t[fig]
            xs, multi = vals[fig], 0
            if fig == "pm":     # a sample whose loop crosses 0 dB more than once (or uncounted) has no PM
                bad = [k for k, nc in enumerate(vals.get("n_cross") or [None] * len(xs)) if nc != 1]
                multi = sum(xs[k] is not None for k in bad)
                xs = [None if k in bad else x for k, x in enumerate(xs)]
            st = stats(xs)
            d = lim["direction"]
            r = {"block": f"opamp_{topo}", "corner": cn, "section": section, "why": tag, "figure": fig,
                 "unit": lim["unit"], "limit": lim["limit"], "direction": d, **st}
            if "sigma" in st:
                r["worst"] = st["min"] if d == "min" else st["max"]
                r["three_sigma"] = st["mean"] - 3 * st["sigma"] if d == "min" else st["mean"] + 3 * st["sigma"]
                ok = meets(lim, r["three_sigma"])
                r["pass"] = bool(ok and st["missing"] == 0)
            else:
                r["pass"] = False
            if st.get("missing"):
                r["error"] = f"{st['missing']} of {len(vals[fig])} samples missing"
                if multi:
                    r["error"] += (f" ({multi} cross 0 dB more than once or were not counted, "
                                   f"PM {min(x for x in vals[fig] if x is not None):.1f} deg or more at the first)")
            rows.append(r)
        # offset: sigma and its 95 % interval (the row's limit applies to the upper end)
        good = [x for x in vals["offset"] if x is not None]
        lim = t[OFFSET_ROW]
        r = {"block": f"opamp_{topo}", "corner": cn, "section": section, "why": tag, "figure": OFFSET_ROW,
             "unit": lim["unit"], "limit": lim["limit"], "direction": lim["direction"], "n": len(good),
             "missing": len(vals["offset"]) - len(good)}
        if len(good) >= 2:
            mean, s, lo, hi = benches.sigma_ci(good)
            r.update(mean=mean, sigma=s, sigma_lo95=lo, sigma_hi95=hi, min=min(good), max=max(good),
                     worst=max(abs(x) for x in good), three_sigma=hi)
            r["pass"] = bool(meets(lim, hi) and r["missing"] == 0)
        else:
            r["pass"] = False
        if r["missing"]:
            r["error"] = f"{r['missing']} of {len(vals['offset'])} samples missing"
        rows.append(r)
    return rows


def table_rows(spec: dict, rows: list[dict]) -> list[dict]:
    """The mismatch rows as rows of the table check (block opamp_<t>-mc, judged on the 3-sigma value;
    offset on the upper end of its 95 % interval), for check.finish and the list of figures not yet met."""
    out = []
    for r in rows:
        if r["section"] != "mm":
            continue
        v = r.get("three_sigma")
        m = margin(r, v)
        out.append({"block": f"{r['block']}-mc", "corner": r["corner"], "figure": r["figure"], "name": r["figure"],
                    "unit": r["unit"], "value": v, "limit": r["limit"], "brief": spec["table"][r["figure"]]["brief"],
                    "direction": r["direction"], "margin": m, "pass": r["pass"], "deck": f"{r['block']} mc {r['corner']}",
                    "ran": v is not None, "error": r.get("error", "")})
    return out


def _f(v, digits=4):
    return "-" if v is None else f"{v:.{digits}g}"


def write(spec: dict, topo: str, rows: list[dict], outdir: Path, n: int, seconds: float) -> None:
    outdir.mkdir(parents=True, exist_ok=True)
    b = f"opamp_{topo}"
    cols = ["block", "corner", "section", "why", "figure", "unit", "n", "missing", "mean", "sigma", "min", "max",
            "worst", "three_sigma", "sigma_hi95", "limit", "direction", "pass"]
    with open(outdir / f"{b}-mc.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(cols)
        for r in rows:
            w.writerow([("PASS" if r["pass"] else "FAIL") if k == "pass" else
                        (f"{r[k]:.6g}" if isinstance(r.get(k), float) else r.get(k, "")) for k in cols])
    mm = [r for r in rows if r["section"] == "mm"]
    n_fail = sum(not r["pass"] for r in mm)
    L = [f"# {b}: Monte Carlo over the table", "", provenance(spec), "",
         f"{n} samples per corner, seeds {spec['seed'] + 1} .. {spec['seed'] + n} (`setseed` + `mc_source`); "
         "mismatch from the kit's `_mm` section of each corner's process; global process from the kit's `mc` "
         "section at tt/27 C/1.8 V (shown, not judged: the 45 corners bound it). Benches: "
         "benches/mc_loopgain.spice.j2, benches/mc_step.spice.j2 (the loopgain, step and offset benches with a "
         "loop over samples). A row passes when mean - 3 sigma (min rows) or mean + 3 sigma (max rows) meets "
         "the limit; the offset row when the upper end of the 95 % chi-square interval of its sigma does. "
         f"Run time {seconds:.0f} s.", "",
         f"Mismatch: {len(mm) - n_fail}/{len(mm)} rows pass.", "",
         "| corner | section | why | figure | unit | mean | sigma | worst sample | 3-sigma value | limit | result |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        op = ">=" if r["direction"] == "min" else "<="
        if r["figure"] == OFFSET_ROW:
            sig = (f"{_f(r.get('sigma'))} ({_f(r.get('sigma_lo95'))} .. {_f(r.get('sigma_hi95'))})"
                   if "sigma" in r else "-")
            three = f"sigma hi95 {_f(r.get('sigma_hi95'))}"
        else:
            sig = _f(r.get("sigma"))
            three = _f(r.get("three_sigma"))
        res = "PASS" if r["pass"] else "FAIL"
        if r["section"] == "mc":
            res = f"({res})"
        if r.get("error"):
            res += f" ({r['error']})"
        L.append(f"| {r['corner']} | {r['section']} | {r['why']} | {r['figure']} | {r['unit']} | {_f(r.get('mean'))} | "
                 f"{sig} | {_f(r.get('worst'))} | {three} | {op} {r['limit']} | {res} |")
    (outdir / f"{b}-mc.md").write_text("\n".join(L) + "\n")


def run_tt(spec: dict, netlists: dict[str, Path], outdir: Path, n: int | None = None,
           topologies: str = TOPOLOGIES) -> dict:
    """The tt part of the plan, which needs no 45-corner table: the full study runs it beside the 45
    corners (`run(..., done=...)` then runs only the worst corners), so the Monte Carlo does not wait
    whole behind them. Same decks, same seeds: the figures do not depend on when a deck ran."""
    n = int(n or spec["montecarlo"]["samples"])
    jobs = []
    for t in (t for t in topologies if t in netlists):
        jobs += build_jobs(spec, t, netlists[t], plan(spec, {}), n, outdir / "decks")
    print(f"[fullrate] Monte Carlo at tt: {len(jobs)} decks ({n} samples, chunks of {CHUNK})", file=sys.stderr, flush=True)
    return sim.run_all(jobs)


def run(spec: dict, netlists: dict[str, Path], tables: dict[str, Path], outdir: Path, n: int | None = None,
        topologies: str = TOPOLOGIES, done: dict | None = None) -> tuple[int, dict]:
    """Monte Carlo of every topology in `topologies` found in netlists; tables: {topo: 45-corner csv}.
    done: results of decks already run (run_tt), by deck name; a deck that failed there runs again.
    Returns (status, {block: rows}); status 1 when a deck failed or a block in reports/signoff.yaml
    misses a mismatch row."""
    from .check import signoff_blocks
    t0 = time.time()
    n = int(n or spec["montecarlo"]["samples"])
    topos = [t for t in topologies if t in netlists]
    done = {k: r for k, r in (done or {}).items() if r.ok}
    jobs, todo = [], {}
    for t in topos:
        worst = worst_corners(spec, tables[t])
        todo[t] = (plan(spec, worst), worst)
        jobs += build_jobs(spec, t, netlists[t], todo[t][0], n, outdir / "decks")
    jobs = [j for j in jobs if j.name not in done]
    print(f"[fullrate] Monte Carlo over the table: {len(jobs)} decks ({n} samples, chunks of {CHUNK}; "
          f"{len(done)} run before), {sim.workers()} in parallel", file=sys.stderr, flush=True)
    res = {**done, **sim.run_all(jobs)}
    status, out = 0, {}
    signed = set(signoff_blocks())
    for t in topos:
        data = collect(spec, t, todo[t][0], n, res)
        rows = judge_rows(spec, t, data, todo[t][1])
        write(spec, t, rows, outdir / "figures", n, time.time() - t0)
        out[f"opamp_{t}"] = rows
        bad = [r for r in rows if r["section"] == "mm" and not r["pass"]]
        for d in data["_failed"]:
            print(f"FAIL: Monte Carlo deck did not run to the end: {d}")
            status = 1
        print(f"opamp_{t} Monte Carlo: {sum(r['section'] == 'mm' for r in rows) - len(bad)}/"
              f"{sum(r['section'] == 'mm' for r in rows)} mismatch rows pass")
        if f"opamp_{t}" in signed and bad:
            print(f"FAIL: opamp_{t} is listed in reports/signoff.yaml and misses {len(bad)} Monte Carlo rows")
            status = 1
    return status, out


def main(argv: list[str] | None = None) -> int:
    from .spec import load
    ap = argparse.ArgumentParser(prog="fullrate.montecarlo")
    ap.add_argument("--topologies", default=TOPOLOGIES)
    ap.add_argument("--samples", type=int, default=None)
    ap.add_argument("--spec", default=None)
    a = ap.parse_args(argv)
    spec = load(a.spec) if a.spec else load()
    # the netlists the flow rendered (make design / make run write build/netlists/)
    paths = {t: BUILD / "netlists" / f"opamp_{t}.spice" for t in a.topologies}
    missing = [str(p) for p in paths.values() if not p.exists()]
    if missing:
        print(f"no op-amp netlist {missing[0]}: run `make design` first", file=sys.stderr)
        return 2
    tables = {}
    for t in a.topologies:
        for d in (BUILD / "full" / "figures", REPORTS / "figures"):
            if (d / f"opamp_{t}.csv").exists():
                tables[t] = d / f"opamp_{t}.csv"
                break
        else:
            print(f"no 45-corner table for opamp_{t}: run the full study first", file=sys.stderr)
            return 2
    st, _ = run(spec, paths, tables, BUILD / "mc", a.samples, a.topologies)
    return st


if __name__ == "__main__":
    sys.exit(main())
