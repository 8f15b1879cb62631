"""Planted faults: each one applied to a copy under build/faults/ (never to cells/, layout/ or
build/netlists/), judged by the same check the flow uses, on the faulted copy and on a clean one.

A fault is CAUGHT when its check says FAIL on the faulted copy and PASS on the clean reference.

  cc_third     Cc cut to a third          -> PM row (check.judge, table `pm`) at tt, loop-gain bench
  m1_wide      M1 drawn 1.5x wide         -> |systematic offset| at tt (offset bench) above OFFSET_BOUND
  cb_small     bootstrap Cb x CB_SCALE    -> SNDR row (table `sndr`) at tt, trackhold's hold-path bench,
                                             switch only (trackhold.fft_job without buffer)
  gate_short   layout: M1 gate to source  -> LVS (netgen)                      on opamp_b's layout
  net_short    layout: out to n5          -> LVS
  net_open     layout: out track cut      -> LVS
  m1_layout    layout only: M1 1.25x wide -> LVS property error
  spacing      layout: metal2 at 0.07 um  -> DRC in Magic and in KLayout

Simulations run in one parallel batch (sim.run_all), the trackhold FFT decks in a second batch
(they need the .noise deck's kT/C source amplitude); the layout faults run meanwhile in the main thread.

    python -m fullrate.faults [--only cc_third,m1_wide,...] [--netlist opamp_b.spice]
Exit 1 when any fault is not caught (or a check could not run), 2 on a missing tool.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import sys
import threading
import time
from pathlib import Path

from . import BUILD, ROOT, benches, sim
from . import spec as specmod
from .check import judge
from .trackhold import CB_FAULT_SCALE as CB_SCALE   # trackhold's own fault: Cb leaving Vgs = VDD/3

OUT = BUILD / "faults"
TOPO = "b"                      # the central block (flow.CENTRAL)
CELL = f"opamp_{TOPO}"
TT = {"process": "tt", "temp": 27.0, "vdd": 1.8}

CC_CUT = 3                      # the brief: Cc cut to a third
M1_SCALE = 1.5                  # input device M1 mis-sized in the netlist copy
M1_LAYOUT_SCALE = 1.25          # layout-only mis-size: far outside netgen's 1 % tolerance
# |systematic offset| bound: the table's offset budget (offset_sigma <= 2 mV). A systematic offset as
# large as the whole allowed random sigma would double the 1-sigma error of the buffer, so a clean
# design must sit well inside it; a 50 % input-device mismatch gives tens of mV (~Vov/2 * dW/W).
OFFSET_ROW = "offset_sigma"

SIM_FAULTS = ["cc_third", "m1_wide", "cb_small"]
LAYOUT_FAULTS = ["gate_short", "net_short", "net_open", "m1_layout", "spacing"]
ALL = SIM_FAULTS + LAYOUT_FAULTS
# the planted faults the brief names, in its words, and the faults above that plant them; a brief fault
# without all of its faults in ALL is on reports/unmet.yaml as `not built` (unmet.not_built)
BRIEF_FAULTS = {
    "Cc cut to a third (PM)": ("cc_third",),
    "the bootstrap capacitor shrunk (SNDR)": ("cb_small",),
    "one input device mis-sized (offset)": ("m1_wide",),
    "a gate short (LVS)": ("gate_short",),
    "a spacing cut (DRC)": ("spacing",),
    "a key device mis-sized": ("m1_wide", "m1_layout"),      # CI's list: the spec check and LVS catch it
    "a net shorted or opened in the layout": ("net_short", "net_open"),
}


def missing_brief_faults(planted: list[str] | None = None) -> dict[str, list[str]]:
    """{the brief's words: [faults not planted]} for each brief fault this module does not plant whole."""
    planted = ALL if planted is None else planted
    miss = {w: [f for f in fs if f not in planted] for w, fs in BRIEF_FAULTS.items()}
    return {w: fs for w, fs in miss.items() if fs}


def log(msg: str) -> None:
    print(f"[faults] {msg}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------- netlist copies
def _inst_line(text: str, inst: str) -> str:
    ms = re.findall(rf"(?im)^{re.escape(inst)}\s.*$", text)
    if len(ms) != 1:
        raise ValueError(f"expected exactly one {inst} line, found {len(ms)}")
    return ms[0]


def _param(line: str, key: str) -> float:
    m = re.search(rf"\b{key}=([\d.eE+-]+)", line)
    if not m:
        raise ValueError(f"no {key}= on: {line}")
    return float(m.group(1))


def _set(line: str, key: str, val) -> str:
    v = str(val) if isinstance(val, int) else f"{val:.6g}"
    return re.sub(rf"\b{key}=[\d.eE+-]+", f"{key}={v}", line)


def scale_cc(text: str, factor: float) -> tuple[str, str]:
    """Cc (the XCC MIM line) scaled by factor: through m when the result is a whole count (exact),
    else through w (area exact; the perimeter term shrinks less, so a cut is slightly milder)."""
    line = _inst_line(text, "XCC")
    m = int(_param(line, "m"))
    if abs(m * factor - round(m * factor)) < 1e-9 and round(m * factor) >= 1:
        new, how = _set(line, "m", int(round(m * factor))), f"m {m} -> {int(round(m * factor))}"
    else:
        w = _param(line, "w")
        new, how = _set(line, "w", w * factor), f"w {w:g} -> {w * factor:.4g} um"
    return text.replace(line, new), how


def scale_width(text: str, inst: str, factor: float) -> tuple[str, str]:
    """One MOS instance's total width scaled (same fingers, so each finger scales)."""
    line = _inst_line(text, inst)
    w = _param(line, "w")
    return text.replace(line, _set(line, "w", w * factor)), f"{inst} w {w:g} -> {w * factor:.4g} um"


def write_copy(text: str, name: str) -> Path:
    p = OUT / "netlists" / name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


def clean_netlist(spec: dict) -> Path:
    """The generated opamp netlists rendered afresh into build/faults/netlists (the flow's own design
    step, but not into build/netlists, which other runs may be rewriting)."""
    from . import devices, netlist, sizing
    dev = devices.characterise(spec, only_tt=True, quiet=True)
    sizes = {t: sizing.size_opamp(spec, dev, t) for t in ("a", "b", "c")}
    return netlist.opamp_netlists(spec, sizes, OUT / "netlists" / "generated")[TOPO]


# ---------------------------------------------------------------- simulation faults
def opamp_variants(clean: Path, todo: list[str]) -> dict[str, tuple[Path, list[str], str]]:
    """tag -> (netlist copy, benches, how it differs from the clean one)."""
    text = clean.read_text()
    v: dict = {}
    need_lg = "cc_third" in todo
    need_os = "m1_wide" in todo
    benches_clean = (["loopgain"] if need_lg else []) + (["offset"] if need_os else [])
    if benches_clean:
        v["clean"] = (write_copy(text, f"{CELL}_clean.spice"), benches_clean, "as generated")
    if need_lg:
        t, how = scale_cc(text, 1 / CC_CUT)
        v["cc_third"] = (write_copy(t, f"{CELL}_cc_third.spice"), ["loopgain"], f"Cc / {CC_CUT}: {how}")
        # fallback reference when the generated design itself misses PM (tests/cases/opamp_b_cc3.spice)
        t, how = scale_cc(text, CC_CUT)
        v["cc_x3"] = (write_copy(t, f"{CELL}_cc_x3.spice"), ["loopgain"], f"Cc x {CC_CUT}: {how}")
    if need_os:
        t, how = scale_width(text, "XM1", M1_SCALE)
        v["m1_wide"] = (write_copy(t, f"{CELL}_m1_wide.spice"), ["offset"], how)
    return v


def opamp_jobs(spec: dict, variants: dict) -> list[sim.Job]:
    """benches.build_jobs per copy; job names prefixed with the tag (the bench names repeat)."""
    jobs = []
    for tag, (nl, bn, _) in variants.items():
        for j in benches.build_jobs(spec, TOPO, nl, [TT], OUT / "decks" / tag, None, bn):
            if j.name.endswith(" " + benches.CROSSCHECK):
                continue        # the open-loop cross-check is tests/test_benches.py's business
            jobs.append(sim.Job(name=f"{tag}|{j.name}", deck=j.deck, budget=j.budget, label=f"{tag}: {j.label}"))
    return jobs


def opamp_rows(spec: dict, results: dict, tag: str) -> dict[str, dict]:
    sub = {k.split("|", 1)[1]: v for k, v in results.items() if k.startswith(tag + "|")}
    return {r["figure"]: r for r in benches.collect(spec, TOPO, sub)}


def _verdict(name, check, clean_v, fault_v, clean_ok, fault_ok, note="", unit=""):
    caught = bool(clean_ok) and fault_ok is False
    return {"fault": name, "check": check, "clean": clean_v, "faulted": fault_v, "clean_pass": clean_ok,
            "fault_pass": fault_ok, "caught": caught, "unit": unit, "note": note}


def judge_cc(spec: dict, results: dict, variants: dict) -> dict:
    row = spec["table"]["pm"]
    pm = {t: opamp_rows(spec, results, t).get("pm", {}).get("value") for t in ("clean", "cc_third", "cc_x3")}
    ok = {t: judge(row, pm[t])[0] if pm[t] is not None else None for t in pm}
    lim = f"PM >= {row['limit']} deg at tt"
    if ok["clean"]:
        return _verdict("cc_third", lim, pm["clean"], pm["cc_third"], True, ok["cc_third"],
                        f"generated Cc vs {variants['cc_third'][2]}", "deg")
    # The generated design misses PM itself: PASS->FAIL can only be shown from a reference that
    # passes. Reference = Cc x3; cut to a third it is exactly the generated netlist (m x3 then /3).
    note = (f"generated design FAILS PM itself ({_f(pm['clean'])} deg; Cc/3 gives {_f(pm['cc_third'])}); "
            f"reference = Cc x{CC_CUT} copy, faulted = reference with Cc cut to a third (= generated Cc)")
    return _verdict("cc_third", lim, pm["cc_x3"], pm["clean"], ok["cc_x3"], ok["clean"], note, "deg")


def judge_offset(spec: dict, results: dict, variants: dict) -> dict:
    bound = spec["table"][OFFSET_ROW]["limit"]
    row = {"limit": bound, "direction": "max"}
    v = {t: opamp_rows(spec, results, t).get("offset_sys", {}).get("value") for t in ("clean", "m1_wide")}
    ok = {t: judge(row, abs(v[t]))[0] if v[t] is not None else None for t in v}
    return _verdict("m1_wide", f"|offset_sys| <= {bound} mV at tt (bound = table offset_sigma limit)",
                    v["clean"], v["m1_wide"], ok["clean"], ok["m1_wide"], variants["m1_wide"][2], "mV")


def th_prepare(spec: dict):
    """Sizes and the tt .noise job of the bootstrapped switch (trackhold's own sizing and bench)."""
    from . import trackhold as th
    sizes = th.size_switches(spec)
    return th, sizes, th.noise_job(spec, sizes, "bootstrap", TT)


def th_fft_jobs(spec: dict, th, sizes: dict, noise_res: sim.Result) -> tuple[list[sim.Job], str]:
    if not noise_res.ok:
        raise RuntimeError(f"{noise_res.name}: {noise_res.error}")
    na = th.ktc_from_noise(noise_res, TT["temp"])["na"]
    bad = th.render_faulted_bootstrap(sizes["bootstrap"], CB_SCALE,
                                      out=OUT / "th" / f"th_bootstrap_cb{CB_SCALE:g}.spice")
    jn, _ = th.fft_job(spec, sizes, "bootstrap", TT, tag="faults_cbnom", noise_na=na)
    jf, _ = th.fft_job(spec, sizes, "bootstrap", TT, tag=f"faults_cb{CB_SCALE:g}", cell_file=bad, noise_na=na)
    how = f"Cb unit side {sizes['bootstrap']['cb_w']:g} -> {sizes['bootstrap']['cb_w'] * math.sqrt(CB_SCALE):.2f} um (C x {CB_SCALE:g})"
    return [jn, jf], how


def judge_cb(spec: dict, th, res: dict, jobs: list[sim.Job], how: str) -> dict:
    row = spec["table"]["sndr"]
    vals, oks = [], []
    for j in jobs:
        r = res.get(j.name)
        try:
            if r is None or not r.ok:
                raise RuntimeError(r.error if r else "not run")
            v = th.fft_metrics(th.samples_of(r, spec["hold"]["npts"]), spec["hold"]["cycles"])["sndr"]
            vals.append(v)
            oks.append(judge(row, v)[0])
        except RuntimeError as e:
            log(f"{j.name}: {e}")
            vals.append(None)
            oks.append(None)
    return _verdict("cb_small", f"SNDR >= {row['limit']} dB at tt (switch only, no buffer)",
                    vals[0], vals[1], oks[0], oks[1], how, "dB")


# ---------------------------------------------------------------- layout faults
def _spacing_ops(verify, info: dict) -> tuple[str, str]:
    """The first pair of nets with parallel metal2 tracks (the input pair's first)."""
    nets = ["inp", "inn"] + sorted(n for n in info["routes"] if n not in ("inp", "inn"))
    for a in nets:
        for b in nets:
            if a != b:
                try:
                    return verify.fault_ops(info, "spacing", a, b), f"{a} pushed to 0.07 um of {b}"
                except ValueError:
                    continue
    raise ValueError("no two nets with parallel metal2 tracks")


def layout_faults(clean_nl: Path, todo: list[str], out: dict) -> None:
    """Build opamp_b once (verify.build_cell), plant each fault on a copy (verify.plant_fault) and run
    the check that must catch it. Fills out[name] with a verdict."""
    from . import layout, verify
    place = ROOT / "layout" / f"{CELL}.yaml"
    t = time.time()
    log(f"layout: building {CELL} (clean) from {clean_nl} into {OUT / 'layout_clean'}")
    try:
        st = verify.build_cell(CELL, clean_nl, place, out=OUT / "layout_clean", pex=False)
    except Exception as e:  # no clean layout: no layout fault can be shown caught
        for name in todo:
            out[name] = _verdict(name, "layout", None, None, None, None,
                                 f"clean layout could not be built: {type(e).__name__}: {e}")
        log(f"layout: clean build FAILED: {type(e).__name__}: {e}")
        return
    log(f"layout: clean built and verified in {time.time() - t:.0f} s: Magic DRC {st['drc_magic'].get('count')}, "
        f"KLayout DRC {st['drc_klayout'].get('count')}, LVS {'match' if st['lvs'].get('ok') else 'FAIL'}")
    d0 = Path(st["dir"])
    info = json.loads((d0 / "layout.json").read_text())
    lvs_clean = bool(st["lvs"].get("ok"))
    lvs_txt = lambda r: ("match" if r.get("ok") else "FAIL" + (" (property errors)" if r.get("property_errors") else "")
                         + ("" if r.get("match_uniquely") else " (no unique match)"))

    def lvs_fault(name, ops, how):
        d = verify.plant_fault(d0, OUT / f"layout_{name}", CELL, ops)
        r = verify.lvs(d, CELL, clean_nl)
        out[name] = _verdict(name, "LVS (netgen)", lvs_txt(st["lvs"]), lvs_txt(r), lvs_clean, bool(r.get("ok")), how)

    jobs = {
        "gate_short": lambda: lvs_fault("gate_short", verify.fault_ops(info, "short", "inn", "tail"),
                                        "M1 gate (inn) shorted to its source (tail), metal4 bridge"),
        "net_short": lambda: lvs_fault("net_short", verify.fault_ops(info, "short", "out", "n5"),
                                       "out shorted to n5 (second stage in/out), metal4 bridge"),
        "net_open": lambda: lvs_fault("net_open", verify.fault_ops(info, "open", "out"),
                                      "0.4 um gap cut in out's first metal2 track"),
    }

    def missized():
        m1 = next(ln for ln in clean_nl.read_text().splitlines() if re.match(r"(?i)^XM1\s", ln))
        w = _param(m1, "w")
        s = verify.build_cell(CELL, clean_nl, place, out=OUT / "layout_m1_layout", pex=False,
                              overrides={"XM1": {"w": w * M1_LAYOUT_SCALE}})
        r = s["lvs"]
        fault_ok = not (r.get("property_errors") and not r.get("ok"))
        out["m1_layout"] = _verdict("m1_layout", "LVS property comparison (netgen)", lvs_txt(st["lvs"]),
                                    lvs_txt(r), lvs_clean and not st["lvs"].get("property_errors"), fault_ok,
                                    f"XM1 w {w:g} -> {w * M1_LAYOUT_SCALE:.4g} um in the layout only")

    def spacing():
        ops, how = _spacing_ops(verify, info)
        d = verify.plant_fault(d0, OUT / "layout_spacing", CELL, ops)
        m, k = verify.drc_magic(d, CELL), verify.drc_klayout(d, CELL)
        cm, ck = st["drc_magic"].get("count"), st["drc_klayout"].get("count")
        out["spacing"] = _verdict("spacing", "DRC in Magic and in KLayout", f"Magic {cm}, KLayout {ck}",
                                  f"Magic {m.get('count')} {m.get('rules', [])[:2]}, KLayout {k.get('count')} "
                                  f"{list(k.get('rules', {}))[:3]}", cm == 0 and ck == 0,
                                  not (bool(m.get("count")) and bool(k.get("count"))), how)

    jobs["m1_layout"] = missized
    jobs["spacing"] = spacing
    for name in LAYOUT_FAULTS:
        if name not in todo:
            continue
        t = time.time()
        try:
            jobs[name]()
        except Exception as e:  # a fault that cannot be planted or checked is not caught
            out[name] = _verdict(name, "layout", None, None, None, None, f"could not run: {type(e).__name__}: {e}")
        log(f"layout fault {name}: {'caught' if out[name]['caught'] else 'NOT CAUGHT'} ({time.time() - t:.0f} s)")


# ---------------------------------------------------------------- driver
def run(spec: dict, todo: list[str] | None = None, netlist: Path | None = None, quiet: bool = False,
        layout_netlist: Path | None = None) -> dict:
    """Plant every fault in todo; returns {fault: verdict} (verdict['caught'] is the result).
    layout_netlist: schematic for the layout faults when it differs from the simulated one."""
    todo = list(todo or ALL)
    OUT.mkdir(parents=True, exist_ok=True)
    clean_nl = Path(netlist) if netlist else clean_netlist(spec)
    clean_nl = write_copy(clean_nl.read_text(), f"{CELL}.spice")   # the one clean copy every fault starts from
    lay_nl = write_copy(Path(layout_netlist).read_text(), f"{CELL}_layout.spice") if layout_netlist else clean_nl
    verdicts: dict = {}

    lay = [f for f in todo if f in LAYOUT_FAULTS]
    thread = None
    if lay:
        thread = threading.Thread(target=layout_faults, args=(lay_nl, lay, verdicts), daemon=True)
        thread.start()

    variants = opamp_variants(clean_nl, todo)
    jobs = opamp_jobs(spec, variants)
    th = sizes = noise = None
    if "cb_small" in todo:
        th, sizes, noise = th_prepare(spec)
        jobs.insert(0, noise)        # first: the FFT decks wait for it
    if jobs:
        log(f"simulations: {len(jobs)} decks, {sim.workers()} in parallel")
        res = sim.run_all(jobs, quiet=quiet)
        if "cc_third" in todo:
            verdicts["cc_third"] = judge_cc(spec, res, variants)
        if "m1_wide" in todo:
            verdicts["m1_wide"] = judge_offset(spec, res, variants)
        if "cb_small" in todo:
            try:
                fj, how = th_fft_jobs(spec, th, sizes, res[noise.name])
                log(f"hold-path FFT: {len(fj)} decks")
                verdicts["cb_small"] = judge_cb(spec, th, sim.run_all(fj, quiet=quiet), fj, how)
            except RuntimeError as e:
                verdicts["cb_small"] = _verdict("cb_small", "SNDR", None, None, None, None, f"could not run: {e}")
    if thread:
        thread.join()
    for f in todo:   # a fault without a verdict was not shown caught
        verdicts.setdefault(f, _verdict(f, "?", None, None, None, None, "no verdict (the harness failed)"))
    return {f: verdicts[f] for f in todo}


def _f(v, unit=""):
    if v is None:
        return "—"
    if isinstance(v, str):
        return v
    return f"{v:.3g}" if abs(v) < 100 else f"{v:.1f}"


def summary(verdicts: dict, seconds: float) -> str:
    n = sum(v["caught"] for v in verdicts.values())
    L = [f"faults caught {n}/{len(verdicts)}  ({seconds:.0f} s)"]
    for f, v in verdicts.items():
        res = "caught" if v["caught"] else "NOT CAUGHT"
        pf = lambda ok: "PASS" if ok else ("FAIL" if ok is False else "no result")
        L.append(f"  {res:10s} {f:10s} {v['check']}: clean {_f(v['clean'])} {v['unit']} {pf(v['clean_pass'])}, "
                 f"faulted {_f(v['faulted'])} {v['unit']} {pf(v['fault_pass'])}")
        if v["note"]:
            L.append(f"  {'':10s} {'':10s} ({v['note']})")
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m fullrate.faults", description=__doc__.splitlines()[0])
    ap.add_argument("--only", default=None, help="comma-separated subset of: " + ",".join(ALL))
    ap.add_argument("--netlist", default=None, help=f"clean {CELL} netlist (default: generated afresh from the spec)")
    ap.add_argument("--layout-netlist", default=None,
                    help="schematic for the layout faults (default: the same clean netlist)")
    ap.add_argument("spec_file", nargs="?", default=str(specmod.DEFAULT))
    a = ap.parse_args(argv)
    todo = a.only.split(",") if a.only else ALL
    bad = [f for f in todo if f not in ALL]
    if bad:
        print(f"unknown fault: {', '.join(bad)}", file=sys.stderr)
        return 2
    if "FULLRATE_JOBS" not in os.environ and hasattr(os, "sched_getaffinity"):
        # os.cpu_count() ignores taskset: 8 decks on 2 cores would thrash
        os.environ["FULLRATE_JOBS"] = str(len(os.sched_getaffinity(0)))
    t0 = time.time()
    try:
        spec = specmod.load(a.spec_file)
        for tool in ([sim.NGSPICE] + (["magic", "netgen", "klayout"] if set(todo) & set(LAYOUT_FAULTS) else [])):
            sim.require(tool)
        v = run(spec, todo, Path(a.netlist) if a.netlist else None,
                layout_netlist=Path(a.layout_netlist) if a.layout_netlist else None)
    except (specmod.SpecError, sim.ToolMissing) as e:
        print(str(e), file=sys.stderr)
        return 2
    text = summary(v, time.time() - t0)
    (OUT / "summary.txt").write_text(text + "\n")
    (OUT / "verdicts.json").write_text(json.dumps(v, indent=1, default=str))
    print("\n" + text)
    return 0 if all(x["caught"] for x in v.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
