"""Verilog-A behavioural op-amp (models/opamp.va) fitted to the transistor level and checked against it.

Flow per topology, all at tt/27 C/1.8 V:
  1. run the benches (loopgain, step, outrange, offset, op, noise) on the transistor netlist;
  2. `fit` turns those measured figures into the model's parameters (never typed by hand):
       a0          from dc_gain
       fp1, fp2    the two-pole loop with |T| = 1 at gbw and phase 180 - pm there (solved exactly, so the
                   fitted poles include the 2 pF load the benches use; the model is valid at that load);
       fp3         = fp2 (a repeated pole) when pm < PM_TWO_POLE, so that an unstable loop (pm <= 0) fits
       sr_rise/fall  slew_rise / slew_fall, then corrected by a few model step runs (`refine_slew`): the
                   bench's 10-90 % slew includes the linear tail, so the limit current must sit above it
       out_lo/hi   directly (the model's tanh clip halves its gain exactly there)
       vos, vzero  offset_sys; vzero = vcm + vos
       en2, kf, af white + 1/f^af through noise_1k, noise_1M, noise_10M
       iq          i_amp
  3. OpenVAF compiles the model to build/models/opamp.osdi; a wrapper `.subckt opamp_<t>` (file
     opamp_<t>_va.spice) holds an N-device and its `.model`;
  4. the SAME bench decks (fullrate/benches.py, unchanged) run on the wrapper; the OSDI library is loaded
     by an `osdi` line appended to each model deck directory's .spiceinit (the templates cannot take a
     `pre_osdi` line);
  5. `compare` gives per figure: transistor, model, error, tolerance, PASS/FAIL; reports/vamodel.md.

Entry points: `python -m fullrate.vamodel [a b c]`; `fit(measured, vcm)`; `compile_model()`;
`write_wrapper()`; `measure()`; `compare()`; `run()`.
"""
from __future__ import annotations

import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from scipy.optimize import brentq

from . import BUILD, REPORTS, ROOT, benches, sim
from . import spec as specmod
from .provenance import block as provenance

VA = ROOT / "models" / "opamp.va"
MODULE = "opamp_beh"
TT = {"process": "tt", "temp": 27.0, "vdd": 1.8}
BENCHES = ["loopgain", "step", "outrange", "offset", "op", "noise"]

# Stated tolerances, fixed before comparing: (kind, value); abs in the figure's unit, rel as a fraction.
TOL = {
    "dc_gain": ("abs", 0.5),        # dB
    "gbw": ("rel", 0.05),
    "pm": ("abs", 3.0),             # deg
    "slew": ("rel", 0.10),
    "slew_rise": ("rel", 0.10),
    "slew_fall": ("rel", 0.10),
    "settle": ("rel", 0.30),        # depends on poles/zeros beyond the two fitted: loose, on purpose
    "out_lo": ("abs", 0.03),        # V
    "out_hi": ("abs", 0.03),
    "out_range": ("abs", 0.05),
    "offset_sys": ("abs", 0.05),    # mV
    "i_amp": ("rel", 0.02),
    "noise_1k": ("rel", 0.10),
    "noise_1M": ("rel", 0.10),
    "noise_10M": ("rel", 0.30),     # the transistor's noise rises near the GBW; the model's is flat
    "noise_int": ("rel", 0.20),
}
UNITS = {"dc_gain": "dB", "gbw": "MHz", "pm": "deg", "slew": "V/us", "slew_rise": "V/us", "slew_fall": "V/us",
         "settle": "ns", "out_lo": "V", "out_hi": "V", "out_range": "V", "offset_sys": "mV", "i_amp": "uA",
         "noise_1k": "nV/rtHz", "noise_1M": "nV/rtHz", "noise_10M": "nV/rtHz", "noise_int": "uVrms"}
# figures fit() needs
NEEDED = ["dc_gain", "gbw", "pm", "slew_rise", "slew_fall", "out_lo", "out_hi", "offset_sys", "i_amp",
          "noise_1k", "noise_1M"]
