"""Op-amp benches: render one ngspice deck per topology x corner x bench, and turn the decks' RESULT lines
into figure rows.

Each deck prints `RESULT key value` lines and `RESULT done 1` last. A measurement that fails prints
nothing for its key, so `collect` gives that figure a row with value None and ok False naming the deck;
a deck that fails altogether gives such a row for every figure it owns. `ok` means "measured", not
"meets the limit" (that is fullrate/check.py's job).

Methods (stated in each deck too):
  loopgain  Tian's probe in the closed unity-gain loop, 2 pF load.
  openloop  plain open-loop AC with a 1 MH / 1 F loop break; rendered only at tt/27 C/1.8 V as the
            cross-check of loopgain (rows ol_*, and *_diff = loopgain - openloop).
  psrr      PSRR+/- closed loop (ratio of out/vin to out/vsupply); CMRR with the inductor break.
  noise     .noise of the buffer, input-referred; integral over 1 Hz .. NOISE_FMAX.
  step      unity gain, 2 pF, 0.5 V step vcm-0.25 -> vcm+0.25 and back.
  icmr      follower DC sweep 0..VDD; in range where |out-in| < ICMR_ERR and M1, M2, M3 saturated.
  outrange  open-loop DC transfer (differential sweep at vcm); gain = d out / d vid; the range is the
            output span where the gain stays above half its peak.
  startup   supply ramp 0 -> VDD in 100 us, with the start-up device and, in the same deck, a copy of
            the netlist without MS3 (made here, under build/).
  op        supply currents (i_amp = all current from vdd, bias included).
  offset    systematic offset at every corner; with mc_samples, a separate deck 'offset_mc' at the
            Monte-Carlo corner (tt/27 C/1.8 V) on the `_mm` section. sigma and its 95 % chi-square
            confidence interval are computed here from the samples. No MC when that corner is not in
            the list given to build_jobs.
Each build_jobs call snapshots the netlist into outdir and the decks include the snapshot.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from . import sim
from .netlist import render
from .spec import corner_name

BENCH_NAMES = ["op", "loopgain", "psrr", "noise", "step", "icmr", "outrange", "startup", "offset"]
# benches rendered once, not at every corner
CROSSCHECK = "openloop"      # at the tt/27 C/1.8 V corner only
MC_BENCH = "offset_mc"       # at the Monte-Carlo corner only, when mc_samples is given

NOISE_FMAX = 25e6            # Hz: the hold path's band (fs/2)
NOISE_PPD = 40               # points per decade from 1 Hz: 1 kHz, 1 MHz, 10 MHz fall on grid points
NOISE_SPOTS = [("noise_1k", 1e3), ("noise_1M", 1e6), ("noise_10M", 1e7)]
ICMR_ERR = 0.010             # V: |out - in| allowed in the follower for the ICMR
STARTUP_RAMP = 100e-6       # s, supply ramp 0 -> VDD
STARTUP_STOP = 150e-6
STARTUP_MAXSTEP = 200e-9    # s, the start-up transient's maximum step
STEP_TEND = 1020e-9         # s, the step bench's transient: two 500 ns edge windows after 20 ns
STEP_MAXSTEP = 50e-12       # s, its maximum step
# the transient benches (template -> tstop, maximum step): each stops after sim.tran_budget timepoints
TRAN = {"step": (STEP_TEND, STEP_MAXSTEP), "mc_step": (STEP_TEND, STEP_MAXSTEP), "plot_step": (STEP_TEND, STEP_MAXSTEP),
        "startup": (STARTUP_STOP, STARTUP_MAXSTEP), "plot_startup": (STARTUP_STOP, STARTUP_MAXSTEP)}
STARTUP_TOL = 0.10           # start-up passes when the bias is within 10 % of its op value
OUTR_POINTS = 1500           # fine-sweep points over the output's transition
STEP = 0.5                   # V
SETTLE_TOL = 1e-3            # of the step

# figure -> (bench, RESULT key); the deck prints the figure already in the table's unit
FIGURES = {
    "dc_gain": ("loopgain", "dc_gain"),          # dB
    "gbw": ("loopgain", "gbw"),                  # MHz
    "pm": ("loopgain", "pm"),                    # deg
    "gain_margin": ("loopgain", "gain_margin"),  # dB (inf when the phase never reaches -180 deg)
    "ugf_last": ("loopgain", "ugf_last"),        # MHz, last 0 dB crossing (gbw is the first)
    "pm_last": ("loopgain", "pm_last"),          # deg, at the last crossing
    "n_cross": ("loopgain", "n_cross"),          # 0 dB crossings up to 10 GHz; pm fails when > 1
    "out_range": ("outrange", "out_range"),      # V
    "out_lo": ("outrange", "out_lo"),
    "out_hi": ("outrange", "out_hi"),
    "slew": ("step", "slew"),                    # V/us, slower edge
    "slew_rise": ("step", "slew_rise"),
    "slew_fall": ("step", "slew_fall"),
    "settle": ("step", "settle"),                # ns, slower edge
    "settle_rise": ("step", "settle_rise"),
    "settle_fall": ("step", "settle_fall"),
    "offset_sys": ("offset", "offset_sys"),      # mV
    "i_amp": ("op", "i_amp"),                    # uA, total from vdd incl. bias
    "i_stages": ("op", "i_stages"),
    "i_bias": ("op", "i_bias"),
    "psrr_p": ("psrr", "psrr_p"),                # dB at 1 Hz
    "psrr_n": ("psrr", "psrr_n"),
    "cmrr": ("psrr", "cmrr"),
    "psrr_p_1M": ("psrr", "psrr_p_1M"),
    "psrr_n_1M": ("psrr", "psrr_n_1M"),
    "cmrr_1M": ("psrr", "cmrr_1M"),
    "noise_1k": ("noise", "noise_1k"),           # nV/rtHz
    "noise_1M": ("noise", "noise_1M"),
    "noise_10M": ("noise", "noise_10M"),
    "noise_int": ("noise", "noise_int"),         # uVrms, 1 Hz .. 25 MHz
    "icmr_lo": ("icmr", "icmr_lo"),              # V
    "icmr_hi": ("icmr", "icmr_hi"),
    "step_in_icmr": ("", ""),                    # 1 when the step bench's levels lie inside this corner's ICMR
    "startup_ok": ("startup", "startup_ok"),     # 1/0
    "i_bias_startup": ("startup", "i_bias_end"),
    "i_startup_branch": ("startup", "i_ms3_end"),
    "i_startup_standing": ("startup", "i_su_standing_op"),  # uA through MS1/MS2 once running
    "t_start": ("startup", "t_start_us"),        # us to 90 % of the op bias current
    "startup_off_ok": ("startup", "off_started"),  # 1 = started even without MS3 (MS3 not needed here)
}
CROSS_FIGURES = ["dc_gain", "gbw", "pm"]
MC_CORNER = {"process": "tt", "temp": 27.0, "vdd": 1.8}


def _is(c: dict, ref: dict) -> bool:
    return c["process"] == ref["process"] and float(c["temp"]) == ref["temp"] and abs(c["vdd"] - ref["vdd"]) < 1e-9


def job_name(topo: str, corner: str, bench: str) -> str:
    return f"opamp_{topo} {corner} {bench}"


def without_startup(netlist: Path, topo: str, out: Path) -> Path:
    """A copy of the op-amp netlist with the start-up device MS3 removed and the subckt renamed, so that
    one deck can hold both. Made by the bench, never in cells/."""
    text = netlist.read_text()
    lines = [ln for ln in text.splitlines() if not re.match(r"(?i)^\s*xms3\s", ln)]
    if len(lines) != len(text.splitlines()) - 1:
        raise ValueError(f"{netlist}: expected exactly one XMS3 line")
    new = "\n".join(lines) + "\n"
    name = f"opamp_{topo}"
    new = re.sub(rf"(?im)^(\.subckt|\.ends)\s+{name}\b", rf"\1 {name}_nosu", new)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(new)
    return out


def bench_vcm(spec: dict, topo: str | None = None) -> float:
    """The op-amp benches' input common mode, one value for every corner (never per corner): design.c's
    vcm_bench for (c) when given, design.a's (design.b's) for (a) ((b)) when given, else design.vcm_bench,
    else design.vcm (reasons in spec/frontend.yaml)."""
    d = spec["design"]
    if topo in ("a", "b") and "vcm_bench" in (d.get(topo) or {}):
        return float(d[topo]["vcm_bench"])
    if topo == "c" and "vcm_bench" in (d.get("c") or {}):
        return float(d["c"]["vcm_bench"])
    return float(d.get("vcm_bench", d["vcm"]))


def budget(template: str) -> int | None:
    """Timepoint budget of a bench template's transient (None: the bench has none)."""
    return sim.tran_budget(*TRAN[template]) if template in TRAN else None


