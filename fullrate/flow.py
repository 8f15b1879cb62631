"""The study's steps in data-flow order: devices -> design (sizing, netlists) -> op check -> milestone."""
from __future__ import annotations

import json
import sys
from pathlib import Path

from . import BUILD, CENTRAL, REPORTS, devices, netlist, opcheck, provenance, sizing
from .spec import corner_name


def log(msg: str) -> None:
    print(f"[fullrate] {msg}", file=sys.stderr, flush=True)


def design(spec: dict) -> tuple[dict, dict]:
    """Device data -> sizes -> netlists under build/netlists (deterministic for spec + seed)."""
    dev = devices.characterise(spec, only_tt=True, quiet=True)  # sizing reads tt 27 C only
    sizes = {t: sizing.size_opamp(spec, dev, t) for t in ("a", "b", "c")}
    out = BUILD / "netlists"
    paths = netlist.opamp_netlists(spec, sizes, out)
    (out / "sizes.json").write_text(json.dumps(sizes, indent=1, sort_keys=True, default=float))
    return sizes, paths




def run_step(step: str, spec: dict, topologies: str | None = None, nominal: bool = False) -> int:
    if step in ("devices", "run", "milestone"):
        log("device characterisation at every process/temperature corner")
        devices.write_report(devices.characterise(spec), design=spec["design"], spec=spec)
        if step == "devices":
            return 0
    log("device data (cached in build/devices)")
    sizes, paths = design(spec)
    if step == "check":
        return short_check(spec, sizes, paths)
    if step == "quick":
        return quick(spec, sizes, paths)
    if step == "layout":
        return layout_and_post(spec, sizes, paths, list(topologies or CENTRAL))
    if step == "frontend":
        # the track-and-hold cells and the assembled front ends: layout, DRC, LVS, extraction and the
        # hold-path FFT on the extracted front end (about 20 min a deck: not in CI)
        from . import postlayout
        from .spec import all_corners, corner_key, corner_name, post_corners
        corners = post_corners(spec)
        if nominal:      # CI: the nominal corner only
            corners = [min(all_corners(spec), key=lambda c: corner_key(corner_name(c)))]
        return postlayout.hold_post(spec, corners=corners)["exit"]
    log("netlists: " + " ".join(str(p.relative_to(BUILD.parent)) for p in paths.values()))
    if step == "design":
        return 0
    evals = opcheck.run(spec, paths, sizes)
    opcheck.write_report(spec, evals, prov=provenance.block(spec))
    for e in evals:
        log(f"op opamp_{e['topo']}: {'ok' if e['ok'] else 'MISMATCH: ' + '; '.join(e['bad'])}")
    if step == "op":
        return 0
    from . import milestone
    milestone.write(spec, sizes, evals)
    log(f"milestone report: {REPORTS / 'milestone-1.md'}")
    if step == "milestone":
        return 0
    # three independent stages side by side on the shared ngspice workers (sim.side_by_side):
    # the op-amps (layouts first, so the 45-corner table's area rows are the layouts' bounding boxes;
    # then the 45 corners and Monte Carlo beside the post-layout table), the front ends and the
    # hold path, and the differential sampler
    from . import check, holdpath, postlayout, sim, unmet
    from .spec import all_corners, post_corners, short_corners
    check.REGENERATE = True      # this run rewrites the list of figures not yet met
    topos = list(topologies or "abc")
    args = [spec["_path"]] if spec.get("_path") else []

    def opamps() -> int:
        lay = postlayout.layout(spec, paths, topos)
        a, b = sim.side_by_side(lambda: full_run(spec, sizes, paths),
                                lambda: postlayout.post_check(spec, sizes, paths, lay, topos))
        return a or b

    def hold_path() -> int:
        return full_hold_path(spec, args)

    def sampler() -> int:
        return sampler_check(spec, all_corners(spec), post_corners(spec), "sampler (45 corners, post-layout at 3)",
                             to_reports=True)

    st = max(sim.side_by_side(opamps, hold_path, sampler))
    publish(spec)
    listed = write_unmet(spec, check.SEEN)
    log(f"list of figures not yet met: {unmet.UNMET} ({len(listed)} rows)")
    from . import datasheet
    ds = datasheet.write(spec)
    # every study this run made must have filled its section: a hole is a study not written (named)
    gaps = datasheet.holes(ds.read_text())
    log(f"datasheet: {ds}: " + (f"{len(gaps)} empty section(s)" if gaps else "every section filled"))
    for g in gaps:
        log(f"datasheet hole: {g}")
    print("\n".join(unmet.lines(listed) + [unmet.release_line(listed)]))
    # non-zero while a row is not met: the study's answer is "not signed off", and scripts must see it
    return st or (1 if listed or gaps else 0)


