"""Differential bottom-plate sampler: sizing, cells, benches and measurements.

Cell (cells/sampler_diff.spice.j2, clock logic cells/sampler_clkgen.spice.j2): per side an input switch
(bootstrapped NMOS, th_bootstrap's loop and sizes but a narrower mi1p; or a transmission gate with
low-Vt NMOS and twice th_tgate's PMOS width, see TG_NMODEL) from
vin<s> to the MIM bottom plate a<s>, the 1 pF MIM whose top plate out<s> is the sampled node, a
bottom-plate switch out<s> -> vcm on ph1e and a hold switch a<s> -> vcm on ph2. The phases come from
one clock through a cross-coupled NOR pair: ph1e falls first (the sampling instant, at the fixed vcm),
then ph1 (input switch), then ph2 rises.

Entry points
  size_sampler(spec)                 -> sizes of both variants (hand relations + ngspice device data)
  render_cell(sw, p, out)            -> the sampler netlist (sampler_diff_bs or sampler_diff_tg)
  noise_job / fft_job / cm_job       -> decks (sim.Job)
  run_study(spec, sizes, corners)    -> per (switch, corner): SNDR..., device ratings, phase order
  cm_study(...)                      -> common-mode step rejection over a mismatch Monte Carlo
  ktc_static(...)                    -> held-sample std against .noise and 2kT/C (differential)
  python -m fullrate.sampler [--all] -> build/sampler/study.json and reports/figures/sampler_*.md
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from . import BUILD, REPORTS
from . import sim
from . import trackhold as th
from .netlist import render
from .spec import all_corners, corner_name, load, meets, post_corners, short_corners

SDIR = BUILD / "sampler"
SWITCHES = ("bootstrap", "tgate")
CELL = {"bootstrap": "sampler_diff_bs", "tgate": "sampler_diff_tg"}
PINS = ["vinp", "vinn", "outp", "outn", "vcm", "clk", "vdd", "vss"]
N_LEAD = 4            # clock periods before the first FFT sample (bootstrap caps charge from zero)
T_READ = 0.3e-9       # s, samples read this long before the clock's rising edge (end of hold)
CM_STEP = 0.1         # V, input common-mode step of the rejection bench
RATING = th.RATING
# kT/C source hold time: T/NT = 4.618 (golden-ratio fraction), so NT <= T/2 (each held sample comes from
# its own noise values: samples independent) and the sampling instant falls at evenly spread positions
# in the hold cells. The sizing (trackhold.ktc_from_noise) integrates the held source's sinc^2 shaping,
# so NA is right for any NT; the static check below confirms the held std against .noise. 320 breakpoints
# a deck (the single-ended study's 917 ps would put 1 500).
NT_SAMPLER = 20e-9 / 4.618


# ---------------------------------------------------------------------------------------------
# sizing
# ---------------------------------------------------------------------------------------------
_S2_DECK = """* sampler: Ron*W of the bottom-plate switch (NMOS, source at vcm, gate at VDD)
{lib}
{counts}
.temp {temp}
vcm s 0 {vcm}
vg g 0 {vdd}
vd d s 0.01
xm d g s 0 sky130_fd_pr__nfet_01v8 w=10 l={l}
.control
op
let rw = 0.01*10/abs(i(vd))
echo "RESULT rw $&rw"
echo "RESULT done 1"
.endc
.end
"""


def characterize_s2(corner: dict, vcm: float, l: float = 0.15) -> float:
    """Ron*W (Ohm*um) of an NMOS with its source at vcm and gate at VDD, from an ngspice op point."""
    text = _S2_DECK.format(counts=sim.COUNTS, lib=sim.lib_line(corner["process"]), temp=corner["temp"], vdd=corner["vdd"],
                           vcm=vcm, l=l)
    return th.cached_op(text, SDIR / "char", "s2", "sampler S2 characterisation", lambda v: {"rw": v["rw"]})["rw"]


def size_clkgen(sw: str, ln: float = 0.15, lp: float = 0.35) -> dict:
    """Inverter and NOR widths (um). Loads: ph1e drives both bottom-plate switches and the ph1b
    inverter; ph1b the transmission gates' PMOS; ph1 the bootstrap loops' clock inputs or the gates'
    NMOS; ph2 the Cb discharge and hold switches. Each stage about 3-4x its input's load (taper); PMOS
    twice the NMOS (lvt PMOS at L = 0.35).
    Bootstrap cell: the ph1 driver (cka4) at 3/6 um, not 12/24. Its load there is only the loops' clock
    inverters and mpp/mnp1 (about 90 um of gate); at 12/24 its edges were so fast that their coupling
    through Cgd lifted p above VDD at the start of track (mpg |Vgd| = VDD + 0.14 V) and ph1 itself
    overshot by 0.13 V. ph1 is not the sampling instant (ph1e is), so its slower edge costs nothing."""
    w1o = (3.0, 6.0) if sw == "bootstrap" else (12.0, 24.0)
    return dict(ln=ln, lp=lp, w0n=1.0, w0p=2.0, wnor_n=1.0, wnor_p=4.0, w1n=1.0, w1p=2.0,
                wen=8.0, wep=16.0, wbn=12.0, wbp=24.0, w1on=w1o[0], w1op=w1o[1], w2n=4.0, w2p=8.0)


# Transmission gate of the sampler: low-Vt NMOS, PMOS twice th_tgate's. With th_tgate's devices the
# on-resistance at sf/-40 C/1.62 V rises from 14 Ohm (vin 0.5 V) to 185 Ohm (vin 0.85 V): with the
# body effect at 0.8 V, Vth(n) + |Vth(p)| is about VDD, so neither device conducts near the top of
# the 0.5-0.9 V swing (ngspice op points, design-log Session 4); the signal-dependent track-mode lag
# Ron*Ch*dv/dt then limits SNDR (THD -47.7 dB). nfet_01v8_lvt closes the gap from below, the wider
# PMOS from above (x2: ss/-40/1.62 58.8 dB; x2.6 gave 61.8 but cost 3 dB at fs/-40/1.62).
TG_NMODEL = "nfet_01v8_lvt"
TG_WP_SCALE = 2.0
# Bootstrap loop clock inverter mi1 (ph1 -> ckn): PMOS at the NMOS width (th_bootstrap: twice). ckn's
# rise at the start of hold couples through mi2's Cgd (2 x 26.5 um) into x, which mi2p holds at VDD:
# x overshot VDD by 0.22 V (mi2n |Vds| 2.03 V at tt/27/1.8). A slower ckn rise leaves mi2p time to
# hold x; ckn's fall (start of track, x must rise before g does) keeps the full-width NMOS.
BOOT_WI1P_SCALE = 0.5
# Hold switch S3 (a -> vcm on ph2), um. 4 um settled the a-node in the schematic, but post-layout (device
# junctions and wiring on a, the TG's 466 um PMOS the largest) it settled with tau about 2 ns at
# ss/-40/1.62 (Ron 2.7 kOhm there): a residue of the sample at the read instant, THD -43 dB post-layout
# against -58.8 dB pre-layout (design-log Session 4). 16 um: tau about 0.5 ns, > 16 tau in the hold half.
W3 = 16.0


def size_sampler(spec: dict) -> dict:
    """Input switch and hold capacitor from the single-ended study's relations (trackhold); the
    bottom-plate switch S2 with the input switch's Ron (its Vgs = VDD - vcm is fixed, so its Ron adds
    only a linear delay); the hold switch S3 for settling of the a-node in half a period (W3, measured
    post-layout); the transmission gate with TG_NMODEL and TG_WP_SCALE."""
    sw = th.size_switches(spec)
    vcm = spec["design"]["vcm"]
    tt = {"process": "tt", "temp": 27.0, "vdd": spec["supply"]["vdd"]}
    rw2 = characterize_s2(tt, vcm)
    ron1 = sw["bootstrap"]["ron"]
    w2 = math.ceil(rw2 / ron1 * 2) / 2
    boot = dict(sw["bootstrap"])
    boot["wi1p"] = boot["wi1p"] * BOOT_WI1P_SCALE
    tg = dict(sw["tgate"], nmodel=TG_NMODEL)
    tg["wp"] = tg["wp"] * TG_WP_SCALE
    return dict(boot=boot, tg=tg, ch_m=boot["ch_m"], ch_w=boot["ch_w"], w2=w2, l2=0.15, w3=W3,
                ron2=rw2 / w2, ron1=ron1, ck={s: size_clkgen(s, boot["ln"], boot["lp"]) for s in SWITCHES},
                vcm=vcm)


def render_cell(sw: str, p: dict, out: Path) -> Path:
    render("cells/sampler_diff.spice.j2", out=out, p=p, sw=sw, cell=CELL[sw])
    return out


def render_clkgen(p: dict, out: Path, sw: str = "bootstrap") -> Path:
    render("cells/sampler_clkgen.spice.j2", out=out, q=p["ck"][sw])
    return out


def render_faulted(sw: str, p: dict, fault: str, out: Path) -> Path:
    """Planted faults, written under build/ only:
    ch_n_half:  the n side's hold capacitor at half its area (a lost MIM unit), breaking the symmetry;
    phase_swap: the clock logic's early and late taps exchanged (the bottom-plate switches open last);
    cb_small:   both bootstrap capacitors at a tenth (as the single-ended study's fault)."""
    q = json.loads(json.dumps(p))
    if fault == "ch_n_half":
        q["ch_w_n"] = round(p["ch_w"] * math.sqrt(0.5), 2)
    elif fault == "cb_small":
        q["boot"]["cb_w"] = round(p["boot"]["cb_w"] * math.sqrt(0.1), 2)
    elif fault == "phase_swap":
        import re
        render_cell(sw, q, out)
        # only the clock logic's own devices: its ph1e and ph1 outputs change places at the cell's
        # nets (the switches keep their names), so the bottom-plate switches get the late tap
        lines = []
        for ln in out.read_text().splitlines(keepends=True):
            if ln.startswith("Xck"):
                ln = re.sub(r"\bph1e\b", "PH1TMP", ln)
                ln = re.sub(r"\bph1\b", "ph1e", ln).replace("PH1TMP", "ph1")
            lines.append(ln)
        out.write_text("".join(lines))
        return out
    else:
        raise ValueError(f"unknown fault {fault}")
    return render_cell(sw, q, out)


# ---------------------------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------------------------
def _clock(spec: dict) -> dict:
    T = 1.0 / spec["hold"]["fs"]
    tr = 0.2e-9       # the single-ended bench's clock edges (trackhold._timing)
    return dict(period=T, tr=tr, pw=T / 2 - tr)


def _base_ctx(spec: dict, corner: dict, cell: str, cell_path: Path, mismatch: bool = False) -> dict:
    return dict(cell=cell, corner=corner_name(corner), lib_line=sim.lib_line(corner["process"], mismatch),
                cell_path=str(Path(cell_path).resolve()), temp=corner["temp"], vdd=corner["vdd"],
                vcm=spec["design"]["vcm"], vcm_in=spec["design"]["vcm"], reltol=1e-4, **_clock(spec))


def fft_job(spec: dict, sizes: dict, sw: str, corner: dict, tag: str = "", noise_na: float = 0.0,
            npts: int | None = None, vpp: float | None = None, cell_file: Path | None = None,
            seed: int | None = None, extracted: bool = False) -> tuple[sim.Job, dict]:
    """extracted=True: cell_file is an extracted netlist (same subcircuit and pins); its devices sit in
    generated subcells, so the device-rating and phase probes (schematic node names) are left out."""
    h = spec["hold"]
    n = npts or h["npts"]
    cname = corner_name(corner)
    name = f"sd_{sw}_{cname}{('_' + tag) if tag else ''}"
    d = sim.prepare_dir(SDIR / name)
    cell_path = cell_file or render_cell(sw, sizes, d / f"{CELL[sw]}.spice")
    ctx = _base_ctx(spec, corner, CELL[sw], cell_path)
    T = ctx["period"]
    times = [(N_LEAD + k + 1) * T - T_READ for k in range(n)]
    devs = [] if extracted else th.cell_devices(Path(cell_path).read_text(), PINS, PINS)
    ctx.update(pwl_cm=False, vpp=h["amplitude_vpp"] if vpp is None else vpp, cycles=h["cycles"], npts=h["npts"],
               fin=h["cycles"] / h["npts"] * h["fs"], noise_na=noise_na, noise_nt=NT_SAMPLER,
               seed=th.noise_seed(spec["seed"] if seed is None else seed, "sampler_fft", sw, cname),
               mc_samples=0, mc_first=0, sample_times=times, devices=devs,
               rel_from=T, tstep=10e-12, tstop=times[-1] + 0.1e-9, maxstep=100e-12,
               probe=not extracted, t_probe=N_LEAD * T)
    ctx["budget"] = sim.tran_budget(ctx["tstop"], ctx["maxstep"])
    deck = d / f"{name}.spice"
    render("benches/sampler_fft.spice.j2", out=deck, **ctx)
    return sim.Job(name, deck, budget=ctx["budget"], label=f"{CELL[sw]} {cname} fft{(' ' + tag) if tag else ''}"), ctx


def cm_job(spec: dict, sizes: dict, sw: str, corner: dict, mc_samples: int, tag: str = "",
           cell_file: Path | None = None, vdiff: float = 0.0, cm_step: float = CM_STEP,
           mismatch: bool = True, first: int = 0) -> tuple[sim.Job, dict]:
    """Input common-mode step (vdiff differential held constant) with per-instance mismatch: held
    differential and common-mode output before (end of hold 2) and after (end of hold 4) the step,
    for mc_samples mismatch draws (seeds seed+1+first .. seed+first+N: every sample seeds itself, so a
    run split in chunks gives the same samples)."""
    cname = corner_name(corner)
    name = f"sdcm_{sw}_{cname}{('_' + tag) if tag else ''}{f'_k{first}' if first else ''}"
    d = sim.prepare_dir(SDIR / name)
    cell_path = cell_file or render_cell(sw, sizes, d / f"{CELL[sw]}.spice")
    ctx = _base_ctx(spec, corner, CELL[sw], cell_path, mismatch=mismatch)
    T = ctx["period"]
    ctx.update(pwl_cm=True, vdiff=vdiff, cm_step=cm_step, t_step=3 * T + 0.5e-9, t_before=3 * T - T_READ,
               t_after=5 * T - T_READ, noise_na=0.0, seed=spec["seed"], mc_samples=mc_samples, mc_first=first,
               tstep=10e-12, tstop=5 * T, maxstep=25e-12)
    ctx["budget"] = sim.tran_budget(ctx["tstop"], ctx["maxstep"])
    deck = d / f"{name}.spice"
    render("benches/sampler_fft.spice.j2", out=deck, **ctx)
    return sim.Job(name, deck, budget=ctx["budget"], label=f"{CELL[sw]} {cname} cm step{(' ' + tag) if tag else ''}"), ctx


def noise_job(spec: dict, sizes: dict, sw: str, corner: dict) -> sim.Job:
    cname = corner_name(corner)
    name = f"sdktc_{sw}_{cname}"
    d = sim.prepare_dir(SDIR / name)
    ctx = dict(cell=CELL[sw], sw=sw, p=sizes, lib_line=sim.lib_line(corner["process"]), temp=corner["temp"],
               vdd=corner["vdd"], vcm=spec["design"]["vcm"],
               boost=th.boost_of({"bootstrap": sizes["boot"]}, corner["vdd"]), data=str(d / "noise.dat"))
    deck = d / f"{name}.spice"
    render("benches/sampler_ktc.spice.j2", out=deck, **ctx)
    return sim.Job(name, deck, label=f"{CELL[sw]} {cname} .noise", gates=True)


# ---------------------------------------------------------------------------------------------
# measurements
# ---------------------------------------------------------------------------------------------
def ktc_snr_db(vpp_diff: float, c: float, temp_c: float) -> float:
    """SNR bound of a differential sampler from kT/C alone: two capacitors, each kT/C."""
    return 10 * math.log10((vpp_diff / (2 * math.sqrt(2))) ** 2 / (2 * th.K_B * (temp_c + 273.15) / c))


def phases_ok(v: dict) -> bool | None:
    """ph1e falls before ph1, and ph2 rises after ph1 has fallen."""
    t = [v.get(k) for k in ("t_ph1e", "t_ph1", "t_ph2")]
    if any(x is None or not math.isfinite(x) for x in t):
        return None
    return t[0] < t[1] < t[2]


def noise_amplitudes(spec: dict, sizes: dict, corners: list[dict], switches, quiet: bool) -> dict:
    jobs = {(s, corner_name(c)): (noise_job(spec, sizes, s, c), c) for s in switches for c in corners}
    rr = sim.run_all([j for j, _ in jobs.values()], quiet=quiet)
    out = {}
    for k, (j, c) in jobs.items():
        r = rr[j.name]
        if not r.ok:
            raise RuntimeError(f"{j.name}: {r.error}")
        out[k] = th.ktc_from_noise(r, c["temp"], nt=NT_SAMPLER)
    return out


def run_study(spec: dict, sizes: dict, corners: list[dict], switches=SWITCHES, noise: bool = True,
              quiet: bool = False) -> dict:
    nz = noise_amplitudes(spec, sizes, corners, switches, quiet) if noise else {}
    jobs = {}
    for s in switches:
        for c in corners:
            na = nz[(s, corner_name(c))]["na"] if noise else 0.0
            jobs[(s, corner_name(c))] = (fft_job(spec, sizes, s, c, noise_na=na)[0], c)
    rr = sim.run_all([j for j, _ in jobs.values()], quiet=quiet)
    n = spec["hold"]["npts"]
    res = {}
    for k, (j, c) in jobs.items():
        r = rr[j.name]
        row = {"corner": c, "ok": r.ok, "error": r.error, "seconds": r.seconds,
               "noise": nz.get(k), "deck": j.name}
        if r.ok:
            try:
                x = th.samples_of(r, n)
            except RuntimeError as e:
                row.update(ok=False, error=str(e)[:160])
                res[k] = row
                continue
            row.update(th.fft_metrics(x, spec["hold"]["cycles"]))
            row["rel"] = th.reliability_of(r)
            row["phases"] = {q: r.values.get(q) for q in ("t_ph1e", "t_ph1", "t_ph2")}
            row["phase_order"] = phases_ok(r.values)
        res[k] = row
    return res


def cm_metrics(values: dict, n: int, step: float = CM_STEP) -> dict:
    """Rejection = step / |change of the held differential voltage|, worst over the samples (dB)."""
    g = lambda key: values.get(key, float("nan"))      # a sample no deck printed is missing, not skipped
    dd = np.array([g(f"db{k}") - g(f"da{k}") for k in range(n)])
    dc = np.array([g(f"cb{k}") - g(f"ca{k}") for k in range(n)])
    if not (np.all(np.isfinite(dd)) and np.all(np.isfinite(dc))):
        raise RuntimeError("common-mode bench: missing samples")
    worst = float(np.max(np.abs(dd)))
    return {"cmrr": 20 * math.log10(step / max(worst, 1e-15)), "dvd_worst": worst,
            "dvd_sigma": float(dd.std(ddof=1)) if n > 1 else 0.0, "cm_gain": float(np.mean(dc)) / step, "n": n}


CM_CHUNK = 8     # samples per CM-step deck: the chunks of one corner run on the workers side by side


def cm_study(spec: dict, sizes: dict, corners: list[dict], mc_samples: int, switches=SWITCHES,
             quiet: bool = False, cell_files: dict | None = None, tag: str = "") -> dict:
    jobs = {(s, corner_name(c), k0): cm_job(spec, sizes, s, c, min(CM_CHUNK, mc_samples - k0), tag=tag,
                                            cell_file=(cell_files or {}).get(s), first=k0)[0]
            for s in switches for c in corners for k0 in range(0, mc_samples, CM_CHUNK)}
    rr = sim.run_all(list(jobs.values()), quiet=quiet)
    out = {}
    for s in switches:
        for c in corners:
            k = (s, corner_name(c))
            parts = [(j, rr[j.name]) for (s2, cn, _k0), j in jobs.items() if (s2, cn) == k]
            bad = [(j, r) for j, r in parts if not r.ok]
            deck = parts[0][0].name
            if bad:
                out[k] = {"ok": False, "error": bad[0][1].error, "deck": bad[0][0].name}
                continue
            values = {n: v for _j, r in parts for n, v in r.values.items()}
            try:
                out[k] = {"ok": True, "deck": deck, **cm_metrics(values, mc_samples)}
            except RuntimeError as e:
                out[k] = {"ok": False, "error": str(e), "deck": deck}
    return out


KTC_TOL_NOISE = th.KTC_TOL_NOISE
KTC_TOL_KTC = th.KTC_TOL_KTC


def ktc_static(spec: dict, sizes: dict, sw: str = "bootstrap", corner: dict | None = None,
               noise: bool = True, n: int = 256, quiet: bool = True) -> dict:
    """DC input (0 V differential), n held samples with both kT/C sources sized from .noise
    (noise=False removes them: the planted fault). The held differential std, divided by the cell's
    DC gain (from a noiseless 0.1 V differential run), is held against sqrt(2) x the .noise figure and
    sqrt(2 kT/C)."""
    corner = corner or {"process": "tt", "temp": 27.0, "vdd": spec["supply"]["vdd"]}
    nz = noise_amplitudes(spec, sizes, [corner], [sw], quiet)[(sw, corner_name(corner))]
    j, _ = fft_job(spec, sizes, sw, corner, tag=f"static_{'on' if noise else 'off'}",
                   noise_na=nz["na"] if noise else 0.0, npts=n, vpp=0.0)
    g, _ = cm_job(spec, sizes, sw, corner, 1, tag="gain", vdiff=0.1, cm_step=0.0, mismatch=False)
    rr = sim.run_all([j, g], quiet=quiet)
    for x in (j, g):
        if not rr[x.name].ok:
            raise RuntimeError(f"{x.name}: {rr[x.name].error}")
    gain = -rr[g.name].values["da0"] / 0.1
    x = th.samples_of(rr[j.name], n)
    out = th.ktc_verdict(float(x.std(ddof=1)) / gain, math.sqrt(2) * nz["v_out"], math.sqrt(2) * nz["v_ktc_1p"])
    out.update(na=nz["na"], n=n, switch=sw, gain=gain)
    return out


# ---------------------------------------------------------------------------------------------
# reports
# ---------------------------------------------------------------------------------------------
def _rows_for(spec: dict, res: dict, cm: dict, sw: str) -> list[tuple]:
    return sorted((cn, r) for (s, cn), r in res.items() if s == sw)


def write_report(spec: dict, sizes: dict, res: dict, cm: dict, label: str, out_dir: Path | None = None) -> list[Path]:
    out_dir = out_dir or (SDIR / "figures")
    out_dir.mkdir(parents=True, exist_ok=True)
    tab = spec["table"]
    h = spec["hold"]
    paths = []
    for sw in SWITCHES:
        rows = _rows_for(spec, res, cm, sw)
        if not rows:
            continue
        L = [f"# {CELL[sw]}: differential bottom-plate sampler, {spec['switches'][sw]['name'].lower()} ({label})", "",
             f"fs = {h['fs']/1e6:g} MS/s, fin = {h['cycles']}/{h['npts']} fs, {h['amplitude_vpp']} Vpp differential "
             f"({h['amplitude_vpp']/2:g} Vpp a side) at {spec['design']['vcm']} V, coherent {h['npts']}-point FFT of "
             "v(outp) - v(outn) read 0.3 ns before each clock edge, seeded kT/C source in series with each input. "
             "Generated by `python -m fullrate.sampler`.", "",
             "| corner | SNDR dB | limit | brief | pass | SFDR dB | THD dB | ENOB | 2kT/C bound dB | phases | worst device V (rating 1.8) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
        for cn, r in rows:
            kb = ktc_snr_db(h["amplitude_vpp"], h["ch"], r["corner"]["temp"])
            if not r["ok"]:
                L.append(f"| {cn} | FAILED ({r['error']}) | {tab['sndr']['limit']} | {tab['sndr']['brief']} | FAIL | | | | {kb:.1f} | | |")
                continue
            w = max(max(e["gs"], e["gd"], e["ds"]) for e in r["rel"].values())
            L.append(f"| {cn} | {r['sndr']:.1f} | {tab['sndr']['limit']} | {tab['sndr']['brief']} | "
                     f"{'pass' if meets(tab['sndr'], r['sndr']) and r['phase_order'] else 'FAIL'} | {r['sfdr']:.1f} | {r['thd']:.1f} | "
                     f"{r['enob']:.2f} | {kb:.1f} | {'ok' if r['phase_order'] else 'WRONG ORDER'} | {w:.3f} |")
        cms = sorted((cn, r) for (s, cn), r in cm.items() if s == sw)
        if cms:
            L += ["", f"## Input common-mode step ({CM_STEP} V), mismatch Monte Carlo", "",
                  "| corner | samples | rejection dB (worst) | worst dVdiff uV | sigma uV | output CM / input CM |",
                  "|---|---|---|---|---|---|"]
            for cn, r in cms:
                if not r["ok"]:
                    L.append(f"| {cn} | | FAILED ({r['error']}) | | | |")
                else:
                    L.append(f"| {cn} | {r['n']} | {r['cmrr']:.1f} | {r['dvd_worst']*1e6:.1f} | "
                             f"{r['dvd_sigma']*1e6:.1f} | {r['cm_gain']:.3f} |")
        f = out_dir / f"{CELL[sw]}.md"
        f.write_text("\n".join(L) + "\n")
        paths.append(f)
    return paths


BLOCK_ROWS = ("sd_sndr", "sd_cm_rej", "sd_overstress")


def overstress(rel: dict) -> tuple[float, str]:
    """Worst |Vgs|, |Vgd|, |Vds| over the devices (gate-to-bulk excluded, see the spec row) and its device."""
    w = max(((max(e["gs"], e["gd"], e["ds"]), d) for d, e in rel.items()), default=(float("nan"), ""))
    return w


def table_rows(spec: dict, res: dict, cm: dict, post: dict | None = None) -> list[dict]:
    """One row per (switch block, corner, figure) joined with the spec table; a deck that failed is a
    FAIL row naming it. post: {(sw, corner): sndr} adds post-layout SNDR rows (figure sd_sndr_post)."""
    from .check import judge
    tab = spec["table"]
    rows = []

    def add(block, cn, fig, value, deck, err="", note="", broken=""):
        """broken: why the figure is not that of a working cell although measured; the row FAILS."""
        row = tab["sd_sndr" if fig == "sd_sndr_post" else fig]
        ok, margin = judge(row, value)
        if broken:
            ok, err = False, broken
        rows.append({"block": block, "corner": cn, "figure": fig, "name": row["name"] + (" (post-layout)" if fig == "sd_sndr_post" else ""),
                     "unit": row["unit"], "value": value, "limit": row["limit"], "brief": row["brief"],
                     "direction": row["direction"], "margin": margin, "pass": ok, "deck": deck, "error": err,
                     "note": note, "ran": value is not None})
    for (sw, cn), r in sorted(res.items()):
        b = CELL[sw]
        # the SNDR of a cell whose phases run out of order (or were not measured) is not that of a
        # bottom-plate sampler: its SNDR row fails, whatever the FFT gave
        order = r.get("phase_order") if r["ok"] else True
        broken = "" if order else ("clock phases out of order (ph1e, ph1 falling, ph2 rising): " if order is False
                                   else "clock phase order not measured: ") + str(r.get("phases"))
        add(b, cn, "sd_sndr", r.get("sndr") if r["ok"] else None, r["deck"], r.get("error", ""), broken=broken)
        if r["ok"]:
            w, dev = overstress(r["rel"])
            add(b, cn, "sd_overstress", w, r["deck"], note=dev)
        else:
            add(b, cn, "sd_overstress", None, r["deck"], r.get("error", ""))
    for (sw, cn), r in sorted(cm.items()):
        add(CELL[sw], cn, "sd_cm_rej", r.get("cmrr") if r["ok"] else None, r["deck"], r.get("error", ""),
            note=f"{r['n']} mismatch samples" if r["ok"] else "")
    for (sw, cn), r in sorted((post or {}).items()):
        add(CELL[sw], cn, "sd_sndr_post", r.get("sndr"), r.get("deck", ""), r.get("error", ""))
    return rows


def _f(v, unit=""):
    if v is None or (isinstance(v, float) and not math.isfinite(v)):
        return "—"
    return f"{v:.3f}" if unit == "V" else f"{v:.1f}"


def _brief(b):
    return "none (added row)" if b is None else str(b)


def write_csv(rows: list[dict], out_dir: Path) -> list[Path]:
    import csv
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for block in sorted({r["block"] for r in rows}):
        p = out_dir / f"{block}.csv"
        with open(p, "w", newline="") as f:
            w = csv.writer(f)
            w.writerow(["block", "corner", "figure", "unit", "value", "limit", "brief", "direction", "margin", "pass", "deck"])
            for r in rows:
                if r["block"] != block:
                    continue
                w.writerow([block, r["corner"], r["figure"], r["unit"], "" if r["value"] is None else f"{r['value']:.6g}",
                            r["limit"], "" if r["brief"] is None else r["brief"], r["direction"],
                            "" if r["margin"] is None else f"{r['margin']:.6g}", "PASS" if r["pass"] else "FAIL", r["deck"]])
        paths.append(p)
    return paths


def summary_lines(spec: dict, rows: list[dict]) -> list[str]:
    """Per block and figure: worst / typ over the corners run, beside limit and brief; then the list of
    figures not yet met, each with its measured reason (worst corner and value)."""
    L = ["| block | figure | corners | worst | at corner | typ (tt 27 C 1.8 V) | limit | brief | result |",
         "|---|---|---|---|---|---|---|---|---|"]
    unmet = []
    tt = corner_name({"process": "tt", "temp": 27.0, "vdd": 1.8})
    for block in [CELL[s] for s in SWITCHES]:
        for fig in BLOCK_ROWS + ("sd_sndr_post",):
            rs = [r for r in rows if r["block"] == block and r["figure"] == fig]
            if not rs:
                continue
            w = min(rs, key=lambda r: (r["margin"] is not None, r["margin"] if r["margin"] is not None else 0))
            typ = next((r for r in rs if r["corner"] == tt), None)
            op = ">=" if w["direction"] == "min" else "<="
            nfail = sum(not r["pass"] for r in rs)
            L.append(f"| {block} | {w['name'].replace('|', chr(92) + '|')} | {len(rs)} | {_f(w['value'], w['unit'])} {w['unit']} | {w['corner']} | "
                     f"{_f(typ['value'], typ['unit']) if typ else '—'} | {op} {w['limit']} | {(op + ' ') if w['brief'] is not None else ''}{_brief(w['brief'])} | "
                     f"{'pass' if nfail == 0 else f'**FAIL** at {nfail}/{len(rs)}'} |")
            if nfail:
                why = w["error"] or (f"{_f(w['value'], w['unit'])} {w['unit']} at {w['corner']}" +
                                     (f" ({w['note']})" if w.get("note") else ""))
                unmet.append(f"- {block}, {w['name']}: {nfail}/{len(rs)} corners miss {op} {w['limit']} {w['unit']}; "
                             f"worst {why}.")
    L += ["", "### Figures not yet met (sampler block)", ""] + (unmet or ["- none at the corners run"])
    return L


def layout_cells(spec: dict, sizes: dict, switches=SWITCHES, build: bool = True, quiet: bool = False) -> dict:
    """Layout of each sampler cell from its schematic (build/netlists/), DRC (Magic, KLayout), netgen LVS
    with properties, guard rings, LEF, PNG and R+C extraction (verify.build_cell). LEF and PNG copied to
    reports/layout/. Returns {sw: status}."""
    import shutil
    from . import verify
    st = {}
    dest = REPORTS / "layout"
    dest.mkdir(parents=True, exist_ok=True)
    for sw in switches:
        cell = CELL[sw]
        net = render_cell(sw, sizes, BUILD / "netlists" / f"{cell}.spice")
        sfile = BUILD / "layout" / cell / "status.json"
        if build or not sfile.exists():
            if not quiet:
                print(f"[fullrate] layout {cell}", file=sys.stderr, flush=True)
            st[sw] = verify.build_cell(cell, net, pex=True)
        else:
            st[sw] = json.loads(sfile.read_text())
        st[sw]["schematic"] = str(net)
        for ext in ("lef", "png"):
            f = Path(st[sw]["dir"]) / f"{cell}.{ext}"
            if f.exists():
                shutil.copy(f, dest / f.name)
    return st


def post_study(spec: dict, sizes: dict, corners: list[dict], lay_st: dict, switches=SWITCHES,
               quiet: bool = False) -> dict:
    """FFT of the extracted cell (R and C) at the given corners beside the schematic in the same batch,
    both with the kT/C source amplitude from the schematic's .noise (same na per switch and corner)."""
    nz = noise_amplitudes(spec, sizes, corners, switches, quiet)
    jobs = {}
    for sw in switches:
        pex = lay_st.get(sw, {}).get("pex", {}).get("netlist")
        for c in corners:
            cn = corner_name(c)
            na = nz[(sw, cn)]["na"]
            jobs[(sw, cn, "pre")] = fft_job(spec, sizes, sw, c, tag="pre", noise_na=na)[0]
            if pex:
                jobs[(sw, cn, "post")] = fft_job(spec, sizes, sw, c, tag="post", noise_na=na, cell_file=Path(pex),
                                                 extracted=True)[0]
    rr = sim.run_all(list(jobs.values()), quiet=quiet)
    out: dict = {}
    for sw in switches:
        for c in corners:
            cn = corner_name(c)
            e = {}
            for kind in ("pre", "post"):
                j = jobs.get((sw, cn, kind))
                if j is None:
                    e[kind], e[kind + "_error"] = None, "no extracted netlist"
                    continue
                r = rr[j.name]
                v, err = None, r.error
                if r.ok:
                    try:
                        v = th.fft_metrics(th.samples_of(r, spec["hold"]["npts"]), spec["hold"]["cycles"])["sndr"]
                    except RuntimeError as ex:
                        err = str(ex)[:160]
                e[kind], e[kind + "_error"], e[kind + "_deck"], e[kind + "_s"] = v, err, j.name, round(r.seconds)
            out[(sw, cn)] = {"sndr": e["post"], "pre": e["pre"], "error": e["post_error"],
                             "deck": e.get("post_deck", ""), "seconds": e.get("post_s")}
    return out


def layout_lines(lay_st: dict) -> list[str]:
    L = ["| cell | area um2 | Magic DRC | KLayout DRC | LVS (netgen, properties) | guard rings | extraction |",
         "|---|---|---|---|---|---|---|"]
    for sw, s in lay_st.items():
        L.append(f"| {CELL[sw]} | {s.get('area_um2')} | {s['drc_magic'].get('count')} | {s['drc_klayout'].get('count')} | "
                 f"{'match' if s['lvs'].get('ok') else 'FAIL'}"
                 f"{'' if not s['lvs'].get('property_errors') else ', property errors'} | "
                 f"{'pass' if s['guardring'].get('ok') else 'FAIL'} | "
                 f"{'%d C, %d R' % (s['pex']['caps'], s['pex']['resistors']) if s.get('pex', {}).get('ok') else 'FAIL'} |")
    return L


def report_text(spec: dict, sizes: dict, label: str, rows: list[dict], lay_st: dict, post: dict,
                ktc: list[dict]) -> str:
    from .provenance import block as provenance
    h = spec["hold"]
    L = [f"# Differential bottom-plate sampler ({label})", "", provenance(spec), "",
         f"{h['amplitude_vpp']} Vpp differential tone ({h['amplitude_vpp'] / 2:g} Vpp a side) at {h['cycles']}/{h['npts']} x "
         f"{h['fs'] / 1e6:g} MS/s, input and output common mode {spec['design']['vcm']} V, coherent {h['npts']}-point FFT of "
         "v(outp) - v(outn) read 0.3 ns before each clock edge; seeded kT/C source in series with each input, sized from "
         ".noise of one side's track network. One clock in; phases made in the cell. Generated by "
         "`python -m fullrate.sampler`.", "",
         f"Sizes: input switch as th_bootstrap (W {sizes['boot']['wsw']} um) / transmission gate "
         f"({sizes['tg']['nmodel']} Wn {sizes['tg']['wn']}, Wp {sizes['tg']['wp']} um); bottom-plate switch W {sizes['w2']} um (Ron "
         f"{sizes['ron2']:.1f} Ohm at tt, the input switch's {sizes['ron1']:.1f}); hold switch W {sizes['w3']} um; "
         f"Ch {sizes['ch_m']} x {sizes['ch_w']} um MIM a side.", "",
         "## Rows of the sampler block", ""]
    L += summary_lines(spec, rows)
    if ktc:
        L += ["", "## kT/C: held-sample std against .noise (static case, tt 27 C)", "",
              "| cell | samples | std / gain uV | sqrt(2) x .noise uV | ratio | sqrt(2kT/C) uV | ratio | verdict |",
              "|---|---|---|---|---|---|---|---|"]
        for k in ktc:
            L.append(f"| {CELL[k['switch']]} | {k['n']} | {k['std'] * 1e6:.1f} | {k['v_noise'] * 1e6:.1f} | {k['ratio_noise']:.3f} | "
                     f"{k['v_ktc'] * 1e6:.1f} | {k['ratio_ktc']:.3f} | {k['verdict']} |")
    if lay_st:
        L += ["", "## Layout", ""] + layout_lines(lay_st)
    if post:
        L += ["", "## Post-layout SNDR (extracted R and C)", "",
              "| cell | corner | pre-layout dB | post-layout dB | post - pre | limit | brief | post deck s |", "|---|---|---|---|---|---|---|---|"]
        for (sw, cn), e in sorted(post.items()):
            d = e["sndr"] - e["pre"] if e["sndr"] is not None and e["pre"] is not None else None
            L.append(f"| {CELL[sw]} | {cn} | {_f(e['pre'])} | {_f(e['sndr'])}{'' if e['sndr'] is not None else ' (' + e['error'] + ')'} | "
                     f"{'—' if d is None else f'{d:+.1f}'} | {spec['table']['sd_sndr']['limit']} | {spec['table']['sd_sndr']['brief']} | {e['seconds']} |")
    L += ["", "Per-corner detail: `build/sampler/figures/sampler_diff_*.md`; CSV beside them."]
    return "\n".join(L) + "\n"


def conditions(spec: dict, mc_n: list[int]) -> str:
    """The conditions the sampler's decks run at (the values fft_job and cm_job render)."""
    h, c = spec["hold"], _clock(spec)
    fin = h["cycles"] / h["npts"] * h["fs"]
    return (f"**Operating conditions** (as the decks ran): {h['amplitude_vpp']:g} Vpp differential tone "
            f"({h['amplitude_vpp'] / 2:g} Vpp a side) at {h['cycles']}/{h['npts']} fs = {fin / 1e6:.3f} MHz, "
            f"{h['fs'] / 1e6:g} MS/s, input and output common mode {spec['design']['vcm']:g} V; clock period "
            f"{c['period'] * 1e9:g} ns, clk high (track) {c['pw'] * 1e9:.2f} ns plus {c['tr'] * 1e9:g} ns edges; "
            f"{h['npts']}-point coherent FFT of v(outp) - v(outn) read {T_READ * 1e9:g} ns before each rising clock "
            f"edge after a {N_LEAD}-period lead-in, kT/C noise on; common-mode rejection: a {CM_STEP:g} V input "
            f"common-mode step, {'/'.join(map(str, mc_n)) or 'no'} mismatch samples a corner.")


def datasheet_lines(spec: dict, single_ended: dict | None = None, sdir: Path | None = None) -> list[str]:
    """The datasheet's sampler section from build/sampler/*.json: rows beside limits and the brief,
    the list of figures not yet met, layout status, and the comparison with the single-ended paths
    (single_ended: {switch: [{corner, ok, sndr}]} of the switch-only study, datasheet.read_th_study)."""
    L = ["## Differential bottom-plate sampler (block `sampler`: sampler_diff_bs, rival sampler_diff_tg)", ""]
    sdir = Path(sdir) if sdir else SDIR
    f = sdir / "study.json"
    if not f.exists():
        return L + [f"**No results**: `{f}` is missing (`make check` and `make run` write it; so does `make sampler`). "
                    "Every row of the block is therefore not met.", ""]
    d = json.loads(f.read_text())
    res = {tuple(k.split("|")): v for k, v in d["fft"].items()}
    cm = {tuple(k.split("|")): v for k, v in d["cm"].items()}
    pf, kf = sdir / "post.json", sdir / "ktc.json"
    pd = json.loads(pf.read_text()) if pf.exists() else {"layout": {}, "post": {}}
    post = {tuple(k.split("|")): v for k, v in pd["post"].items()}
    rows = table_rows(spec, res, cm, post)
    L += [f"Pins: `.subckt sampler_diff_bs {' '.join(PINS)}` (clk high = track; outp/outn the sampled nodes; "
          f"vcm the fixed common-mode reference of the bottom-plate switches). Results: {d['label']}.", ""]
    L += [conditions(spec, sorted({int(v["n"]) for v in d["cm"].values() if v.get("n")})), ""]
    L += summary_lines(spec, rows)
    if pd["layout"]:
        L += ["", "Layout (DRC, LVS, extraction):", ""] + layout_lines(pd["layout"])
    if kf.exists():
        for k in json.loads(kf.read_text()):
            L += ["", f"kT/C static check ({CELL[k['switch']]}, tt): held std {k['std'] * 1e6:.1f} uV against "
                  f"{k['v_noise'] * 1e6:.1f} uV from .noise (ratio {k['ratio_noise']:.3f}) and {k['v_ktc'] * 1e6:.1f} uV "
                  f"from 2kT/C: {k['verdict']}."]
    if single_ended:
        L += ["", "Against the single-ended switch-only paths (same table row value, worst over the corners run):", "",
              "| path | corners | worst SNDR dB | at | typ dB | limit | brief |", "|---|---|---|---|---|---|---|"]
        tt = corner_name({"process": "tt", "temp": 27.0, "vdd": 1.8})
        cand = []
        for sw, rs in sorted(single_ended.items()):
            cand.append((f"th_{sw} (single-ended, 0.8 Vpp)", [(r["corner"], r["sndr"] if r["ok"] else None) for r in rs]))
        for sw in SWITCHES:
            cand.append((f"{CELL[sw]} (differential)", [(cn, r.get("sndr") if r["ok"] else None)
                                                          for (s, cn), r in res.items() if s == sw]))
        for name, vs in cand:
            if not vs:
                continue
            w = min(vs, key=lambda x: (x[1] is not None, x[1] if x[1] is not None else 0))
            typ = dict(vs).get(tt)
            L.append(f"| {name} | {len(vs)} | {_f(w[1])} | {w[0]} | {_f(typ)} | >= {spec['table']['sndr']['limit']} | "
                     f">= {spec['table']['sndr']['brief']} |")
    return L + [""]


def save_json(label: str | None, sizes: dict, res: dict | None, cm: dict | None, lay_st: dict | None = None,
              post: dict | None = None, ktc: list | None = None, seconds: float | None = None) -> None:
    """build/sampler/study.json (FFT and CM step; with its label), post.json (layout and post-layout) and
    ktc.json (static kT/C check): each written when its part is given, the others left as they are."""
    SDIR.mkdir(parents=True, exist_ok=True)
    if res is not None:
        (SDIR / "study.json").write_text(json.dumps(
            {"label": label, "sizes": sizes, "seconds": seconds,
             "fft": {f"{s}|{c}": {k: v for k, v in r.items() if k != "bins"} for (s, c), r in res.items()},
             "cm": {f"{s}|{c}": r for (s, c), r in (cm or {}).items()}}, indent=1, default=str))
    if post is not None:
        (SDIR / "post.json").write_text(json.dumps(
            {"layout": lay_st or {}, "post": {f"{s}|{c}": v for (s, c), v in post.items()}}, indent=1, default=str))
    if ktc is not None:
        (SDIR / "ktc.json").write_text(json.dumps(ktc, indent=1))


def study(spec: dict, corners: list[dict], post_corners: list[dict] | None = None, label: str = "",
          publish: bool = False) -> tuple[list[dict], list[str]]:
    """The flow's entry: FFT (and device rating, clock-phase order) at `corners`, the CM-step Monte Carlo
    and the static kT/C check at the short-form corners, and with post_corners the layouts and the
    post-layout FFT there. Writes build/sampler/; returns (table rows
    for check.finish, failed deck names); publish: also to reports/figures/sampler.md."""
    import shutil
    sizes = size_sampler(spec)

    def layout_post():
        if not post_corners:
            return {}, {}
        lay = layout_cells(spec, sizes)
        return lay, post_study(spec, sizes, post_corners, lay)
    # independent parts side by side on the shared workers (a deck two of them share runs once)
    res, cm, (lay_st, post), ktc = sim.side_by_side(
        lambda: run_study(spec, sizes, corners),
        lambda: cm_study(spec, sizes, short_corners(spec), spec["montecarlo"]["short_samples"]),
        layout_post,
        lambda: sim.side_by_side(*[(lambda s=s: ktc_static(spec, sizes, s)) for s in SWITCHES]))
    rows = table_rows(spec, res, cm, post)
    label = label or f"{len(corners)} corners"
    # the study files the datasheet reads (as `make sampler` writes them), from the results in hand
    save_json(label, sizes, res, cm, lay_st if post_corners else None, post if post_corners else None, ktc)
    write_report(spec, sizes, res, cm, label)
    write_csv(rows, SDIR / "figures")
    text = report_text(spec, sizes, label, rows, lay_st, post, ktc)
    (SDIR / "figures" / "sampler.md").write_text(text)
    if publish:     # the full study's report only: the short form (make check) leaves it as published
        (REPORTS / "figures").mkdir(parents=True, exist_ok=True)
        shutil.copy(SDIR / "figures" / "sampler.md", REPORTS / "figures" / "sampler.md")
    failed = sorted({r["deck"] for r in rows if not r["ran"] and r["deck"]})
    failed += [f"kT/C static check {k.get('switch', '')}: {k.get('verdict')}" for k in ktc if k.get("verdict") != "PASS"]
    for st in lay_st.values():
        if not st.get("ok"):
            failed.append(f"layout {st.get('cell')} (DRC/LVS/guard rings)")
    return rows, failed


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Differential bottom-plate sampler study")
    ap.add_argument("--all", action="store_true", help="all 45 corners (default: the short form)")
    ap.add_argument("--switch", choices=SWITCHES, action="append")
    ap.add_argument("--mc", type=int, default=None, help="Monte Carlo samples of the CM bench")
    ap.add_argument("--cm-all", action="store_true", help="the CM-step Monte Carlo at every corner run")
    ap.add_argument("--post", action="store_true", help="layout, DRC, LVS, extraction and post-layout FFT at the short corners")
    ap.add_argument("--ktc", action="store_true", help="the static kT/C check at tt")
    ap.add_argument("--report-only", action="store_true", help="rewrite the reports from build/sampler/*.json")
    a = ap.parse_args(argv)
    spec = load()
    sizes = size_sampler(spec)
    sw = tuple(a.switch or SWITCHES)
    t0 = time.time()
    if a.report_only:
        if not (SDIR / "study.json").exists():
            print("sampler: build/sampler/study.json missing: run `make sampler` first", file=sys.stderr)
            return 2
        d = json.loads((SDIR / "study.json").read_text())
        res = {tuple(k.split("|")): v for k, v in d["fft"].items()}
        cm = {tuple(k.split("|")): v for k, v in d["cm"].items()}
        label = d["label"]
    else:
        corners = all_corners(spec) if a.all else short_corners(spec)
        res = run_study(spec, sizes, corners, sw)
        mc = a.mc if a.mc is not None else spec["montecarlo"]["short_samples"]
        # the mismatch Monte Carlo of the CM step runs at the short-form corners (as the op-amps' offset
        # MC runs at its one corner): 24 transients a deck; --cm-all takes every corner run
        cm = cm_study(spec, sizes, corners if a.cm_all else short_corners(spec), mc, sw)
        label = f"{len(corners)} corners"
        save_json(label, sizes, res, cm, seconds=time.time() - t0)
    lay_st, post = {}, {}
    pfile = SDIR / "post.json"
    if a.post:
        lay_st = layout_cells(spec, sizes, sw)
        post = post_study(spec, sizes, post_corners(spec), lay_st, sw)
        save_json(None, sizes, None, None, lay_st, post)
    elif pfile.exists():
        d = json.loads(pfile.read_text())
        lay_st = d["layout"]
        post = {tuple(k.split("|")): v for k, v in d["post"].items()}
    ktc = []
    kfile = SDIR / "ktc.json"
    if a.ktc:
        ktc = [ktc_static(spec, sizes, s) for s in sw]
        save_json(None, sizes, None, None, ktc=ktc)
    elif kfile.exists():
        ktc = json.loads(kfile.read_text())
    rows = table_rows(spec, res, cm, post)
    write_report(spec, sizes, res, cm, label)
    write_csv(rows, SDIR / "figures")
    text = report_text(spec, sizes, label, rows, lay_st, post, ktc)
    (SDIR / "figures" / "sampler.md").write_text(text)
    print(text)
    print(f"{time.time() - t0:.0f} s", file=sys.stderr)
    return 1 if any(not r["pass"] for r in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