def _ctx(spec: dict, topo: str, netlist: Path, corner: dict, label: str) -> dict:
    d = spec["design"]
    vcm = bench_vcm(spec, topo)
    return dict(label=label, lib=sim.lib_line(corner["process"]), temp=corner["temp"], vdd=corner["vdd"],
                netlist=str(Path(netlist).resolve()), subckt=f"opamp_{topo}", cl=spec["load"]["cl"],
                vcm=vcm, nmos=d["nmos"], pmos=d["pmos"], seed=spec["seed"], mc_samples=0,
                lo=vcm - STEP / 2, hi=vcm + STEP / 2, step=STEP, settle_tol=SETTLE_TOL,
                fine_points=OUTR_POINTS, icmr_err=ICMR_ERR,
                fmax=NOISE_FMAX, ppd=NOISE_PPD,
                noise_spots=[(k, f, round(NOISE_PPD * math.log10(f))) for k, f in NOISE_SPOTS],
                startup_tol=STARTUP_TOL, tramp=STARTUP_RAMP, tstop=STARTUP_STOP, startup_maxstep=STARTUP_MAXSTEP,
                tend=STEP_TEND, step_maxstep=STEP_MAXSTEP, step_budget=budget("step"),
                startup_budget=budget("startup"))


def build_jobs(spec: dict, topo: str, netlist: Path, corners: list[dict], outdir: Path,
               mc_samples: int | None, benches: list[str] | None = None) -> list[sim.Job]:
    """One deck per corner x bench (benches defaults to BENCH_NAMES; 'openloop' at tt/27 C/1.8 V and
    'offset_mc' at the MC corner are added when that corner is in the list)."""
    benches = list(BENCH_NAMES if benches is None else benches)
    jobs = []
    # the decks include a snapshot of the netlist, so a netlist regenerated while they run cannot give
    # decks of one run different circuits
    snap = Path(outdir) / f"opamp_{topo}" / f"opamp_{topo}.spice"
    snap.parent.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    if not snap.exists() or snap.read_text() != text:
        snap.write_text(text)
    netlist = snap
    nosu = None
    for c in corners:
        cn = corner_name(c)
        d = sim.prepare_dir(Path(outdir) / f"opamp_{topo}" / cn)
        todo = [b for b in benches if b not in (CROSSCHECK, MC_BENCH)]
        if _is(c, MC_CORNER):
            if CROSSCHECK in benches or "loopgain" in benches:
                todo.append(CROSSCHECK)
            if mc_samples:
                todo.append(MC_BENCH)
        for b in todo:
            name = job_name(topo, cn, b)
            ctx = _ctx(spec, topo, netlist, c, name)
            tmpl = b
            if b == MC_BENCH:
                tmpl = "offset"
                ctx.update(lib=sim.lib_line(c["process"], mismatch=True), mc_samples=int(mc_samples))
            if b == "startup":
                if nosu is None:
                    nosu = without_startup(netlist, topo, Path(outdir) / f"opamp_{topo}" / "opamp_nosu.spice")
                ctx["netlist_nosu"] = str(nosu.resolve())
            deck = d / f"{b}.spice"
            render(f"benches/{tmpl}.spice.j2", deck, **ctx)
            jobs.append(sim.Job(name=name, deck=deck, budget=budget(tmpl), label=name))
    return jobs