SLEW_ITERS = 4
# figures the fit targets (their rows show that the model reproduces them through the benches); the
# others are predictions the fit never saw
FITTED = set(NEEDED) | {"noise_10M"}


class FitError(ValueError):
    pass


# ---------------------------------------------------------------- fit
def two_poles(a0: float, fu: float, pm_deg: float, n: int = 1) -> tuple[float, float]:
    """Poles (Hz) of A0/((1+s/p1)(1+s/p2)^n) with |T(fu)| = 1 and phase -(180 - pm) at fu; p1 < p2.
    n = 1 covers 0 < pm < 90; n = 2 (a repeated non-dominant pole) also pm <= 0 (an unstable buffer)."""
    th = math.radians(180.0 - pm_deg)
    if not (0 < th < (n + 1) * math.pi / 2):
        raise FitError(f"phase margin {pm_deg} deg outside what {n + 1} poles give")

    def f(beta):  # beta = atan(fu/p2) per non-dominant pole; the dominant pole takes the rest of the phase
        a = math.tan(th - n * beta)
        return math.log(1 + a * a) + n * math.log(1 + math.tan(beta) ** 2) - 2 * math.log(a0)

    lo = max(0.0, (th - math.pi / 2) / n) + 1e-12
    hi = min(th / (n + 1), math.pi / 2 - 1e-9)     # at hi the dominant pole's phase equals one other's
    if not (lo < hi) or f(lo) * f(hi) > 0:
        raise FitError(f"no {n + 1}-pole loop with A0={a0:.4g}, GBW={fu:.4g} Hz, PM={pm_deg:.3g} deg")
    beta = brentq(f, lo, hi, xtol=1e-14)
    return fu / math.tan(th - n * beta), fu / math.tan(beta)


PM_TWO_POLE = 10.0   # deg: below this the loop is fitted with a repeated non-dominant pole


def fit_noise(n1k: float, n1m: float, n10m: float | None) -> tuple[float, float, float]:
    """(en2 V^2/Hz, kf, af) of en2 + kf/f^af through the spot densities (nV/rtHz) at 1 kHz, 1 MHz and,
    when given and consistent, 10 MHz; else af = 1 through the first two."""
    f1, f2, f3 = 1e3, 1e6, 1e7
    s1, s2 = (n1k * 1e-9) ** 2, (n1m * 1e-9) ** 2
    if n10m is not None and math.isfinite(n10m) and s1 > s2:
        s3 = (n10m * 1e-9) ** 2

        def af_of(e):
            return math.log((s1 - e) / (s2 - e)) / math.log(f2 / f1)

        def g(e):
            return e + (s2 - e) * (f2 / f3) ** af_of(e) - s3

        hi = min(s3, s2) * (1 - 1e-9)
        if s3 < s2 and g(0.0) < 0 < g(hi):
            e = brentq(g, 0.0, hi, xtol=1e-30, rtol=1e-12)
            af = af_of(e)
            return e, (s2 - e) * f2 ** af, af
    kf = max(0.0, (s1 - s2) / (1 / f1 - 1 / f2))
    return max(0.0, s2 - kf / f2), kf, 1.0


def fit(measured: dict, vcm: float) -> dict:
    """Model parameters (SI units) from a dict of measured figures in the table's units."""
    miss = [k for k in NEEDED if measured.get(k) is None or not math.isfinite(measured[k])]
    if miss:
        raise FitError("measured figures missing: " + ", ".join(miss))
    m = measured
    a0 = 10 ** (m["dc_gain"] / 20)
    n2 = 1 if m["pm"] >= PM_TWO_POLE else 2
    fp1, fp2 = two_poles(a0, m["gbw"] * 1e6, m["pm"], n2)
    vos = m["offset_sys"] * 1e-3
    en2, kf, af = fit_noise(m["noise_1k"], m["noise_1M"], m.get("noise_10M"))
    return {"a0": a0, "fp1": fp1, "fp2": fp2, "fp3": fp2 if n2 == 2 else 0.0, "fz": 0.0,
            "sr_rise": m["slew_rise"] * 1e6, "sr_fall": m["slew_fall"] * 1e6,
            "out_lo": m["out_lo"], "out_hi": m["out_hi"], "vzero": vcm + vos, "vos": vos,
            "en2": en2, "kf": kf, "af": af, "iq": m["i_amp"] * 1e-6}


