"""Layout of the op-amps (Magic, kit generators), DRC/LVS/guard rings/extraction, and the short-form
table re-run on the extracted netlists: pre- and post-layout side by side (reports/figures/*-post.md)."""
from __future__ import annotations

import csv
import json
import shutil
import sys
import time
from pathlib import Path

from . import BUILD, REPORTS, benches, check
from .provenance import block as provenance
from .spec import short_corners


def log(msg: str) -> None:
    print(f"[fullrate] {msg}", file=sys.stderr, flush=True)


def layout(spec: dict, paths: dict[str, Path], topos: list[str]) -> dict[str, dict]:
    """Build, verify and extract each topology; LEF and PNG views copied to reports/layout/."""
    from .layout import build_cell
    out = {}
    dest = REPORTS / "layout"
    dest.mkdir(parents=True, exist_ok=True)
    for i, t in enumerate(topos, 1):
        cell = f"opamp_{t}"
        log(f"layout [{i}/{len(topos)}] {cell}: generate, DRC (Magic, KLayout), LVS, guard rings, extraction")
        st = build_cell(cell, paths[t])
        out[t] = st
        d = Path(st["dir"])
        for ext in ("lef", "png"):
            f = d / f"{cell}.{ext}"
            if f.exists():
                shutil.copy(f, dest / f.name)
        log(f"{cell}: {'PASS' if st['ok'] else 'FAIL'}; area {st.get('area_um2')} um2; "
            f"Magic DRC {st['drc_magic']['count']}, KLayout DRC {st['drc_klayout']['count']}, "
            f"LVS {'match' if st['lvs'].get('ok') else 'MISMATCH'}")
    write_layout_report(spec, out)
    return out


def write_layout_report(spec: dict, st: dict[str, dict]) -> None:
    lim = spec["table"]["area"]
    L = ["# Layouts", "", provenance(spec), "",
         "| cell | area um2 | area mm2 (limit, brief) | Magic DRC | KLayout DRC | LVS | guard rings | result |",
         "|---|---|---|---|---|---|---|---|"]
    for t, s in sorted(st.items()):
        lvs = s["lvs"]
        gr = s.get("guardring", {})
        a = s.get("area_um2", 0) * 1e-6
        L.append(f"| opamp_{t} | {s.get('area_um2')} | {a:.4f} (<= {lim['limit']}, <= {lim['brief']}) | "
                 f"{s['drc_magic']['count']} | {s['drc_klayout']['count']} | "
                 f"{'match' if lvs.get('ok') else 'FAIL'} | {'pass' if gr.get('ok') else 'FAIL'} | "
                 f"{'PASS' if s['ok'] else 'FAIL'} |")
    L += ["", "Times (s): " + "; ".join(f"opamp_{t} " + ", ".join(f"{k} {v}" for k, v in s["times_s"].items())
                                        for t, s in sorted(st.items()))]
    (REPORTS / "layout.md").write_text("\n".join(L) + "\n")
    d = BUILD / "summary"
    d.mkdir(parents=True, exist_ok=True)
    (d / "layout.txt").write_text("".join(
        f"layout opamp_{t}: Magic DRC {s['drc_magic']['count']}, KLayout DRC {s['drc_klayout']['count']}, "
        f"LVS {'match' if s['lvs'].get('ok') else 'FAIL'}, guard rings {'pass' if s.get('guardring', {}).get('ok') else 'FAIL'}, "
        f"area {s.get('area_um2')} um2\n" for t, s in sorted(st.items())))


def _read_pre(path: Path) -> dict:
    if not path.exists():
        return {}
    with open(path) as f:
        return {(r["corner"], r["figure"]): r for r in csv.DictReader(f)}


def _same_netlist(netlist: Path, check_dir: Path) -> bool:
    """The short form snapshots each netlist it ran; reuse its figures only for identical bytes."""
    snap = check_dir / "decks" / netlist.stem / netlist.name
    return snap.exists() and snap.read_bytes() == netlist.read_bytes()


def post_check(spec: dict, sizes: dict, paths: dict[str, Path], st: dict[str, dict], topos: list[str]) -> int:
    """Short-form benches on the extracted netlists (R and C); pre-layout values from the same
    benches on the schematic netlist are run alongside so the two columns come from one run."""
    t0 = time.time()
    corners = short_corners(spec)
    pex = {t: Path(st[t]["pex"]["netlist"]) for t in topos if st[t].get("pex", {}).get("ok")}
    missing = [t for t in topos if t not in pex]
    for t in missing:
        log(f"opamp_{t}: no extracted netlist; post-layout check FAILS")
    areas = {t: st[t]["area_um2"] * 1e-6 for t in pex}
    out = BUILD / "post"
    # the table's rows only: start-up edits the schematic's start-up device (a schematic-level
    # check) and icmr/psrr/noise carry no limit; their DC sweeps on the R-C netlist take minutes
    names = ["op", "loopgain", "step", "outrange", "offset"]
    post, _m, failed = check.measure(spec, pex, areas, corners, spec["montecarlo"]["short_samples"], out / "post", "post-layout", names)
    # pre-layout values: the short form's table when it ran on these same netlists, else run it
    pre, failed_pre = {}, []
    todo = {}
    for t in pex:
        csvp = BUILD / "check" / "figures" / f"opamp_{t}.csv"
        rows = _read_pre(csvp)
        if rows and _same_netlist(paths[t], BUILD / "check"):
            pre[f"opamp_{t}"] = [{"corner": c, "figure": f, "value": float(r["value"]) if r["value"] else None}
                                 for (c, f), r in rows.items()]
        else:
            todo[t] = paths[t]
    if todo:
        p2, _m2, failed_pre = check.measure(spec, todo, areas, corners, spec["montecarlo"]["short_samples"],
                                            out / "pre", "pre-layout", names)
        pre.update(p2)
    dest = REPORTS / "figures"
    dest.mkdir(parents=True, exist_ok=True)
    rows_all = []
    for t in pex:
        b = f"opamp_{t}"
        prev = {(r["corner"], r["figure"]): r for r in pre[b]}
        L = [f"# {b}: pre-layout against post-layout (extracted R and C), short-form corners", "",
             provenance(spec), "", f"Area is the layout's bounding box: {areas[t]:.4f} mm2.", "",
             "| corner | figure | unit | pre-layout | post-layout | limit | brief | post result |",
             "|---|---|---|---|---|---|---|---|"]
        for r in post[b]:
            p = prev.get((r["corner"], r["figure"]), {})
            L.append(f"| {r['corner']} | {r['figure']} | {r['unit']} | {check._fmt(p.get('value'), r['unit'])} | "
                     f"{check._fmt(r['value'], r['unit'])} | {r['limit']} | {r['brief']} | "
                     f"{'PASS' if r['pass'] else 'FAIL'}{'' if r['ran'] else ' (' + r['error'] + ')'} |")
        (dest / f"{b}-post.md").write_text("\n".join(L) + "\n")
        rows_all += [dict(r, block=f"{b}-post") for r in post[b]]
    status = check.finish(spec, rows_all, failed + failed_pre, "post-layout", time.time() - t0, summary_file=True)
    bad_layout = [t for t in topos if not st[t]["ok"]]
    for t in bad_layout:
        print(f"{check.RED}FAIL: opamp_{t} layout is not clean (DRC/LVS/guard rings){check.OFF}")
    return 1 if (status or bad_layout or missing) else 0