def full_hold_path(spec: dict, args: list[str]) -> int:
    """make run's hold-path stage: the front ends (switch + central op-amp) laid out, extracted, hold-path
    FFT at the short corners; the hold-path error budget (diagnostic, no rows); the flip-around hold with
    the central op-amp; the switch-only study at every corner (the datasheet's th_* sections)."""
    from . import holdpath, postlayout, sim
    from .spec import all_corners
    a, _b, c, d = sim.side_by_side(lambda: postlayout.hold_post(spec)["exit"], lambda: holdpath.main(args),
                                   lambda: flip_check(spec, args),
                                   lambda: switch_only(spec, all_corners(spec), "45 corners (`make run`)", BUILD / "full"))
    return a or c or d


def write_unmet(spec: dict, rows: list[dict]) -> list[dict]:
    """reports/unmet.yaml from a full run's rows, with what the spec and fullrate/faults.py say is not
    built; the list's `cause` and `out_of_reach` records are kept."""
    from . import faults, unmet
    return unmet.write(rows, unbuilt=unmet.not_built(spec, faults.missing_brief_faults()))


def layout_and_post(spec: dict, sizes: dict, paths: dict, topos: list[str]) -> int:
    from . import postlayout
    st = postlayout.layout(spec, paths, topos)
    return postlayout.post_check(spec, sizes, paths, st, topos)


def short_check(spec: dict, sizes: dict, paths: dict) -> int:
    """make check: the spec's short corners plus the fixed-seed Monte Carlo (short sample count)."""
    from . import check, sim
    from .spec import short_corners
    out = BUILD / "check"
    st = max(sim.side_by_side(
        lambda: check.run(spec, paths, sizes, short_corners(spec), spec["montecarlo"]["samples"], out,
                          "short form", CENTRAL, layout_areas=layout_areas(paths)),
        lambda: sampler_check(spec, short_corners(spec), None, "sampler (short form)"),
        lambda: switch_only(spec, short_corners(spec), "short form (`make check`)", out),
        lambda: flip_short(spec, paths)))
    check.save_record(spec, sorted((out / "figures").glob("*.csv")), "check")
    return st


def switch_only(spec: dict, corners: list[dict], label: str, outdir: Path) -> int:
    """The switch-only hold path (each switch and the 1 pF capacitor, no buffer; kT/C noise on) at
    `corners`: build/th/study.json for the datasheet's th_* sections and the per-corner tables
    outdir/figures/th_<switch>.md. No table row is judged on it (the table's SNDR row is the buffered
    path's); a deck that fails is named and fails the step."""
    from . import trackhold as th
    log(f"switch-only hold path ({label}): both switches, {len(corners)} corners")
    sizes = th.size_switches(spec)
    try:
        res = th.run_study(spec, sizes, corners)
    except RuntimeError as e:      # a .noise sizing deck failed: every corner is a failed deck
        res = {(sw, corner_name(c)): {"corner": c, "ok": False, "error": str(e)[:160]}
               for sw in th.SWITCHES for c in corners}
    th.save_study(res, label)
    th.write_reports(spec, sizes, res, None, outdir / "figures")
    bad = [(k, r) for k, r in sorted(res.items()) if not r.get("ok")]
    for (s, cn), r in bad:
        log(f"switch-only hold path: deck th_{s}_{cn} FAILED ({r.get('error', '')})")
    return 1 if bad else 0


def flip_check(spec: dict, args: list[str]) -> int:
    """The flip-around hold (next release): 45 corners pre-layout, then layout, DRC, LVS, extraction and
    the post-layout FFT at the spec's switches.flip.post_corners; rows th_flip and th_flip-post held to the SNDR
    row (th_flip's rows also to the cell's clock-phase order, flip.PHASE_ORDER)."""
    import json
    import time
    from . import check, flip
    t0 = time.time()
    flip.main(["--all"] + args)
    flip.main(["--layout"] + args)
    rows, failed = [], []
    pre = json.loads((flip.FDIR / "pre_all.json").read_text())
    post = json.loads((flip.FDIR / "post.json").read_text())
    rows += flip.table_rows(spec, pre, "th_flip") + flip.table_rows(spec, post.get("post") or {}, "th_flip-post")
    if not post.get("layout_ok"):
        failed.append("frontend_flip layout (DRC/LVS)")
    return check.finish(spec, rows, failed + [r["deck"] for r in rows if not r["ran"]],
                        "flip-around hold", time.time() - t0, summary_file=True)


