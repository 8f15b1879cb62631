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
    from .verify import build_cell
    out = {}
    dest = REPORTS / "layout"
    dest.mkdir(parents=True, exist_ok=True)
    for i, t in enumerate(topos, 1):
        cell = f"opamp_{t}"
        log(f"layout [{i}/{len(topos)}] {cell}: generate, DRC (Magic, KLayout), LVS, guard rings, extraction")
        st = build_cell(cell, paths[t])
        out[t] = st
        # which netlist this layout is of: the spec check takes its area only for identical bytes
        (Path(st["dir"]) / "netlist.sha256").write_text(_sha(paths[t]))
        if st.get("area_um2"):
            _record_area(cell, st["area_um2"], _sha(paths[t]))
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


def _sha(path: Path) -> str:
    import hashlib
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


AREAS = REPORTS / "layout" / "areas.yaml"


def _record_area(cell: str, area_um2: float, sha: str) -> None:
    """reports/layout/areas.yaml: each layout's bounding box with the sha256 of the netlist it was
    built and LVS-checked against, so a run without a fresh layout (make check on a clean clone)
    still takes the area of the layout of exactly this netlist."""
    import yaml
    data = (yaml.safe_load(AREAS.read_text()) if AREAS.exists() else None) or {}
    data[cell] = {"area_um2": area_um2, "netlist_sha256": sha}
    AREAS.parent.mkdir(parents=True, exist_ok=True)
    AREAS.write_text("# layout bounding boxes and the netlist each was built from (fullrate/postlayout.py)\n"
                     + yaml.safe_dump(data, sort_keys=True))


def layout_area(cell: str, netlist: Path) -> float | None:
    """mm2 of the layout's bounding box when build/layout/<cell> (or the recorded layout in
    reports/layout/areas.yaml) is a layout of exactly this netlist; None otherwise."""
    d = BUILD / "layout" / cell
    sha = _sha(netlist)
    try:
        if (d / "netlist.sha256").read_text().strip() == sha:
            return json.loads((d / "status.json").read_text())["area_um2"] * 1e-6
    except (OSError, KeyError, ValueError):
        pass
    import yaml
    try:
        rec = (yaml.safe_load(AREAS.read_text()) or {}).get(cell) or {}
    except OSError:
        return None
    return rec["area_um2"] * 1e-6 if rec.get("netlist_sha256") == sha else None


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
    # extracted decks run several times longer than the schematic's (a 2-core CI machine: outrange at
    # ss/125/1.62 passed 300 s): their timeout is scaled, a deck that still times out fails by name
    post, _m, failed = check.measure(spec, pex, areas, corners, spec["montecarlo"]["short_samples"], out / "post",
                                     "post-layout", names, timeout_scale=4.0)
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
        print(check._c(f"FAIL: opamp_{t} layout is not clean (DRC/LVS/guard rings)", False))
    return 1 if (status or bad_layout or missing) else 0


# ---------------------------------------------------------------- hold path after layout (issue 6)
# Added by the track-and-hold layout work; the functions above are unchanged.
_ADAPTER = """* bench adapter, not a cell: the extracted front end ({cell}) put into the holdfft bench's two
* slots. th_{sw} below is the whole front end with its output on the bench's vhold pin; the buffer
* slot (fe_tap) ties its inp to out with a 0 V source, so the bench's 2 pF load and its samples sit on
* the front end's own output. The extracted subcells are renamed (fe_*) to keep th_{sw} free.
.include {pex}
.subckt th_{sw} vin vhold clk clkb vdd vss
Xfe vin vhold clk clkb vdd vss {cell}
.ends th_{sw}
.subckt fe_tap inp inn out vdd vss
Vtap inp out 0
.ends fe_tap
"""


