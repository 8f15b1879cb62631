"""The study's steps in data-flow order: devices -> design (sizing, netlists) -> op check -> milestone."""
from __future__ import annotations

import json
import sys
from pathlib import Path

from . import BUILD, REPORTS, devices, netlist, opcheck, provenance, sizing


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


CENTRAL = "b"   # the front end's buffer: the brief's circuit under study (tracking-MOS Rz)


def run_step(step: str, spec: dict, topologies: str | None = None) -> int:
    if step in ("devices", "run", "milestone"):
        log("device characterisation at every process/temperature corner")
        devices.write_report(devices.characterise(spec), design=spec["design"], spec=spec)
        if step == "devices":
            return 0
    log("device data (cached in build/devices)")
    sizes, paths = design(spec)
    if step == "check":
        return short_check(spec, sizes, paths)
    if step == "layout":
        return layout_and_post(spec, sizes, paths, list(topologies or CENTRAL))
    if step == "frontend":
        # the track-and-hold cells and the assembled front ends: layout, DRC, LVS, extraction and the
        # hold-path FFT on the extracted front end (about 20 min a deck: not in CI)
        from . import postlayout
        postlayout.hold_post(spec)
        return 0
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
    # layouts first, so the 45-corner table's area rows are the layouts' bounding boxes
    from . import postlayout
    topos = list(topologies or "abc")
    lay = postlayout.layout(spec, paths, topos)
    st = full_run(spec, sizes, paths)
    st = postlayout.post_check(spec, sizes, paths, lay, topos) or st
    from . import datasheet
    log(f"datasheet: {datasheet.write(spec)}")
    return st


def layout_and_post(spec: dict, sizes: dict, paths: dict, topos: list[str]) -> int:
    from . import postlayout
    st = postlayout.layout(spec, paths, topos)
    return postlayout.post_check(spec, sizes, paths, st, topos)


def short_check(spec: dict, sizes: dict, paths: dict) -> int:
    """make check: the spec's short corners plus the fixed-seed Monte Carlo (short sample count)."""
    from . import check
    from .spec import short_corners
    out = BUILD / "check"
    st = check.run(spec, paths, sizes, short_corners(spec), spec["montecarlo"]["short_samples"], out, "short form",
                   CENTRAL)
    check.save_record(spec, sorted((out / "figures").glob("*.csv")), "check")
    return st


def full_run(spec: dict, sizes: dict, paths: dict) -> int:
    """make run: all 45 corners, full Monte Carlo; tables committed under reports/figures/."""
    import shutil
    from . import check
    from .spec import all_corners
    out = BUILD / "full"
    st = check.run(spec, paths, sizes, all_corners(spec), spec["montecarlo"]["samples"], out, "45 corners",
                   CENTRAL)
    # Monte Carlo over the table (issue 15): tt and each row's worst corner of the table just written
    from . import montecarlo
    tables = {t: out / "figures" / f"opamp_{t}.csv" for t in paths if (out / "figures" / f"opamp_{t}.csv").exists()}
    st = montecarlo.run(spec, paths, tables, out)[0] or st
    dest = REPORTS / "figures"
    dest.mkdir(parents=True, exist_ok=True)
    for f in (out / "figures").iterdir():
        shutil.copy(f, dest / f.name)
    rec = check.save_record(spec, sorted((out / "figures").glob("*.csv")), "run")
    # the published figures a user compares a fresh run against (make compare A=reports/baseline.csv)
    shutil.copy(rec / "figures.csv", REPORTS / "baseline.csv")
    shutil.copy(rec / "provenance.yaml", REPORTS / "baseline.provenance.yaml")
    log(f"figures: {dest}; baseline: {REPORTS / 'baseline.csv'}")
    return st
