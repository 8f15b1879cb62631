"""make bench: the study's time beside raw ngspice on the same decks, on this machine, in one run.

(i)  the short form as the study runs it (render, run in parallel, parse, check, write the tables);
(ii) the very decks it ran, as plain `ngspice -b` calls, in parallel (same worker count) and serially,
     with the project's model entry point and with the kit's full `combined/sky130.lib.spice`.
Ratios, not absolute times, are the figures of merit: the study's overhead over raw ngspice on its own
decks, and the time the reduced model entry point saves. Writes reports/benchmark.md.
"""
from __future__ import annotations

import os
import re
import shutil
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import BUILD, REPORTS, sim
from .provenance import block as provenance


def _raw(deck: Path) -> tuple[float, bool]:
    """Wall seconds of one plain `ngspice -b` call (measured, never limited: the deck's own counts bound
    it) and whether it finished."""
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                       env={**os.environ, "OMP_NUM_THREADS": "1"}, stdin=subprocess.DEVNULL)
    ok = "RESULT done 1" in p.stdout and "simulation interrupted" not in p.stdout
    return time.time() - t0, ok


def run_raw(decks: list[Path], parallel: int) -> tuple[float, list[float], int]:
    """(wall s, per-deck s, decks that did not finish) for plain ngspice -b calls."""
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=parallel) as ex:
        out = list(ex.map(_raw, decks))
    return time.time() - t0, [s for s, _ in out], sum(not ok for _, ok in out)


def kit_copies(decks: list[Path], dest: Path) -> list[Path]:
    """The same decks with the project's model entry point replaced by the kit's own library (same
    section), each in its own folder beside a copy of its .spiceinit; every include is absolute."""
    out = []
    ours = re.escape(str(sim.model_lib()))
    for i, d in enumerate(decks):
        text = d.read_text()
        new, n = re.subn(rf"(?m)^\.lib {ours} (\S+)", lambda m: f".lib {sim.KIT_LIB} {m.group(1)}", text)
        if n != 1:
            raise RuntimeError(f"{d}: expected one .lib line of the project's model entry point, found {n}")
        # relative includes (start-up copy, cells) must still resolve: make them absolute
        new = re.sub(r"(?m)^(\.include\s+)(?!/)(\S+)", lambda m: m.group(1) + str((d.parent / m.group(2)).resolve()), new)
        new = re.sub(r"(?m)^(\s*pre_osdi\s+)(?!/)(\S+)", lambda m: m.group(1) + str((d.parent / m.group(2)).resolve()), new)
        k = dest / f"{i:03d}"
        k.mkdir(parents=True, exist_ok=True)
        shutil.copy(d.parent / ".spiceinit", k / ".spiceinit")
        (k / d.name).write_text(new)
        out.append(k / d.name)
    return out