# ---------------------------------------------------------------- build
FORBIDDEN = ["transition", "absdelay", "$bound_step", "slew(", "last_crossing", "@(", "$abstime"]


def not_smooth(text: str) -> list[str]:
    """Constructs the project bans in models (event- or time-step-driven), found outside comments."""
    code = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    code = re.sub(r"//[^\n]*", " ", code)
    return [f for f in FORBIDDEN if f in code]


def compile_model(out: Path | None = None, va: Path = VA) -> Path:
    bad = not_smooth(Path(va).read_text())
    if bad:
        raise ValueError(f"{va}: not smooth: {', '.join(bad)}")
    out = Path(out or BUILD / "models" / "opamp.osdi")
    out.parent.mkdir(parents=True, exist_ok=True)
    exe = sim.require("openvaf")
    p = subprocess.run([exe, str(va), "-o", str(out)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if p.returncode != 0 or not out.exists():
        raise RuntimeError(f"openvaf failed on {va}: {(p.stdout + p.stderr).strip()[-400:]}")
    return out


def write_wrapper(topo: str, params: dict, path: Path) -> Path:
    """`.subckt opamp_<t>` (the benches' name) around one N-device of model opamp_<t>_va."""
    name = f"opamp_{topo}_va"
    plist = " ".join(f"{k}={v:.9g}" for k, v in params.items())
    text = (f"* behavioural model of opamp_{topo} ({MODULE}, models/opamp.va), fitted by fullrate/vamodel.py\n"
            f"* needs the OSDI library loaded (pre_osdi / osdi) before the circuit is parsed\n"
            f".subckt opamp_{topo} inp inn out vdd vss\n"
            f"N1 inp inn out vdd vss {name}\n"
            f".ends opamp_{topo}\n"
            f".model {name} {MODULE} {plist}\n")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ---------------------------------------------------------------- run
def jobs_for(spec: dict, topo: str, netlist: Path, outdir: Path, benches_: list[str],
             osdi: Path | None = None) -> list[sim.Job]:
    js = benches.build_jobs(spec, topo, netlist, [TT], outdir, None, benches_)
    # build_jobs adds the open-loop cross-check at tt whenever loopgain runs; no figure here needs it
    js = [j for j in js if not j.name.endswith(" " + benches.CROSSCHECK)]
    if osdi is not None:
        # the bench templates have no hook for pre_osdi: load the library from each deck dir's .spiceinit
        for d in {j.deck.parent for j in js}:
            si = d / ".spiceinit"
            line = f"osdi {Path(osdi).resolve()}\n"
            if line not in si.read_text():
                si.write_text(si.read_text() + line)
    return js


def figures(spec: dict, topo: str, results: dict) -> tuple[dict, dict]:
    """({figure: value or None}, {figure: error}) at tt from benches.collect."""
    vals, errs = {}, {}
    for r in benches.collect(spec, topo, results):
        vals[r["figure"]] = r["value"]
        if not r["ok"]:
            errs[r["figure"]] = r["error"]
    return vals, errs


def measure(spec: dict, nets: dict[str, Path], outdir: Path, osdi: Path | None = None,
            benches_: list[str] | None = None, quiet: bool = True) -> dict[str, tuple[dict, dict]]:
    """Run the benches for every topology in nets in one parallel batch; {topo: (values, errors)}."""
    jobs = []
    for t, n in nets.items():
        jobs += jobs_for(spec, t, n, outdir, benches_ or BENCHES, osdi)
    res = sim.run_all(jobs, quiet=quiet)
    return {t: figures(spec, t, res) for t in nets}


def refine_slew(spec: dict, params: dict[str, dict], target: dict[str, dict], osdi: Path, outdir: Path,
                iters: int = SLEW_ITERS, tol: float = 0.02) -> dict[str, list]:
    """Scale each edge's slew limit by target/model until the step bench agrees within tol."""
    hist = {t: [] for t in params}
    todo = set(params)
    for i in range(iters):
        nets = {t: write_wrapper(t, params[t], outdir / f"it{i}" / f"opamp_{t}_va.spice") for t in todo}
        got = measure(spec, nets, outdir / f"it{i}", osdi, ["step"])
        for t in sorted(todo):
            vals = got[t][0]
            done = True
            for edge in ("rise", "fall"):
                mv, tv = vals.get(f"slew_{edge}"), target[t][f"slew_{edge}"]
                hist[t].append((i, edge, params[t][f"sr_{edge}"], mv))
                if mv is None or mv <= 0:
                    done = False
                    continue
                if abs(mv / tv - 1) > tol:
                    done = False
                    # bounded step: near the linear limit the model's slew barely follows the limit current
                    params[t][f"sr_{edge}"] *= min(4.0, max(0.25, tv / mv))
            if done:
                todo.discard(t)
        if not todo:
            break
    return hist


def compare(trans: dict, model: dict, figs: list[str] | None = None) -> list[dict]:
    rows = []
    for f in figs or list(TOL):
        kind, tol = TOL[f]
        tv, mv = trans.get(f), model.get(f)
        if tv is None or mv is None or not (math.isfinite(tv) and math.isfinite(mv)):
            rows.append({"figure": f, "unit": UNITS[f], "trans": tv, "model": mv, "err": None, "kind": kind,
                         "tol": tol, "pass": False})
            continue
        err = mv - tv if kind == "abs" else (mv - tv) / abs(tv) if tv else math.inf
        rows.append({"figure": f, "unit": UNITS[f], "trans": tv, "model": mv, "err": err, "kind": kind,
                     "tol": tol, "pass": abs(err) <= tol})
    return rows


def _rel(p: Path) -> str:
    p = Path(p).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def _f(v):
    if v is None:
        return "—"
    return f"{v:.4g}"


def write_report(spec: dict, out: dict, path: Path | None = None) -> Path:
    path = Path(path or REPORTS / "vamodel.md")
    L = ["# Verilog-A op-amp model against the transistor level (tt/27 C/1.8 V)", "",
         provenance(spec), "",
         "Model `models/opamp.va` (module `opamp_beh`, compiled by OpenVAF), parameters fitted by "
         "`fullrate/vamodel.py` from the transistor-level bench figures (none typed). The same bench decks "
         "(fullrate/benches.py) ran on both. Error = model - transistor (abs) or (model - transistor)/transistor "
         "(rel). Two-pole fit (a repeated second pole when pm < 10 deg) at the benches' 2 pF load: gain margin, "
         "pole-zero doublets and behaviour at other loads are not modelled. Role: `fitted` figures were fit targets (the row checks that the model, the fit and the "
         "benches agree); `predicted` figures were never given to the fit.", ""]
    for t, o in out.items():
        rows = o["rows"]
        nf = sum(not r["pass"] for r in rows)
        L += [f"## opamp_{t}: {'all within tolerance' if nf == 0 else f'{nf} figure(s) outside tolerance'}", "",
              f"netlist `{o['netlist']}`", "",
              "| figure | role | unit | transistor | model | error | tolerance | result |",
              "|---|---|---|---|---|---|---|---|"]
        for r in rows:
            if r["err"] is None:
                e = "—"
            else:
                e = f"{r['err']:+.3g}" if r["kind"] == "abs" else f"{100 * r['err']:+.2f} %"
            tol = f"± {r['tol']:g}" if r["kind"] == "abs" else f"± {100 * r['tol']:g} %"
            role = "fitted" if r["figure"] in FITTED else "predicted"
            L.append(f"| {r['figure']} | {role} | {r['unit']} | {_f(r['trans'])} | {_f(r['model'])} | {e} | {tol} | "
                     f"{'PASS' if r['pass'] else '**FAIL**'} |")
        L += ["", "Fitted parameters: " + ", ".join(f"{k}={v:.4g}" for k, v in o["params"].items()), ""]
        if o.get("errors"):
            L += ["Bench errors: " + "; ".join(f"{k}: {v}" for k, v in sorted(o["errors"].items())), ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


def run(spec: dict, nets: dict[str, Path], outdir: Path, report: Path | None = None,
        override: dict | None = None, trans: dict | None = None, log=print) -> dict:
    """Transistor benches -> fit (figures in `override` replace measured ones before the fit: the planted
    fault hook) -> model benches -> error table. Returns {topo: {params, trans, model, rows, ...}}.
    `trans` (a previous run's measure() result) skips the transistor benches."""
    t0 = time.time()
    osdi = compile_model(outdir / "opamp.osdi")
    if trans is None:
        trans = measure(spec, nets, outdir / "trans")
        log(f"transistor benches: {time.time() - t0:.1f} s")
    # the model's zero point is the benches' own common mode (the transistor figures were measured there)
    from .benches import bench_vcm
    params, target = {}, {}
    for t in nets:
        m = dict(trans[t][0])
        m.update((override or {}).get(t, {}))
        target[t] = m
        params[t] = fit(m, bench_vcm(spec, t))
    t1 = time.time()
    hist = refine_slew(spec, params, target, osdi, outdir / "slew")
    log(f"slew refinement: {time.time() - t1:.1f} s")
    t2 = time.time()
    wr = {t: write_wrapper(t, params[t], outdir / "model" / f"opamp_{t}_va.spice") for t in nets}
    model = measure(spec, wr, outdir / "model", osdi)
    log(f"model benches: {time.time() - t2:.1f} s")
    out = {}
    for t in nets:
        rows = compare(trans[t][0], model[t][0])
        errs = {f"transistor {k}": v for k, v in trans[t][1].items() if k in TOL}
        errs.update({f"model {k}": v for k, v in model[t][1].items() if k in TOL})
        out[t] = {"params": params[t], "trans": trans[t][0], "model": model[t][0], "rows": rows, "raw": trans[t],
                  "netlist": _rel(nets[t]), "wrapper": wr[t], "slew_hist": hist[t], "errors": errs}
    if report is not None:
        write_report(spec, out, report)
    log(f"total: {time.time() - t0:.1f} s")
    return out


def main(argv: list[str] | None = None) -> int:
    topos = (argv if argv is not None else sys.argv[1:]) or ["a", "b", "c"]
    spec = specmod.load()
    nets = {t: BUILD / "netlists" / f"opamp_{t}.spice" for t in topos}
    missing = [str(p) for p in nets.values() if not p.exists()]
    if missing:
        print("netlists missing (run `python -m fullrate design`): " + " ".join(missing), file=sys.stderr)
        return 2
    outdir = BUILD / "vamodel"
    if outdir.exists():
        shutil.rmtree(outdir)
    # the installed library the issue asks for: build/models/opamp.osdi
    compile_model(BUILD / "models" / "opamp.osdi")
    out = run(spec, nets, outdir, REPORTS / "vamodel.md", log=lambda s: print(f"[vamodel] {s}", file=sys.stderr))
    for t, o in out.items():
        bad = [r["figure"] for r in o["rows"] if not r["pass"]]
        print(f"opamp_{t}: " + ("all within tolerance" if not bad else "outside tolerance: " + ", ".join(bad)))
    return 0 if all(r["pass"] for o in out.values() for r in o["rows"]) else 1


if __name__ == "__main__":
    sys.exit(main())