def flip_short(spec: dict, paths: dict) -> int:
    """make check's flip-around hold: the pre-layout FFT (kT/C on, the cell's own clock phases) with the
    central op-amp at the short corners, rows th_flip held to the SNDR row and the phase order, and to the
    list like every other row (the layout and the extracted decks run in `make run` and `make flip-layout`)."""
    import time
    from . import check, flip
    from .spec import short_corners
    t0 = time.time()
    res = flip.pre_layout(spec, short_corners(spec), f"opamp_{CENTRAL}", paths[CENTRAL], "short")
    rows = flip.table_rows(spec, res, "th_flip")
    return check.finish(spec, rows, [r["deck"] for r in rows if not r["ran"]], "flip-around hold (short form)",
                        time.time() - t0, summary_file=True)


def sampler_check(spec: dict, corners: list[dict], post_corners, label: str, to_reports: bool = False) -> int:
    """The differential bottom-plate sampler (next release, first part) held to its rows."""
    import time
    from . import check, sampler
    t0 = time.time()
    log(f"{label}: differential sampler, {len(corners)} corners")
    rows, failed = sampler.study(spec, corners, post_corners, label, publish=to_reports)
    return check.finish(spec, rows, failed, label, time.time() - t0, summary_file=True)


def quick(spec: dict, sizes: dict, paths: dict) -> int:
    """make quick: the central block at the nominal corner only, every row beside its limit (seconds)."""
    from . import check
    from .spec import all_corners, corner_key, corner_name
    tt = min(all_corners(spec), key=lambda c: corner_key(corner_name(c)))
    return check.run(spec, {CENTRAL: paths[CENTRAL]}, sizes, [tt], spec["montecarlo"]["samples"],
                     BUILD / "quick", "quick (tt)", CENTRAL, hold=False,
                     layout_areas=layout_areas({CENTRAL: paths[CENTRAL]}))


def layout_areas(paths: dict) -> dict:
    """Area of the layout of exactly each netlist (build/layout or reports/layout/areas.yaml), or None."""
    from .postlayout import layout_area
    return {t: layout_area(f"opamp_{t}", p) for t, p in paths.items()}


def full_run(spec: dict, sizes: dict, paths: dict) -> int:
    """make run's op-amp part: all 45 corners (with the hold path), then the Monte Carlo over the table."""
    from . import check
    from .spec import all_corners
    from . import montecarlo, sim
    out = BUILD / "full"
    # Monte Carlo over the table (issue 15): tt beside the 45 corners (it needs no table), then each
    # row's worst corner of the table just written
    st, tt = sim.side_by_side(
        lambda: check.run(spec, paths, sizes, all_corners(spec), spec["montecarlo"]["samples"], out, "45 corners",
                          CENTRAL, layout_areas=layout_areas(paths)),
        lambda: montecarlo.run_tt(spec, paths, out))
    tables = {t: out / "figures" / f"opamp_{t}.csv" for t in paths if (out / "figures" / f"opamp_{t}.csv").exists()}
    mst, mrows = montecarlo.run(spec, paths, tables, out, done=tt)
    st = mst or st
    rows = [r for b in mrows.values() for r in montecarlo.table_rows(spec, b)]
    if rows:
        st = check.finish(spec, rows, [], "Monte Carlo over the table (3 sigma)", 0.0, summary_file=True) or st
    return st


def publish(spec: dict) -> None:
    """The 45-corner tables to reports/figures/ and the published baseline (after every stage ended)."""
    import shutil
    from . import check
    out = BUILD / "full"
    dest = REPORTS / "figures"
    dest.mkdir(parents=True, exist_ok=True)
    for f in (out / "figures").iterdir():
        shutil.copy(f, dest / f.name)
    rec = check.save_record(spec, sorted((out / "figures").glob("*.csv")), "run")
    # the published figures a user compares a fresh run against (make compare A=reports/baseline.csv)
    shutil.copy(rec / "figures.csv", REPORTS / "baseline.csv")
    shutil.copy(rec / "provenance.yaml", REPORTS / "baseline.provenance.yaml")
    log(f"figures: {dest}; baseline: {REPORTS / 'baseline.csv'}")
