"""Flip-around track-and-hold (the brief's next-release hold): bootstrapped input switch, the 1 pF
cap_mim_m3_1 flipped around the op-amp, bottom-plate sampling.

  sizes(spec)                       -> th_flip sizes (switch sizes from trackhold.size_switches)
  netlists(spec, opamp, out)        -> th_flip.spice, frontend_flip.spice (op-amp netlist inlined)
  fft_job(...)                      -> one benches/flipfft.spice.j2 deck
  run(spec, corners, ...)           -> per-corner SNDR (kT/C source sized as for th_bootstrap)
  python -m fullrate.flip [--all] [--opamp opamp_b] [--opamp-path F] [--layout] [--post]

The op-amp is a parameter (default: the flow's central block, build/netlists/opamp_<CENTRAL>.spice).
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from . import BUILD, REPORTS, ROOT, sim
from . import trackhold as th
from .netlist import render
from .spec import all_corners, corner_name, load, meets, post_corners, short_corners

FDIR = BUILD / "flip"
ADV = 0.4e-9          # s, clke falls this much before clk (bottom-plate edge first)
READS = (("a", 0.0), ("b", 3e-9), ("c", 6e-9))
PINS = ["vin", "out", "vref", "clk", "clke", "clkb", "vdd", "vss"]


def sizes(spec: dict, sw: dict | None = None) -> dict:
    """Bootstrapped switch and hold capacitor exactly as th_bootstrap; the gates: S4 (x to vref), S2 and
    S9 (the op-amp as a follower of vin in track), S10 and S8 (its inputs to vref from the sampling edge),
    S5 (x to the op-amp input) and S3 (flip, inside the hold loop:
    Ron*C = 1 pF x ~0.3 kOhm = 0.3 ns, far above the loop's 1/(2 pi GBW) of about 1.5 ns in frequency),
    S7 (op-amp output to the load pin, in the loop) and S6 (load precharge from vin in track)."""
    sw = sw or th.size_switches(spec)
    p = dict(sw["bootstrap"])
    # S2/S4/S5/S8/S10 (low-Vth NMOS at the vref node), S9 vin -> inp, S3/S7 in the hold loop, S6 the load
    # precharge (design-log, session 4: 10 um lvt gates hold x at vref at ss/-40/1.62; 20 um measured)
    f = dict(ln=0.15, lp=0.35, nlvt="sky130_fd_pr__nfet_01v8_lvt", w2=10.0, w4=10.0, w5=10.0, w8=10.0,
             w10=10.0, w9n=10.0, w9p=20.0, w3n=10.0, w3p=20.0, w6n=10.0, w6p=20.0, w7n=20.0, w7p=40.0,
             wivn=2.0, wivp=4.0,
             vref=float(spec["switches"].get("flip", {}).get("vref", spec["design"]["vcm"])))
    return {"p": p, "f": f}


def ideal_elements(text: str) -> list[str]:
    """Element lines inside .subckt blocks that are not kit-device instances (X... sky130_fd_pr__ or an
    instance of another subckt of the same file): ideal R, C, L, sources, switches. A block has none."""
    subs = set(re.findall(r"(?im)^\.subckt\s+(\S+)", text))
    bad, inside = [], False
    for line in text.splitlines():
        l = line.strip()
        if not l or l[0] in "*+":
            continue
        low = l.lower()
        if low.startswith(".subckt"):
            inside = True
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if not inside or l.startswith("."):
            continue
        toks = l.split()
        if toks[0][0] in "Xx" and any(t.startswith("sky130_fd_pr__") or t in subs for t in toks[1:]):
            continue
        bad.append(l)
    return bad


def clock_order(spec: dict, vdd: float = 1.8, adv: float = ADV) -> dict:
    """Edge times (s, 50 % points) of the bench clocks in one period: the bottom-plate edge (clke falling)
    must come before the input switch opens (clk falling), and hold (clkb rising) after it."""
    T, clk, clkb, _ = th._timing(spec, vdd, complement=False)
    tr = clk["tr"]
    clke_fall = clk["td"] + tr + clk["pw"] - adv + tr / 2
    clk_fall = clk["td"] + tr + clk["pw"] + tr / 2
    clkb_rise = clkb["td"] + tr / 2
    clkb_fall = clkb["td"] + tr + clkb["pw"] + tr / 2
    ok = clke_fall + tr <= clk_fall - tr / 2 and clk_fall + tr / 2 <= clkb_rise - tr / 2 and clkb_fall < T
    return {"clke_fall": clke_fall, "clk_fall": clk_fall, "clkb_rise": clkb_rise, "clkb_fall": clkb_fall, "ok": ok}


def netlists(spec: dict, opamp: str, opamp_path: Path, out: Path, sz: dict | None = None) -> dict[str, Path]:
    sz = sz or sizes(spec)
    out.mkdir(parents=True, exist_ok=True)
    thp = out / "th_flip.spice"
    render("cells/th_flip.spice.j2", out=thp, p=sz["p"], f=sz["f"])
    fe = out / "frontend_flip.spice"
    render("cells/frontend_flip.spice.j2", out=fe, opamp=opamp, th_text=thp.read_text(),
           opamp_text=Path(opamp_path).read_text())
    return {"th": thp, "opamp": Path(opamp_path), "frontend": fe}


def fft_job(spec: dict, corner: dict, cell_path: Path, cell: str = "frontend_flip", tag: str = "",
            noise_na: float = 0.0, vref: float | None = None, vpp: float | None = None,
            probe: bool = True) -> sim.Job:
    h = spec["hold"]
    cn = corner_name(corner)
    name = f"flip_{cn}{('_' + tag) if tag else ''}"
    d = sim.prepare_dir(FDIR / name)
    T, clk, clkb, toff = th._timing(spec, corner["vdd"], complement=False)
    n = h["npts"]
    rd = [{"label": lab, "dt": dt, "times": [(th.N_LEAD + k) * T + toff - dt for k in range(n)]}
          for lab, dt in READS]
    ctx = dict(cell=cell, corner=cn, lib_line=sim.lib_line(corner["process"]), cell_path=str(Path(cell_path).resolve()),
               temp=corner["temp"], vdd=corner["vdd"], reltol=1e-4, fs=h["fs"], period=T, clk=clk, clkb=clkb,
               adv=ADV, vref=sizes(spec)["f"]["vref"] if vref is None else vref,
               vpp=h["amplitude_vpp"] if vpp is None else vpp, vcm=spec["design"]["vcm"], cycles=h["cycles"],
               npts=n, fin=h["cycles"] / n * h["fs"], noise_na=noise_na, noise_nt=th.NT_NOISE,
               seed=th.noise_seed(spec["seed"], "flipfft", cn),
               cload=spec["load"]["cl"], reads=rd, tstep=10e-12, rel_from=th.N_LEAD * T,
               tstop=(th.N_LEAD + n - 1) * T + toff + 0.2e-9, maxstep=th.MAXSTEP, probe=probe)
    ctx["budget"] = sim.tran_budget(ctx["tstop"], ctx["maxstep"])
    deck = d / f"{name}.spice"
    render("benches/flipfft.spice.j2", out=deck, **ctx)
    return sim.Job(name, deck, budget=ctx["budget"], label=f"{cell} {cn} flipfft{(' ' + tag) if tag else ''}")


def noise_na(spec: dict, corners: list[dict], quiet: bool = True) -> dict:
    """kT/C source rms per corner from the .noise run of the bootstrapped sampling network (the same
    switch and 1 pF as th_bootstrap): the sampled kT/C. The op-amp's own noise is not added (as in
    the buffered hold-path study)."""
    sw = th.size_switches(spec)
    jobs = {corner_name(c): (th.noise_job(spec, sw, "bootstrap", c), c) for c in corners}
    rr = sim.run_all([j for j, _ in jobs.values()], quiet=quiet)
    out = {}
    for cn, (j, c) in jobs.items():
        r = rr[j.name]
        if not r.ok:
            raise RuntimeError(f"{j.name}: {r.error}")
        out[cn] = th.ktc_from_noise(r, c["temp"])["na"]
    return out


def evaluate(spec: dict, r: sim.Result) -> dict:
    n, cyc = spec["hold"]["npts"], spec["hold"]["cycles"]
    row = {"ok": r.ok, "error": r.error, "seconds": round(r.seconds, 1)}
    if not r.ok:
        return row
    for lab, _ in READS:
        x = np.array([r.values.get(f"o{lab}_{k}", float("nan")) for k in range(n)])
        if not np.all(np.isfinite(x)):
            row.update(ok=False, error=f"{int(np.sum(~np.isfinite(x)))} of {n} samples missing")
            return row
        m = th.fft_metrics(x, cyc)
        row[f"sndr_{lab}"] = m["sndr"]
        if lab == "a":
            row.update(sfdr=m["sfdr"], thd=m["thd"], enob=m["enob"], amp=m["amp"])
    row["dvdt_max"] = r.values.get("dvdt_max")
    return row


def run(spec: dict, corners: list[dict], fe_path: Path, noise: bool = True, tag: str = "",
        quiet: bool = False, opamp: str = "") -> dict:
    na = noise_na(spec, corners) if noise else {}
    jobs = {corner_name(c): fft_job(spec, c, fe_path, tag=tag, noise_na=na.get(corner_name(c), 0.0)) for c in corners}
    rr = sim.run_all(list(jobs.values()), quiet=quiet)
    out = {}
    for c in corners:
        cn = corner_name(c)
        out[cn] = evaluate(spec, rr[jobs[cn].name])
        out[cn]["corner"] = c
        out[cn]["na"] = na.get(cn, 0.0)
        out[cn]["opamp"] = opamp
    return out


def table_rows(spec: dict, res: dict, block: str) -> list[dict]:
    """One SNDR row per corner (read at the study's instant), held to the brief's 54 dB row; a deck
    that failed is a FAIL row naming it."""
    from .check import judge
    row = spec["table"]["sndr"]
    out = []
    for cn, r in res.items():
        v = r.get("sndr_a") if r.get("ok") else None
        ok, margin = judge(row, v)
        out.append({"block": block, "corner": cn, "figure": "sndr", "name": row["name"], "unit": row["unit"],
                    "value": v, "limit": row["limit"], "brief": row["brief"], "direction": row["direction"],
                    "margin": margin, "pass": ok, "deck": f"flip_{cn}", "ran": v is not None,
                    "error": r.get("error") or ""})
    return out


def _f(v, fmt=".1f") -> str:
    return "FAILED" if v is None else format(v, fmt)


def write_report(spec: dict, res: dict, opamp: str, out: Path, title: str, note: str = "",
                 post: dict | None = None) -> Path:
    row = spec["table"]["sndr"]
    lim, brief = row["limit"], row["brief"]
    h = spec["hold"]
    sz = sizes(spec)
    T, clk, clkb, toff = th._timing(spec, 1.8, complement=False)
    hs = clkb["td"] + clk["tr"]
    L = [f"# {title}", "", "Generated by `python -m fullrate.flip` (`make flip`); do not edit by hand.", "",
         f"Block `frontend_flip` = `th_flip` (cells/th_flip.spice.j2: bootstrapped input switch as th_bootstrap, "
         f"{h['ch'] * 1e12:g} pF cap_mim_m3_1 flipped around the op-amp, bottom-plate sampling by the gate S4 holding x at "
         f"vref in track, clke falling {ADV * 1e9:g} ns before clk; the op-amp follows vin in track and its inputs "
         f"are put on vref from the sampling edge; load pin precharged from vin in track) + **{opamp}** "
         f"(vref = {sz['f']['vref']:g} V). "
         f"{h['fs'] / 1e6:g} MS/s, {h['amplitude_vpp']} Vpp at {spec['design']['vcm']} V, tone at {h['cycles']}/{h['npts']} fs, "
         f"coherent {h['npts']}-point FFT, {spec['load']['cl'] * 1e12:g} pF load on out, kT/C source (held Gaussian "
         "values, seeded per corner) sized by "
         "the .noise run of the same bootstrapped sampling network (op-amp noise not added). "
         f"Read instants: a = the study's ({(toff - hs) * 1e9:.1f} ns into hold), "
         + ", ".join(f"{lab} = {dt * 1e9:g} ns earlier" for lab, dt in READS[1:]) + ".", ""]
    if note:
        L += [note, ""]
    hdr = "| corner | SNDR dB (read a) | limit dB | brief dB | pass | SFDR dB | THD dB | SNDR read b dB | SNDR read c dB | max abs(dv/dt) at out, switch edges included, V/us |"
    if post:
        hdr = "| corner | SNDR pre dB | SNDR post dB | limit dB | brief dB | pass (post) | SFDR post dB | THD post dB |"
    L += [hdr, "|" + "---|" * (hdr.count("|") - 1)]
    npass = 0
    for cn in sorted(res):
        r = res[cn]
        if post:
            q = post.get(cn, {})
            ok = bool(q.get("ok")) and meets(row, q.get("sndr_a"))
            npass += bool(ok)
            L.append(f"| {cn} | {_f(r.get('sndr_a'))} | {_f(q.get('sndr_a')) if q.get('ok') else 'FAILED ' + str(q.get('error', ''))} "
                     f"| {lim} | {brief} | {'pass' if ok else 'FAIL'} | {_f(q.get('sfdr'))} | {_f(q.get('thd'))} |")
            continue
        if not r["ok"]:
            L.append(f"| {cn} | FAILED ({r['error']}) | {lim} | {brief} | FAIL | | | | | |")
            continue
        ok = meets(row, r["sndr_a"])
        npass += ok
        dv = r.get("dvdt_max")
        L.append(f"| {cn} | {r['sndr_a']:.1f} | {lim} | {brief} | {'pass' if ok else 'FAIL'} | {r['sfdr']:.1f} | "
                 f"{r['thd']:.1f} | {r['sndr_b']:.1f} | {r['sndr_c']:.1f} | {_f(dv * 1e-6 if dv else None, '.0f')} |")
    L += ["", f"**{npass} of {len(res)} corners meet {lim} dB{' after layout' if post else ''}.**"]
    src = post if post else res
    fails = sorted(((src[c].get("sndr_a") if src[c].get("ok") else None) or -1, c) for c in src)
    if fails:
        L.append(f"Worst corner{' (post-layout)' if post else ''}: {fails[0][1]} at {_f(fails[0][0] if fails[0][0] != -1 else None)} dB.")
    rec = [c for c, r in res.items() if r.get("ok") and r.get("sndr_c") is not None and r["sndr_a"] > r["sndr_c"] + 3]
    if not post and res:
        L.append(f"Measured reason: at {len(rec)} of {len(res)} corners the SNDR still rises by more than 3 dB from read c "
                 "(6 ns earlier) to read a, i.e. the op-amp has not recovered from the flip within the hold phase; "
                 "reports/holdpath-flip-need.md gives the GBW and slew an op-amp model needs in this loop.")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    return out


# ---------------------------------------------------------------------------------------------
# layout: th_flip and the op-amp built and verified on their own, then the assembly (as the front ends)
# ---------------------------------------------------------------------------------------------
def build_layout(spec: dict, opamp: str, opamp_path: Path, out: Path | None = None, pex: bool = True) -> dict:
    from . import layout as lay
    from . import verify
    import yaml
    out = Path(out).resolve() if out else BUILD / "layout" / "frontend_flip"
    if out.exists():
        shutil.rmtree(out)
    nl = netlists(spec, opamp, opamp_path, out / "netlists")
    place = yaml.safe_load((ROOT / "layout" / "frontend_flip.yaml").read_text())
    order = [opamp if c["cell"] == "OPAMP" else c["cell"] for c in place["cells"]]
    st: dict = {"cell": "frontend_flip", "dir": str(out), "times_s": {}, "cells": {}, "opamp": opamp,
                "netlists": {k: str(v) for k, v in nl.items()}}
    t = time.time()
    subdirs = {}
    for c, name in zip(place["cells"], order):
        net = nl["th"] if name == "th_flip" else nl["opamp"]
        pp = ROOT / c["place"] if c.get("place") else lay.placement_path(name)
        s = verify.build_cell(name, net, pp, out=out / "cells" / name, pex=pex)
        st["cells"][name] = s
        subdirs[name] = Path(s["dir"])
    st["times_s"]["cells"] = round(time.time() - t, 1)
    t = time.time()
    top = out / "top"
    info = lay.assemble("frontend_flip", nl["frontend"], subdirs, order, top)
    st["times_s"]["assemble"] = round(time.time() - t, 1)
    st["area_um2"] = round(info["area_um2"], 1)
    st["top_dir"] = str(top)
    st.update(verify.verify_assembly("frontend_flip", top, nl["frontend"], list(subdirs), pex=pex, times=st["times_s"]))
    st["ok"] = st["ok"] and all(s["ok"] for s in st["cells"].values())
    (out / "status.json").write_text(json.dumps(st, indent=1, sort_keys=True, default=str))
    return st


def post_adapter(pex: Path, out: Path) -> Path:
    """A bench adapter (not a cell): flip_post with the bench's pin order around the extracted
    frontend_flip, whatever port order the extraction wrote."""
    text = Path(pex).read_text()
    m = re.search(r"(?im)^\.subckt\s+frontend_flip\s+(.*)$", text)
    if not m:
        raise RuntimeError(f"{pex}: no .subckt frontend_flip")
    ports = m.group(1).split()
    missing = [p for p in PINS if p not in ports]
    if missing or len(ports) != len(PINS):
        raise RuntimeError(f"{pex}: extracted ports {ports} do not match {PINS}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("* bench adapter, not a cell: extracted frontend_flip in the flipfft bench's pin order\n"
                   f".include {Path(pex).resolve()}\n.subckt flip_post {' '.join(PINS)}\n"
                   f"Xpex {' '.join(ports)} frontend_flip\n.ends flip_post\n")
    return out


def default_opamp_path(opamp: str) -> Path:
    from .holdpath import default_buffer_path     # one lookup of the flow's rendered op-amp netlist
    return default_buffer_path(opamp)


def main(argv=None) -> int:
    from . import CENTRAL
    ap = argparse.ArgumentParser(description="Flip-around track-and-hold")
    ap.add_argument("--opamp", default=f"opamp_{CENTRAL}")
    ap.add_argument("--opamp-path", default=None)
    ap.add_argument("--all", action="store_true", help="all 45 corners (default: short form)")
    ap.add_argument("--out", default=None)
    ap.add_argument("--layout", action="store_true", help="layout, DRC, LVS, extraction and the post-layout FFT")
    ap.add_argument("--report-only", action="store_true", help="rewrite reports/holdpath-flip.md from build/flip/pre_all.json")
    ap.add_argument("--reuse-layout", action="store_true", help="with --layout: reuse build/layout/frontend_flip")
    ap.add_argument("--need", action="store_true", help="GBW x slew sweep of an op-amp model in the same bench")
    ap.add_argument("--post-corners", choices=["short", "all"], default="short")
    ap.add_argument("spec_file", nargs="?", default=None)
    a = ap.parse_args(argv)
    spec = load(a.spec_file) if a.spec_file else load()
    op = Path(a.opamp_path) if a.opamp_path else default_opamp_path(a.opamp)
    if a.need:
        cs = [c for c in short_corners(spec) if c["process"] == "tt"]
        res = need_sweep(spec, cs)
        (FDIR / "need.json").write_text(json.dumps({"|".join(map(str, k)): v for k, v in res.items()}, indent=1, default=str))
        print(f"flip: {write_need(spec, res, REPORTS / 'holdpath-flip-need.md')}", file=sys.stderr)
        return 0
    if a.report_only and a.layout:
        print(f"flip: {write_post(spec)}", file=sys.stderr)
        return 0
    if a.layout:
        return layout_main(spec, a.opamp, op, all_corners(spec) if a.post_corners == "all" else post_corners(spec),
                           reuse=a.reuse_layout)
    if a.report_only:
        res = json.loads((FDIR / "pre_all.json").read_text())
        write_report(spec, res, a.opamp, REPORTS / "holdpath-flip.md", f"Flip-around hold, pre-layout, {len(res)} corners")
        return 0
    nl = netlists(spec, a.opamp, op, FDIR / "netlists")
    corners = all_corners(spec) if a.all else short_corners(spec)
    t0 = time.time()
    res = run(spec, corners, nl["frontend"], opamp=a.opamp)
    FDIR.mkdir(parents=True, exist_ok=True)
    (FDIR / f"pre_{'all' if a.all else 'short'}.json").write_text(json.dumps(res, indent=1, default=str))
    out = Path(a.out) if a.out else REPORTS / f"holdpath-flip{'' if a.all else '-short'}.md"
    write_report(spec, res, a.opamp, out, f"Flip-around hold, pre-layout, {len(corners)} corners",
                 note=f"Run time {time.time() - t0:.0f} s.")
    print(f"flip: {out}", file=sys.stderr)
    return 0 if all(r["pass"] for r in table_rows(spec, res, "th_flip")) else 1


NEED_GBW = (100e6, 200e6, 400e6)       # Hz
NEED_SR = (50e6, 100e6, 200e6, 400e6)   # V/s


def need_sweep(spec: dict, corners: list[dict], gbws=NEED_GBW, srs=NEED_SR, quiet: bool = False) -> dict:
    """What the op-amp would need: the same flipfft bench (noiseless) with the single-pole, slew-limited
    model benches/opamp_ideal.spice.j2 (diagnostic only) over a GBW x slew grid."""
    jobs = {}
    for c in corners:
        for g in gbws:
            for sr in srs:
                nm = f"opamp_ideal_{int(g / 1e6)}_{int(sr / 1e6)}"
                p = FDIR / "need" / f"{nm}.spice"
                render("benches/opamp_ideal.spice.j2", out=p, name=nm, gbw=g, sr=sr, a0=1e4)
                nl = netlists(spec, nm, p, FDIR / "need" / nm)
                jobs[(corner_name(c), g, sr)] = fft_job(spec, c, nl["frontend"], tag=f"need_{nm}")
    rr = sim.run_all(list(jobs.values()), quiet=quiet)
    return {k: evaluate(spec, rr[j.name]) for k, j in jobs.items()}


def write_need(spec: dict, res: dict, out: Path, reached: dict | None = None) -> Path:
    lim, brief = spec["table"]["sndr"]["limit"], spec["table"]["sndr"]["brief"]
    L = ["# Flip-around hold: what the op-amp would need", "",
         "Generated by `python -m fullrate.flip --need`. The flipfft bench of `frontend_flip` (noiseless) with the "
         "op-amp replaced by a single-pole, slew-limited model (`benches/opamp_ideal.spice.j2`: tanh-limited gm "
         "into one capacitor, DC gain 80 dB, ideal output; diagnostic only, never a block). SNDR at read instant a, "
         f"limit {lim} dB, brief {brief} dB.", ""]
    for cn in sorted({k[0] for k in res}):
        L += [f"## {cn}", "", "| GBW MHz \\ slew V/us | " + " | ".join(f"{sr / 1e6:g}" for sr in NEED_SR) + " |",
              "|---|" + "---|" * len(NEED_SR)]
        for g in NEED_GBW:
            cells = []
            for sr in NEED_SR:
                r = res.get((cn, g, sr))
                v = r.get("sndr_a") if r and r["ok"] else None
                cells.append("FAILED" if v is None else f"{v:.1f}{' (pass)' if meets(spec['table']['sndr'], v) else ''}")
            L.append(f"| {g / 1e6:g} | " + " | ".join(cells) + " |")
        L.append("")
    if reached:
        L += ["What the real op-amp reaches (same bench, holdpath-flip.md): " + reached.get("text", ""), ""]
    out.write_text("\n".join(L) + "\n")
    return out


def write_post(spec: dict) -> Path:
    """reports/holdpath-flip-post.md from build/layout/frontend_flip/status.json and build/flip/post.json."""
    st = json.loads((BUILD / "layout" / "frontend_flip" / "status.json").read_text())
    d = json.loads((FDIR / "post.json").read_text())
    L = []
    for name, c in list(st["cells"].items()) + [("frontend_flip", st)]:
        L.append(f"| {name} | {c.get('area_um2')} | {c['drc_magic']['count']} | {c['drc_klayout']['count']} | "
                 f"{'match' if c['lvs'].get('ok') else 'FAIL'} | "
                 f"{('pass' if c['guardring'].get('ok') else 'FAIL') if 'guardring' in c else '(in cells)'} | "
                 f"{'ok' if c.get('pex', {}).get('ok') else 'FAIL'} |")
    note = ("Layout (Magic, the kit's generators; th_flip and the op-amp built and verified on their own, then "
            "assembled):\n\n| cell | area um2 | DRC Magic | DRC KLayout | LVS (netgen, properties) | guard rings | extraction |\n"
            "|---|---|---|---|---|---|---|\n" + "\n".join(L) +
            "\n\nPost-layout: the extracted frontend_flip (Magic R and C extraction of the assembly) in the same "
            "flipfft bench through a pin-order adapter (build/flip/post/flip_post.spice); pre-layout: the very netlists "
            f"the layout was checked against. Layout status: **{'clean' if st['ok'] else 'NOT CLEAN'}**. "
            "Wall time per deck (shared machine): pre " + ", ".join(f"{v.get('seconds')} s" for v in d["pre"].values()) +
            "; post " + ", ".join(f"{v.get('seconds')} s" for v in d["post"].values()) + ".")
    return write_report(spec, d["pre"], d.get("opamp", st.get("opamp", "?")), REPORTS / "holdpath-flip-post.md",
                        f"Flip-around hold after layout, {len(d['pre'])} corners", note=note, post=d["post"])


def layout_main(spec: dict, opamp: str, op: Path, corners: list[dict], reuse: bool = False) -> int:
    t0 = time.time()
    sfile = BUILD / "layout" / "frontend_flip" / "status.json"
    if reuse and sfile.exists() and json.loads(sfile.read_text()).get("opamp") == opamp:
        st = json.loads(sfile.read_text())      # the layout built and verified by an earlier --layout run
    else:
        st = build_layout(spec, opamp, op)
    dest = REPORTS / "layout"
    dest.mkdir(parents=True, exist_ok=True)
    for d, name in ((Path(st["cells"]["th_flip"]["dir"]), "th_flip"), (Path(st["top_dir"]), "frontend_flip")):
        for ext in ("lef", "png"):
            f = d / f"{name}.{ext}"
            if f.exists():
                shutil.copy(f, dest / f.name)
    pex = st.get("pex", {}).get("netlist")
    res_pre = run(spec, corners, Path(st["netlists"]["frontend"]), tag="pre", opamp=opamp)
    res_post = {}
    if pex:
        ad = post_adapter(Path(pex), FDIR / "post" / "flip_post.spice")
        na = noise_na(spec, corners)
        jobs = {corner_name(c): fft_job(spec, c, ad, cell="flip_post", tag="post", noise_na=na[corner_name(c)])
                for c in corners}
        rr = sim.run_all(list(jobs.values()))
        res_post = {cn: evaluate(spec, rr[j.name]) for cn, j in jobs.items()}
    (FDIR / "post.json").write_text(json.dumps({"pre": res_pre, "post": res_post, "layout_ok": st["ok"],
                                                "opamp": opamp, "seconds": round(time.time() - t0)},
                                               indent=1, default=str))
    write_post(spec)
    return 0 if st["ok"] and res_post and all(r["pass"] for r in table_rows(spec, res_post, "th_flip-post")) else 1


if __name__ == "__main__":
    sys.exit(main())