def main() -> int:
    from . import flow, spec as specmod
    spec = specmod.load()
    n = sim.workers()
    print(f"[bench] short form as the study runs it ({n} workers)", file=sys.stderr, flush=True)
    sizes, paths = flow.design(spec)          # netlists first: not part of either side's time
    sim.RAN.clear()
    busy0 = sim._SCHED.busy
    t0 = time.time()
    flow.short_check(spec, sizes, paths)
    t_study = time.time() - t0
    own_floor = (sim._SCHED.busy - busy0) / n    # the study's decks as they ran in the study, over the workers
    # each deck once (a deck two stages asked for at once ran once)
    decks = list(dict.fromkeys(j.deck for j in sim.RAN))
    rows = [("study (render, run, parse, check, tables)", "project", n, t_study, [])]
    print(f"[bench] {len(decks)} decks; raw ngspice, project models, {n} in parallel", file=sys.stderr, flush=True)
    w, per, bad = run_raw(decks, n)
    rows.append(("raw ngspice -b, parallel", "project", n, w, per))
    serial = "--parallel-only" not in sys.argv     # the serial passes take the sum of every deck's time
    ws, pers, bad_s = float("nan"), [], 0
    if serial:
        print("[bench] raw ngspice, project models, serial", file=sys.stderr, flush=True)
        ws, pers, bad_s = run_raw(decks, 1)
        rows.append(("raw ngspice -b, serial", "project", 1, ws, pers))
    kd = kit_copies(decks, BUILD / "bench" / "kitlib")
    print("[bench] raw ngspice, kit's full library, parallel", file=sys.stderr, flush=True)
    wk, perk, bad_k = run_raw(kd, n)
    rows.append(("raw ngspice -b, parallel", "kit combined", n, wk, perk))
    wks, perks, bad_ks = float("nan"), [], 0
    if serial:
        print("[bench] raw ngspice, kit's full library, serial", file=sys.stderr, flush=True)
        wks, perks, bad_ks = run_raw(kd, 1)
        rows.append(("raw ngspice -b, serial", "kit combined", 1, wks, perks))
    L = ["# Benchmark: the study against raw ngspice on the same decks", "", provenance(spec), "",
         f"Machine: {os.cpu_count()} cores, {n} usable by this run (workers). Decks: {len(decks)} (the short "
         f"form: {len(spec['corners']['short'])} corners x 3 op-amps x every bench, the offset Monte Carlo, the "
         f"hold path's noise sizing and FFT decks). Generated by `make bench` (fullrate/benchmark.py); one run, "
         f"this machine.", "",
         "| what | models | workers | wall s | per-deck median s | decks not finished |", "|---|---|---|---|---|---|"]
    fails = {("raw ngspice -b, parallel", "project"): bad, ("raw ngspice -b, serial", "project"): bad_s,
             ("raw ngspice -b, parallel", "kit combined"): bad_k, ("raw ngspice -b, serial", "kit combined"): bad_ks}
    for what, models, wk_, wall, pd in rows:
        med = f"{statistics.median(pd):.2f}" if pd else "—"
        L.append(f"| {what} | {models} | {wk_} | {wall:.1f} | {med} | {fails.get((what, models), 0)} |")
    if not serial:
        L += ["", "Serial passes not run (`--parallel-only`): the serial ratios below are not measured."]
    floor = sum(per) / n        # no orchestration of these decks on n workers can end sooner
    L += ["", "## Ratios", "",
          f"- study / raw ngspice on the same decks, parallel: **{t_study / w:.3f}** "
          f"(overhead {100 * (t_study / w - 1):+.1f} %; target <= +5 %)",
          f"- the study against its own floor (its decks' seconds as they ran in the study, over the workers: "
          f"{own_floor:.1f} s): **{t_study / own_floor:.3f}**, i.e. orchestration, dependencies and tail "
          f"{100 * (t_study / own_floor - 1):+.1f} % (measured under the same load as the study itself; the "
          f"ratios against the raw passes also carry any change of the machine's load between passes)",
          f"- floor of these decks on {n} workers (summed raw per-deck seconds / workers): {floor:.1f} s; "
          f"study / floor **{t_study / floor:.3f}**, raw parallel / floor **{w / floor:.3f}** (the raw pass "
          f"knows no order between decks; the study's .noise sizing must end before its FFT decks start)",
          f"- raw with the kit's full library / raw with the project's entry point, parallel: **{wk / w:.2f}**; "
          f"serial: **{wks / ws:.2f}**" if serial else
          f"- raw with the kit's full library / raw with the project's entry point, parallel: **{wk / w:.2f}**",
          f"- parallel speed-up over serial (project models): **{ws / w:.2f}** on {n} workers" if serial else
          "- parallel speed-up over serial: not measured in this run",
          f"- study / raw ngspice with the kit's full library, parallel (what a plain flow would take): "
          f"**{t_study / wk:.3f}**", ""]
    (REPORTS / "benchmark.md").write_text("\n".join(L))
    print("\n".join(L))
    return 1 if any(fails.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