def sigma_ci(samples: list[float], conf: float = 0.95) -> tuple[float, float, float, float]:
    """Mean, sample standard deviation and its two-sided chi-square confidence interval."""
    from scipy.stats import chi2
    n = len(samples)
    if n < 2:
        raise ValueError("need at least two samples")
    mean = sum(samples) / n
    s = math.sqrt(sum((x - mean) ** 2 for x in samples) / (n - 1))
    a = 1.0 - conf
    lo = s * math.sqrt((n - 1) / chi2.ppf(1 - a / 2, n - 1))
    hi = s * math.sqrt((n - 1) / chi2.ppf(a / 2, n - 1))
    return mean, s, lo, hi


def _row(topo, corner, figure, value, deck, ok, error=""):
    return {"topology": topo, "corner": corner, "figure": figure, "value": value, "deck": deck, "ok": ok,
            "error": error}


def collect(spec: dict, topo: str, results: dict[str, sim.Result]) -> list[dict]:
    """Rows {topology, corner, figure, value, deck, ok, error} for every deck of this topology found in
    results (job names as made by build_jobs)."""
    rows = []
    prefix = f"opamp_{topo} "
    by_corner: dict[str, dict[str, tuple[str, sim.Result]]] = {}
    for name, r in results.items():
        if not name.startswith(prefix):
            continue
        _, cn, bench = name.split(" ")
        by_corner.setdefault(cn, {})[bench] = (name, r)
    for cn in sorted(by_corner):
        decks = by_corner[cn]

        def get(bench, key):
            """(value, deck, error): value None when the deck or the measurement failed."""
            name, r = decks[bench]
            if not r.ok:
                return None, name, f"deck failed: {r.error}"
            v = r.values.get(key)
            if v is None or not math.isfinite(v):
                return None, name, f"measurement {key} missing"
            return v, name, ""

        for fig, (bench, key) in FIGURES.items():
            if fig == "step_in_icmr":
                if "icmr" in decks and "step" in decks:
                    lo, dk, e1 = get("icmr", "icmr_lo")
                    hi, _, e2 = get("icmr", "icmr_hi")
                    v = None if lo is None or hi is None else float(
                        lo <= bench_vcm(spec, topo) - STEP / 2 and bench_vcm(spec, topo) + STEP / 2 <= hi)
                    rows.append(_row(topo, cn, fig, v, dk, v is not None, e1 or e2))
                continue
            if bench not in decks:
                continue
            v, deck, err = get(bench, key)
            if fig == "pm" and v is not None:
                # a loop that crosses 0 dB more than once has no single phase margin: the row fails
                nc, _, e2 = get(bench, "n_cross")
                if nc is None:
                    v, err = None, f"PM {v:.1f} deg not trusted: 0 dB crossing count missing ({e2})"
                elif nc > 1:
                    f1, _, _ = get(bench, "gbw")
                    f2, _, _ = get(bench, "ugf_last")
                    v, err = None, (f"loop crosses 0 dB {int(nc)} times (first {f1 or float('nan'):.1f} MHz, "
                                    f"last {f2 or float('nan'):.1f} MHz); PM {v:.1f} deg at the first")
            if fig == "gain_margin" and v is None and not err.startswith("deck failed"):
                # no -180 deg crossing up to 10 GHz: unbounded gain margin, if the phase was measured
                ph, _, e2 = get(bench, "phase_min")
                if ph is not None and ph > -180:
                    v, err = math.inf, ""
            rows.append(_row(topo, cn, fig, v, deck, v is not None, err))
        if CROSSCHECK in decks:
            for fig in CROSS_FIGURES:
                v, deck, err = get(CROSSCHECK, fig)
                rows.append(_row(topo, cn, f"ol_{fig}", v, deck, v is not None, err))
                if "loopgain" in decks:
                    lv, _, lerr = get("loopgain", fig)
                    d = (lv - v) if (lv is not None and v is not None) else None
                    rows.append(_row(topo, cn, f"{fig}_diff", d, deck, d is not None, err or lerr))
        if MC_BENCH in decks:
            name, r = decks[MC_BENCH]
            n = int(r.values.get("mc_samples", 0)) if r.ok else 0
            xs = [r.values.get(f"os_{i}") for i in range(n)]
            good = [x for x in xs if x is not None and math.isfinite(x)]
            if not r.ok:
                err = f"deck failed: {r.error}"
            elif n < 2 or len(good) != n:
                err = f"{n - len(good)} of {n} Monte-Carlo samples missing"
            else:
                err = ""
            if err:
                for fig in ("offset_sigma", "offset_sigma_lo95", "offset_sigma_hi95", "offset_mc_mean", "mc_n"):
                    rows.append(_row(topo, cn, fig, None, name, False, err))
            else:
                mean, s, lo, hi = sigma_ci(good)
                for fig, v in (("offset_sigma", s), ("offset_sigma_lo95", lo), ("offset_sigma_hi95", hi),
                               ("offset_mc_mean", mean), ("mc_n", float(n))):
                    rows.append(_row(topo, cn, fig, v, name, True))
    return rows