def hold_post(spec: dict, switches=("bootstrap", "tgate"), corners: list[dict] | None = None,
              build: bool = True, quiet: bool = False) -> dict:
    """Front ends (th_<sw> + the central op-amp as unity-gain buffer) laid out, verified and
    extracted (verify.build_frontend), then the hold-path FFT at the short-form corners on the
    extracted front end beside the same bench on the schematic netlists, one batch. The kT/C noise
    source is sized by the schematic's .noise run for both columns (same na per switch and corner).
    Writes reports/figures/th_<sw>-post.md and LEF/PNG views to reports/layout/."""
    import re
    from . import layout as lay, verify
    from . import sim
    from . import trackhold as th
    from .spec import corner_name
    t0 = time.time()
    corners = corners or short_corners(spec)
    sizes = th.size_switches(spec)
    row = spec["table"]["sndr"]
    st, times = {}, {}
    dest = REPORTS / "layout"
    dest.mkdir(parents=True, exist_ok=True)
    for sw in switches:
        cell = f"frontend_{sw}"
        t = time.time()
        sfile = BUILD / "layout" / cell / "status.json"
        if build or not sfile.exists():
            log(f"layout {cell}: th_{sw} and the op-amp built and verified, then the assembly")
            st[sw] = verify.build_frontend(sw, spec=spec)
        else:
            st[sw] = json.loads(sfile.read_text())
        times[f"layout_{sw}"] = round(time.time() - t, 1)
        s = st[sw]
        for name, d in [(n, Path(c["dir"])) for n, c in s["cells"].items() if n.startswith("th_")] + \
                       [(cell, Path(s["top_dir"]))]:
            for ext in ("lef", "png"):
                f = d / f"{name}.{ext}"
                if f.exists():
                    shutil.copy(f, dest / f.name)
    topo = lay.load_placement(lay.placement_path(f"frontend_{switches[0]}"))["opamp"]
    buf = f"opamp_{topo}"
    # noise sizing (schematic sampling network), then pre and post FFT decks in one batch
    t = time.time()
    nj = {(sw, corner_name(c)): th.noise_job(spec, sizes, sw, c) for sw in switches for c in corners}
    nr = sim.run_all(list(nj.values()), quiet=quiet)
    na = {}
    for k, j in nj.items():
        if not nr[j.name].ok:
            raise RuntimeError(f"{j.name}: {nr[j.name].error}")
        c = next(c for c in corners if corner_name(c) == k[1])
        na[k] = th.ktc_from_noise(nr[j.name], c["temp"])["na"]
    jobs = {}
    for sw in switches:
        s = st[sw]
        # the hierarchical R+C extraction of the verified assembly. A flat capacitance-only one runs 4x
        # faster but moved the tt SNDR by -0.5 dB (flat R+C: -1.0 dB): kept out (reports/design-log.md)
        pex = s.get("pex", {}).get("netlist")
        adapter = None
        if pex:
            d = BUILD / "th_post" / sw
            d.mkdir(parents=True, exist_ok=True)
            body = Path(pex).read_text()
            body = re.sub(rf"\b(th_{sw}|{buf})\b", r"fe_\1", body)  # subcells renamed, top kept
            (d / f"frontend_{sw}_pex.spice").write_text(body)
            adapter = d / f"frontend_{sw}_bench.spice"
            adapter.write_text(_ADAPTER.format(cell=f"frontend_{sw}", sw=sw, pex=(d / f"frontend_{sw}_pex.spice").resolve()))
        for c in corners:
            k = (sw, corner_name(c))
            # pre-layout: the very schematic netlists the layout was built and LVS-checked against
            jp, _ = th.fft_job(spec, sizes, sw, c, tag=f"pre_{buf}", buffer=buf, cell_file=Path(s["netlists"]["th"]),
                               buffer_path=str(Path(s["netlists"]["opamp"]).resolve()), noise_na=na[k], timeout=1800)
            jobs[(sw, k[1], "pre")] = jp
            if adapter:
                jq, _ = th.fft_job(spec, sizes, sw, c, tag="post_frontend", buffer="fe_tap",
                                   buffer_path=str(adapter), cell_file=adapter, noise_na=na[k], timeout=3600)
                jobs[(sw, k[1], "post")] = jq
    rr = sim.run_all(list(jobs.values()), quiet=quiet)
    times["fft"] = round(time.time() - t, 1)
    n, cyc = spec["hold"]["npts"], spec["hold"]["cycles"]
    res: dict = {}
    for (sw, cn, kind), j in jobs.items():
        r = rr[j.name]
        v, err = None, r.error
        if r.ok:
            try:
                v = th.fft_metrics(th.samples_of(r, n), cyc)["sndr"]
            except RuntimeError as e:
                err = str(e)[:160]
        res[(sw, cn, kind)] = {"sndr": v, "error": err, "seconds": round(r.seconds, 1), "deck": j.name}
    for sw in switches:
        s = st[sw]
        cells = s["cells"]
        thc = cells[f"th_{sw}"]
        L = [f"# th_{sw}: hold-path SNDR after layout (front end frontend_{sw} = th_{sw} + {buf} buffer)", "",
             provenance(spec), "",
             f"Post-layout: the extracted front end (`frontend_{sw}`, Magic R and C extraction of the assembly, "
             f"op-amp placed as its own cell) in the holdfft bench through a bench adapter (0 V source into the "
             f"bench's 2 pF load). Pre-layout: the same bench on the schematic th_{sw} with the schematic {buf} as "
             f"unity-gain buffer, same run. kT/C source sized from the schematic's .noise for both columns, the same "
             f"seeded draw in both (pre - post is the layout's effect, repeatable run to run). Generated by "
             f"`fullrate.postlayout.hold_post`.", "",
             "## Layout", "",
             "| cell | area um2 | Magic DRC | KLayout DRC | LVS (netgen, properties) | guard rings |",
             "|---|---|---|---|---|---|"]
        for name, c in list(cells.items()) + [(f"frontend_{sw}", s)]:
            gr = c.get("guardring", {}).get("ok")
            L.append(f"| {name} | {c.get('area_um2')} | {c['drc_magic'].get('count')} | {c['drc_klayout'].get('count')} | "
                     f"{'match' if c['lvs'].get('ok') else 'FAIL'}{' (hierarchical)' if name.startswith('frontend') else ''} | "
                     f"{'pass' if gr else ('in the cells' if name.startswith('frontend') else 'FAIL')} |")
        L += ["", "## Hold-path SNDR, short-form corners", "",
              "| corner | pre-layout SNDR dB | post-layout SNDR dB | post - pre dB | limit dB | brief dB | post result | post deck s |",
              "|---|---|---|---|---|---|---|---|"]
        for c in corners:
            cn = corner_name(c)
            pre, post = res[(sw, cn, "pre")], res.get((sw, cn, "post"), {"sndr": None, "error": "no extracted netlist", "seconds": 0})
            f = lambda x: "—" if x is None else f"{x:.1f}"
            d = (post["sndr"] - pre["sndr"]) if (pre["sndr"] is not None and post["sndr"] is not None) else None
            ok = post["sndr"] is not None and post["sndr"] >= row["limit"]
            L.append(f"| {cn} | {f(pre['sndr'])}{'' if pre['sndr'] is not None else ' (' + pre['error'] + ')'} | "
                     f"{f(post['sndr'])}{'' if post['sndr'] is not None else ' (' + post['error'] + ')'} | "
                     f"{'—' if d is None else f'{d:+.1f}'} | {row['limit']} | {row['brief']} | {'PASS' if ok else 'FAIL'} | {post['seconds']} |")
        L += ["", "Times (s): " + ", ".join(f"{k} {v}" for k, v in s["times_s"].items()) + f"; fft batch {times['fft']}"]
        (REPORTS / "figures" / f"th_{sw}-post.md").write_text("\n".join(L) + "\n")
    # the post-layout SNDR rows, held against the table and the list of figures not yet met
    rows, failed = [], []
    for sw in switches:
        for c in corners:
            cn = corner_name(c)
            post = res.get((sw, cn, "post"), {"sndr": None, "error": "no extracted netlist", "deck": f"frontend_{sw}"})
            ok, margin = check.judge(row, post["sndr"])
            if post["sndr"] is None:
                failed.append(post["deck"])
            rows.append({"block": f"th_{sw}-post", "corner": cn, "figure": "sndr", "name": row["name"],
                         "unit": row["unit"], "value": post["sndr"], "limit": row["limit"], "brief": row["brief"],
                         "direction": row["direction"], "margin": margin, "pass": ok, "deck": post["deck"],
                         "ran": post["sndr"] is not None, "error": post.get("error") or ""})
        if not st[sw].get("ok", True):
            failed.append(f"frontend_{sw} layout (DRC/LVS/guard rings)")
    log(f"hold_post: {time.time() - t0:.0f} s")
    status = check.finish(spec, rows, failed, "hold path post-layout", time.time() - t0, summary_file=True)
    return {"status": st, "sndr": res, "times": times, "exit": status}
