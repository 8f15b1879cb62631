"""Second measurement of every op-amp table row (issue 26): another bench or method, its own deck and its
own post-processing, held to a stated band that a factor of 2, a swapped edge or sign, or a minimum
reported for a maximum breaks. Runs at the short-form corners (tt and the two extremes) of whatever corner
list the run has; the offset rows at the Monte-Carlo corner (tt), where the offset row is measured.

Row        first figure (the table's bench)        second figure (this module)                band
dc_gain    loop-gain probe (Tian), ngspice meas     loop broken by 1 MH / 1 uF at inn, wrdata   +-0.1 dB
                                                    of A = -v(out)/v(inn), numpy here
gbw        probe                                    the break, raw                             loading +-1 %
           probe                                    .pz: DC gain x dominant pole               ratio 0.75..1.5
pm         probe                                    the break, raw                             loading +-0.5 deg
gain_margin probe                                   the break, raw                             loading +-0.5 dB
out_range  open-loop DC sweep (out_lo, out_hi)      inverting gain -1, op + AC point per step  +-2 mV per end
slew       step bench 10-90 % times (meas), each    the same waveform from xc_step written     +-1 %
           edge, and the slower edge                out, 10-90 % times scanned here
           step bench, rising edge                  peak of ngspice's deriv over the 10-90 %   ratio 1.0..1.1
                                                    span (the rise slews: a plateau)
           step bench, falling edge                 the same peak                              ratio >= 0.98
settle     step bench .measure, each edge and the   the written waveform scanned here          +-0.05 ns
           later edge
offset     offset Monte Carlo (64 samples)          the MC loop-gain decks, same seeds         +-0.01 mV a
                                                                                               sample
           offset Monte Carlo sigma                 Pelgrom: kit's sw_mm_vth0 / sqrt(W L m)    ratio 1/1.5..1.5
i_amp      -i(vdd) at the operating point           mean supply current of a quiet transient   +-0.5 %

Why the probe's and the break's PM differ: the probe keeps the loop closed, so the output also drives the
gate of the inverting input (M1's gate-source and gate-drain capacitance: the load and the feedforward the
input pair keeps); the break drives inn from an ideal source and loads out with the 2 pF only. The break
deck measures inn's input impedance Zin and the open-loop output impedance Zout, and the loop gain of the
loaded amplifier A Zin / (Zin + Zout) gives the share of the difference the loading explains (the
`loading` centre of the GBW, PM and gain-margin bands); what is left is held to the band.

Why the other bands: DC gain, output-range ends, slew, settling, supply current and the offset samples
are the same quantity of the same operating point or waveform measured by other code, so their bands
are the numerics' (interpolation between 50 ps timepoints, 6.5 mV sweep steps, Newton tolerance), each
at least 10x what was measured at the nine short-form cases and far inside a factor 2 or an edge swap
(at the nine cases the two edges differ by 7-43 % in slew and 3-97 % in settling). The .pz figure DC gain x p1 is the crossing
of a one-pole response: the compensation zero of (a) and (b) lifts the real crossing (1.12-1.37 x) and
the second pole lowers it, so its band is 0.75-1.5 x. The rising edge slews at a plateau (its deriv peak
is 1.01-1.04 x its 10-90 % slope at the nine cases); the falling edge does not (its output drops 3.5-6 x
faster than its 10-90 % slope for about the first half nanosecond), so there the peak bounds the slope
from above only (mean-value theorem); the slower edge, the one the row reports, was the rising one at
all nine. Pelgrom (the kit's threshold-only mismatch of M1/M2 and M4/M5,
the mirror referred by gm4/gm1) leaves out the second stage and the bias: within 1.5 x of the samples.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from . import sim
from .netlist import render
from .spec import corner_name, short_corners

BENCHES = ["xc_break", "xc_outrange", "xc_step", "xc_current"]
MC_BENCH = "xc_mc_loopgain"      # benches/mc_loopgain.spice.j2 at the MC corner with offset_mc's seeds
MC_CHUNK = 16
PPD = 40                         # AC points per decade, 1 Hz .. 10 GHz (the probe's grid)
LB = 1e6                         # H, the break's inductor
OUTR_POINTS = 300                # steps of the inverting sweep (about 6.5 mV of output apart at 1.8 V)
OUTR_FAC = 10.0                  # Hz, the AC point of each step (far below the dominant pole)
TQ, TQ0, TQ_MAX = 200e-9, 20e-9, 1e-9   # quiet transient: stop, start of the average, maximum step
MC_CORNER = {"process": "tt", "temp": 27.0, "vdd": 1.8}

# (row, check) -> (centre, half-width, unit, what the band holds); centre None: derived per corner
BANDS = {
    ("dc_gain", "break"): (0.0, 0.1, "dB", "second - first"),
    ("gbw", "break"): (None, 1.0, "%", "(second - first)/first, centred on the loading share"),
    ("gbw", "pz"): (1.125, 0.375, "x", "first / (DC gain x dominant pole of .pz)"),
    ("pm", "break"): (None, 0.5, "deg", "second - first, centred on the loading share"),
    ("gain_margin", "break"): (None, 0.5, "dB", "second - first, centred on the loading share"),
    ("out_range", "out_lo"): (0.0, 2.0, "mV", "second - first"),
    ("out_range", "out_hi"): (0.0, 2.0, "mV", "second - first"),
    ("slew", "rise"): (0.0, 1.0, "%", "(second - first)/first"),
    ("slew", "fall"): (0.0, 1.0, "%", "(second - first)/first"),
    ("slew", "slower edge"): (0.0, 1.0, "%", "(reported - smaller scanned edge)/reported"),
    ("slew", "deriv rise"): (1.05, 0.05, "x", "deriv peak over the 10-90 % span / first (a slewing plateau)"),
    ("slew", "deriv fall"): (None, None, "x", "deriv peak over the 10-90 % span / first >= 0.98 (no plateau)"),
    ("settle", "rise"): (0.0, 0.05, "ns", "second - first"),
    ("settle", "fall"): (0.0, 0.05, "ns", "second - first"),
    ("settle", "later edge"): (0.0, 0.05, "ns", "reported - later scanned edge"),
    ("offset_sigma", "samples"): (0.0, 0.01, "mV", "largest |sample difference|, same seeds"),
    ("offset_sigma", "pelgrom"): (1.0, None, "x", "first / Pelgrom, within 1/1.5 .. 1.5"),
    ("i_amp", "quiet tran"): (0.0, 0.5, "%", "(second - first)/first"),
}
DERIV_MIN = 0.98          # the peak slope over an edge is at least its 10-90 % average (mean-value theorem)
PELGROM_FACTOR = 1.5


def job_name(topo: str, corner: str, bench: str) -> str:
    return f"xc opamp_{topo} {corner} {bench}"


def xc_corners(spec: dict, corners: list[dict]) -> list[dict]:
    """The corners of this run that are short-form corners (tt and the two extremes)."""
    short = {corner_name(c) for c in short_corners(spec)}
    return [c for c in corners if corner_name(c) in short]


def _is_mc(c: dict) -> bool:
    return c["process"] == MC_CORNER["process"] and float(c["temp"]) == MC_CORNER["temp"] and \
        abs(c["vdd"] - MC_CORNER["vdd"]) < 1e-9


def devices(netlist: Path) -> dict[str, dict]:
    """{name: {model, w, l, m}} of the X device lines of an op-amp netlist (the snapshot the decks ran)."""
    out = {}
    for m in re.finditer(r"(?im)^X(\w+)\s+(?:\S+\s+){4}(sky130_fd_pr__\w+)\s+w=(\S+)\s+l=(\S+)\s+nf=\S+\s+m=(\S+)",
                         Path(netlist).read_text()):
        out[m.group(1).upper()] = {"model": m.group(2), "w": float(m.group(3)), "l": float(m.group(4)),
                                   "m": float(m.group(5))}
    return out


def build_jobs(spec: dict, topo: str, netlist: Path, corners: list[dict], outdir: Path,
               mc_samples: int | None) -> list[sim.Job]:
    from . import benches
    snap = Path(outdir) / f"opamp_{topo}" / f"opamp_{topo}.spice"
    snap.parent.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    if not snap.exists() or snap.read_text() != text:
        snap.write_text(text)
    dev = devices(snap)
    jobs = []
    for c in xc_corners(spec, corners):
        cn = corner_name(c)
        d = sim.prepare_dir(Path(outdir) / f"opamp_{topo}" / cn)
        for b in BENCHES:
            name = job_name(topo, cn, b)
            ctx = benches._ctx(spec, topo, snap, c, name)
            budget = None
            if b == "xc_break":
                ctx.update(ppd=PPD, data_a="xc_break_a.txt", data_z="xc_break_z.txt", data_pz="xc_break_pz.txt")
            elif b == "xc_outrange":
                vcm = ctx["vcm"]
                a, z = 2 * vcm - c["vdd"] - 0.05, 2 * vcm + 0.05     # out from above VDD to below 0 V
                ctx.update(npts=OUTR_POINTS, vstart=a, vstep=(z - a) / (OUTR_POINTS - 1), fac=OUTR_FAC)
            elif b == "xc_step":
                ctx.update(data_w="xc_step_w.txt")
                budget = benches.budget("step")
            elif b == "xc_current":
                budget = sim.tran_budget(TQ, TQ_MAX)
                ctx.update(tq=TQ, tq0=TQ0, tmax=TQ_MAX, budget=budget,
                           gm_devices=[(k, dev[k]["model"]) for k in ("M1", "M2", "M4", "M5") if k in dev])
            deck = d / f"{b}.spice"
            render(f"benches/{b}.spice.j2", deck, **ctx)
            jobs.append(sim.Job(name=name, deck=deck, budget=budget, label=name))
        if mc_samples and _is_mc(c):
            for k0 in range(0, int(mc_samples), MC_CHUNK):
                n = min(MC_CHUNK, int(mc_samples) - k0)
                name = job_name(topo, cn, f"{MC_BENCH}_{k0}")
                ctx = benches._ctx(spec, topo, snap, c, name)
                ctx.update(lib=sim.lib_line(c["process"], mismatch=True), k0=k0, n=n, mc=True)
                deck = d / f"{MC_BENCH}_{k0}.spice"
                render("benches/mc_loopgain.spice.j2", deck, **ctx)
                jobs.append(sim.Job(name=name, deck=deck, budget=None, label=name))
    return jobs


# ------------------------------------------------------------------------------ post-processing
def read_break(deck_dir: Path) -> dict:
    """Arrays of the break deck: f, A = -v(out)/v(inn), Zin of inn, Zout (ohm)."""
    a = np.loadtxt(deck_dir / "xc_break_a.txt", ndmin=2)
    z = np.loadtxt(deck_dir / "xc_break_z.txt", ndmin=2)
    f = a[:, 0]
    vo, vi, iv = a[:, 1] + 1j * a[:, 2], a[:, 4] + 1j * a[:, 5], a[:, 7] + 1j * a[:, 8]
    jw = 2j * math.pi * f
    # the drive current enters inn; the inductor's share (out -> inn) is not the gate's
    zin = vi / (-iv - (vo - vi) / (jw * LB))
    zo = z[:, 1] + 1j * z[:, 2]
    zout = 1.0 / (1.0 / zo - 1.0 / (jw * LB))      # the inductor to AC ground in parallel removed
    return {"f": f, "A": -vo / vi, "zin": zin, "zout": zout}


def loop_figures(f: np.ndarray, h: np.ndarray) -> dict:
    """DC gain (dB at the first point), first 0 dB crossing (MHz, log-interpolated), phase margin there
    (deg) and the gain margin at the first -180 deg crossing (dB; inf when there is none)."""
    mag = 20 * np.log10(np.abs(h))
    ph = np.degrees(np.unwrap(np.angle(h)))
    ph -= 360 * np.round(ph[0] / 360)
    out = {"dc_gain": float(mag[0]), "gbw": None, "pm": None, "gain_margin": math.inf}
    i = np.nonzero((mag[:-1] > 0) & (mag[1:] <= 0))[0]
    if len(i):
        i = i[0]
        x = mag[i] / (mag[i] - mag[i + 1])
        lf = math.log10(f[i]) + x * (math.log10(f[i + 1]) - math.log10(f[i]))
        out["gbw"] = 10 ** lf / 1e6
        out["pm"] = float(180 + ph[i] + x * (ph[i + 1] - ph[i]))
    j = np.nonzero((ph[:-1] > -180) & (ph[1:] <= -180))[0]
    if len(j):
        j = j[0]
        y = (-180 - ph[j]) / (ph[j + 1] - ph[j])
        out["gain_margin"] = float(-(mag[j] + y * (mag[j + 1] - mag[j])))
    return out


def read_pz(path: Path) -> tuple[list[complex], list[complex]]:
    text = Path(path).read_text()
    pz = {k: [complex(float(a), float(b)) for a, b in re.findall(rf"(?m)^{k}\(\d+\)\s*=\s*(\S+),(\S+)", text)]
          for k in ("pole", "zero")}
    return pz["pole"], pz["zero"]


def pz_figures(poles: list[complex], zeros: list[complex], dc_gain_db: float) -> dict:
    """Dominant pole p1 and second pole p2 (Hz) of v(out)/v(inn), and DC gain x p1 (MHz). Poles below
    1 kHz are the break's own (1 MH, 1 F); a pole with a zero within 5 % is a doublet and skipped."""
    hz = lambda s: abs(s) / (2 * math.pi)
    ps = sorted((p for p in poles if hz(p) > 1e3), key=abs)
    real = [p for p in ps if not any(abs(z - p) < 0.05 * abs(p) for z in zeros)]
    if not real:
        return {}
    p1 = hz(real[0])
    return {"p1": p1, "p2": hz(real[1]) if len(real) > 1 else None, "a0p1": 10 ** (dc_gain_db / 20) * p1 / 1e6}


def range_from_points(vo: list[float], gain: list[float]) -> tuple[float, float, float]:
    """(out_lo, out_hi, peak gain) from (v(out), open-loop gain) at each step: the outputs where the
    gain falls to half its peak on each side of the peak, interpolated linearly in gain."""
    o = np.argsort(vo)
    v, g = np.asarray(vo)[o], np.asarray(gain)[o]
    k = int(np.argmax(g))
    half = g[k] / 2
    below = np.nonzero(g[:k] < half)[0]
    above = np.nonzero(g[k:] < half)[0]
    if not len(below) or not len(above):
        raise ValueError("the gain does not fall to half its peak on both sides")
    i, j = below[-1], k + above[0]
    lo = v[i] + (half - g[i]) / (g[i + 1] - g[i]) * (v[i + 1] - v[i])
    hi = v[j - 1] + (g[j - 1] - half) / (g[j - 1] - g[j]) * (v[j] - v[j - 1])
    return float(lo), float(hi), float(g[k])


def _cross(t: np.ndarray, y: np.ndarray, level: float, rising: bool) -> float | None:
    """First time y crosses level in the given direction (linear interpolation)."""
    s = y - level if rising else level - y
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    if not len(i):
        return None
    i = i[0]
    return float(t[i] + (-s[i]) / (s[i + 1] - s[i]) * (t[i + 1] - t[i]))


def scan_edge(t: np.ndarray, y: np.ndarray, ta: float, tb: float, band: float, dvdt: np.ndarray | None = None) -> dict:
    """One edge of the written step waveform: 10-90 % slew (V/us) between the level 1 ns before the
    input step and the level 0.2 ns before the window's end, and the settling time (ns): from the input
    step to the last time |out - final| exceeds band (None when that is within the window's last 20 ns);
    with dvdt (ngspice's deriv at the same timepoints), the largest slope along the edge between its 10 %
    and 90 % times (V/us)."""
    v0 = float(np.interp(ta - 1e-9, t, y))
    vf = float(np.interp(tb - 0.2e-9, t, y))
    m = (t >= ta) & (t <= tb - 0.2e-9)
    tt, yy = t[m], y[m]
    rising = vf > v0
    t10 = _cross(tt, yy, v0 + 0.1 * (vf - v0), rising)
    t90 = _cross(tt, yy, v0 + 0.9 * (vf - v0), rising)
    slew = 0.8 * abs(vf - v0) / (t90 - t10) / 1e6 if t10 is not None and t90 is not None and t90 > t10 else None
    err = np.abs(yy - vf) - band
    out_idx = np.nonzero(err > 0)[0]
    settle = None
    if len(out_idx) and out_idx[-1] + 1 < len(tt):
        i = out_idx[-1]
        tx = tt[i] + err[i] / (err[i] - err[i + 1]) * (tt[i + 1] - tt[i])
        if tx < tb - 20e-9:
            settle = (tx - ta) * 1e9
    peak = None
    if dvdt is not None and slew is not None:
        w = (t >= t10) & (t <= t90)
        if w.any():
            peak = float(np.max(np.sign(vf - v0) * dvdt[w])) / 1e6
    return {"slew": slew, "settle": settle, "v0": v0, "vf": vf, "peak": peak}


def pelgrom(spec: dict, dev: dict, gm: dict) -> float | None:
    """Offset sigma (mV) from the kit's threshold mismatch, sigma(Vth) = sw_mm_vth0 x mismatch_factor /
    sqrt(W L m) (W, L in um; the kit's own expression, models_fet.spice), of the input pair M1/M2 and the
    mirror M4/M5 referred to the input by gm4/gm1 (the second stage's share is divided by the first
    stage's gain and left out)."""
    coef = kit_mismatch()
    def sv(name):
        d = dev[name]
        a = coef.get(d["model"])
        return None if a is None else a / math.sqrt(d["w"] * d["l"] * d["m"])
    s = [sv(k) for k in ("M1", "M2", "M4", "M5")]
    if None in s or not gm.get("M1") or not gm.get("M4"):
        return None
    r = gm["M4"] / gm["M1"]
    return 1e3 * math.sqrt(s[0] ** 2 + s[1] ** 2 + r * r * (s[2] ** 2 + s[3] ** 2))


def kit_mismatch() -> dict[str, float]:
    """{model: V um} from the kit's models_global.spice (sw_mm_vth0_<model>) x mismatch_factor."""
    text = (sim.COMBINED / "continuous" / "models_global.spice").read_text()
    lib = sim.KIT_LIB.read_text()
    mf = re.search(r"(?m)^\.param mismatch_factor\s*=\s*(\S+)", lib)
    f = float(mf.group(1)) if mf else 1.0
    return {m: float(v) * f for m, v in re.findall(r"(?m)sw_mm_vth0_(sky130_fd_pr__\w+)\s*=\s*(\S+)", text)}


# ------------------------------------------------------------------------------------ judging
def _row(topo, cn, row, check, first, second, diff, centre, deck, note="", error=""):
    c0, half, unit, what = BANDS[(row, check)]
    centre = c0 if centre is None else centre
    if diff is None or first is None or second is None:
        ok = False
    elif (row, check) == ("offset_sigma", "pelgrom"):
        ok = 1 / PELGROM_FACTOR <= diff <= PELGROM_FACTOR
    elif check.startswith("deriv") and half is None:
        ok = diff >= DERIV_MIN
    elif isinstance(diff, float) and math.isinf(diff):
        ok = math.isinf(first) and math.isinf(second)     # no -180 deg crossing in either
    else:
        ok = abs(diff - centre) <= half
    return {"block": f"opamp_{topo}", "corner": cn, "row": row, "check": check, "first": first,
            "second": second, "diff": diff, "centre": centre, "half": half, "unit": unit, "what": what,
            "pass": bool(ok), "deck": deck, "note": note, "error": error}


def band_text(r: dict) -> str:
    if (r["row"], r["check"]) == ("offset_sigma", "pelgrom"):
        return f"{1 / PELGROM_FACTOR:.3g} .. {PELGROM_FACTOR:g} x"
    if r["check"].startswith("deriv") and r["half"] is None:
        return f">= {DERIV_MIN:g} x"
    return f"{r['centre']:+.3g} +- {r['half']:g} {r['unit']}"


def collect(spec: dict, topo: str, results: dict, meas: list[dict], outdir: Path) -> list[dict]:
    """Cross-check rows of one topology: results holds the xc decks (job_name), meas the table benches'
    rows (benches.collect) of the same run."""
    first = {(r["corner"], r["figure"]): r["value"] for r in meas}
    rows = []
    prefix = f"xc opamp_{topo} "
    from .spec import corner_key
    corners = sorted({n.split(" ")[2] for n in results if n.startswith(prefix)}, key=corner_key)
    for cn in corners:
        d = Path(outdir) / f"opamp_{topo}" / cn
        get = lambda b: results.get(job_name(topo, cn, b))
        f = lambda fig: first.get((cn, fig))
        rows += _loop_rows(topo, cn, get("xc_break"), d, f)
        rows += _range_rows(topo, cn, get("xc_outrange"), f)
        rows += _step_rows(topo, cn, get("xc_step"), d, f)
        rows += _current_rows(topo, cn, get("xc_current"), f)
        mc = [r for n, r in sorted(results.items()) if n.startswith(job_name(topo, cn, MC_BENCH))]
        if mc:
            rows += _offset_rows(spec, topo, cn, mc, get("xc_current"), Path(outdir) / f"opamp_{topo}" / f"opamp_{topo}.spice",
                                 results.get(f"opamp_{topo} {cn} offset_mc"))
    return rows


def _failed(topo, cn, checks, deck, error):
    return [_row(topo, cn, row, chk, None, None, None, None, deck, error=error) for row, chk in checks]


LOOP_CHECKS = [("dc_gain", "break"), ("gbw", "break"), ("gbw", "pz"), ("pm", "break"), ("gain_margin", "break")]


def _loop_rows(topo, cn, r, d, f):
    deck = job_name(topo, cn, "xc_break")
    if r is None or not r.ok:
        return _failed(topo, cn, LOOP_CHECKS, deck, f"deck failed: {r.error if r else 'not run'}")
    try:
        b = read_break(d)
        raw = loop_figures(b["f"], b["A"])
        loaded = loop_figures(b["f"], b["A"] * b["zin"] / (b["zin"] + b["zout"]))
        pz = pz_figures(*read_pz(d / "xc_break_pz.txt"), raw["dc_gain"])
    except (OSError, ValueError, IndexError) as e:
        return _failed(topo, cn, LOOP_CHECKS, deck, f"break data unreadable: {e}"[:160])
    out = []
    g1, g2 = f("dc_gain"), raw["dc_gain"]
    out.append(_row(topo, cn, "dc_gain", "break", g1, g2, None if g1 is None else g2 - g1, None, deck))
    for fig, rel in (("gbw", True), ("pm", False), ("gain_margin", False)):
        v1, v2, vl = f(fig), raw[fig], loaded[fig]
        if v1 is None or v2 is None or vl is None:
            out.append(_row(topo, cn, fig, "break", v1, v2, None, None, deck, error="a figure is missing"))
            continue
        if math.isinf(v2) or math.isinf(vl) or math.isinf(v1):
            out.append(_row(topo, cn, fig, "break", v1, v2, math.inf, 0.0, deck, note="no -180 deg crossing"))
            continue
        scale = 100 / v1 if rel else 1.0
        out.append(_row(topo, cn, fig, "break", v1, v2, (v2 - v1) * scale, (v2 - vl) * scale, deck,
                        note=f"loaded break {vl:.4g}"))
    a0p1 = pz.get("a0p1")
    v1 = f("gbw")
    note = (f"p1 {pz['p1'] / 1e3:.4g} kHz, p2 {pz['p2'] / 1e6:.4g} MHz" if pz.get("p2") else "")
    out.append(_row(topo, cn, "gbw", "pz", v1, a0p1, None if not (v1 and a0p1) else v1 / a0p1, None, deck,
                    note=note, error="" if a0p1 else ".pz gave no dominant pole"))
    return out


RANGE_CHECKS = [("out_range", "out_lo"), ("out_range", "out_hi")]


def _range_rows(topo, cn, r, f):
    deck = job_name(topo, cn, "xc_outrange")
    if r is None or not r.ok:
        return _failed(topo, cn, RANGE_CHECKS, deck, f"deck failed: {r.error if r else 'not run'}")
    n = int(r.values.get("xn", 0))
    vo = [r.values.get(f"xo_{k}") for k in range(n)]
    g = [r.values.get(f"xa_{k}") for k in range(n)]
    if n < 3 or any(x is None or not math.isfinite(x) for x in vo + g):
        return _failed(topo, cn, RANGE_CHECKS, deck, f"{n} sweep points, some missing")
    try:
        lo, hi, _pk = range_from_points(vo, g)
    except ValueError as e:
        return _failed(topo, cn, RANGE_CHECKS, deck, str(e))
    out = []
    for chk, v2 in (("out_lo", lo), ("out_hi", hi)):
        v1 = f(chk)
        out.append(_row(topo, cn, "out_range", chk, v1, v2, None if v1 is None else (v2 - v1) * 1e3, None, deck))
    return out


STEP_CHECKS = [("slew", "rise"), ("slew", "fall"), ("slew", "slower edge"), ("slew", "deriv rise"),
               ("slew", "deriv fall"), ("settle", "rise"), ("settle", "fall"), ("settle", "later edge")]
T1, T2 = 20e-9, 520e-9        # the step decks' input edges (benches/step.spice.j2)


def _step_rows(topo, cn, r, d, f):
    from . import benches
    deck = job_name(topo, cn, "xc_step")
    if r is None or not r.ok:
        return _failed(topo, cn, STEP_CHECKS, deck, f"deck failed: {r.error if r else 'not run'}")
    try:
        w = np.loadtxt(d / "xc_step_w.txt", ndmin=2)
    except (OSError, ValueError) as e:
        return _failed(topo, cn, STEP_CHECKS, deck, f"waveform unreadable: {e}"[:160])
    band = benches.SETTLE_TOL * benches.STEP
    dv = w[:, 3] if w.shape[1] >= 4 else None
    e = {"rise": scan_edge(w[:, 0], w[:, 1], T1, T2, band, dv),
         "fall": scan_edge(w[:, 0], w[:, 1], T2, benches.STEP_TEND, band, dv)}
    out = []
    for edge in ("rise", "fall"):
        v1, v2 = f(f"slew_{edge}"), e[edge]["slew"]
        out.append(_row(topo, cn, "slew", edge, v1, v2, None if v1 is None or v2 is None else 100 * (v2 - v1) / v1,
                        None, deck))
    s2 = [e[x]["slew"] for x in ("rise", "fall")]
    v1 = f("slew")
    v2 = min(s2) if None not in s2 else None
    out.append(_row(topo, cn, "slew", "slower edge", v1, v2, None if v1 is None or v2 is None else 100 * (v1 - v2) / v1,
                    None, deck))
    for edge in ("rise", "fall"):
        v1, pk = f(f"slew_{edge}"), e[edge]["peak"]
        out.append(_row(topo, cn, "slew", f"deriv {edge}", v1, pk, None if v1 is None or pk is None else pk / v1,
                        None, deck))
    for edge in ("rise", "fall"):
        v1, v2 = f(f"settle_{edge}"), e[edge]["settle"]
        out.append(_row(topo, cn, "settle", edge, v1, v2, None if v1 is None or v2 is None else v2 - v1, None, deck))
    s2 = [e[x]["settle"] for x in ("rise", "fall")]
    v1 = f("settle")
    v2 = max(s2) if None not in s2 else None
    out.append(_row(topo, cn, "settle", "later edge", v1, v2, None if v1 is None or v2 is None else v1 - v2,
                    None, deck))
    return out


def _current_rows(topo, cn, r, f):
    deck = job_name(topo, cn, "xc_current")
    if r is None or not r.ok:
        return _failed(topo, cn, [("i_amp", "quiet tran")], deck, f"deck failed: {r.error if r else 'not run'}")
    v1, v2 = f("i_amp"), r.values.get("i_tran")
    return [_row(topo, cn, "i_amp", "quiet tran", v1, v2, None if v1 is None or v2 is None else 100 * (v2 - v1) / v1,
                 None, deck)]


def _offset_rows(spec, topo, cn, mc, cur, netlist, off):
    from . import benches
    deck = job_name(topo, cn, MC_BENCH)
    checks = [("offset_sigma", "samples"), ("offset_sigma", "pelgrom")]
    if off is None or not off.ok:
        return _failed(topo, cn, checks, f"opamp_{topo} {cn} offset_mc", "offset Monte Carlo deck missing or failed")
    bad = [r.name for r in mc if not r.ok]
    if bad:
        return _failed(topo, cn, checks, bad[0], "deck failed")
    n = int(off.values.get("mc_samples", 0))
    a = [off.values.get(f"os_{k}") for k in range(n)]
    b = [next((r.values[f"offset_{k}"] for r in mc if f"offset_{k}" in r.values), None) for k in range(n)]
    out = []
    if n < 2 or None in a or None in b:
        out.append(_row(topo, cn, "offset_sigma", "samples", None, None, None, None, deck,
                        error=f"samples missing ({n} asked)"))
        s1 = None
    else:
        s1 = benches.sigma_ci(a)[1]
        s2 = benches.sigma_ci(b)[1]
        worst = max(abs(x - y) for x, y in zip(a, b))
        out.append(_row(topo, cn, "offset_sigma", "samples", s1, s2, worst, None, deck,
                        note=f"{n} samples, seeds {spec['seed'] + 1} .. {spec['seed'] + n}"))
    gm = {k: (cur.values.get(f"gm_{k}") if cur is not None and cur.ok else None) for k in ("M1", "M4")}
    pel = pelgrom(spec, devices(netlist), gm)
    out.append(_row(topo, cn, "offset_sigma", "pelgrom", s1, pel, None if not (s1 and pel) else s1 / pel, None,
                    job_name(topo, cn, "xc_current"),
                    note="" if gm["M4"] is None else f"gm4/gm1 {gm['M4'] / gm['M1']:.3g}"))
    return out


def check_rows(rows: list[dict]) -> list[dict]:
    """The cross-checks as rows of the table check (check.finish): block opamp_<t>-xc, figure
    '<row> <check>', value |difference from the band's centre| against the band's half-width (the
    Pelgrom ratio and the deriv bound as their own distance past the band), so a difference outside
    its band fails the run like a table row, named."""
    out = []
    for r in rows:
        v = None
        if r["diff"] is not None:
            if (r["row"], r["check"]) == ("offset_sigma", "pelgrom"):
                v, lim = max(r["diff"], 1 / r["diff"]), PELGROM_FACTOR
            elif r["check"].startswith("deriv") and r["half"] is None:
                v, lim = max(0.0, DERIV_MIN - r["diff"]), 0.0
            elif math.isinf(r["diff"]):
                v, lim = 0.0, r["half"]
            else:
                v, lim = abs(r["diff"] - r["centre"]), r["half"]
        else:
            lim = r["half"] if r["half"] is not None else 0.0
        m = None if v is None else lim - v
        out.append({"block": f"{r['block']}-xc", "corner": r["corner"], "figure": f"{r['row']} {r['check']}",
                    "name": f"{r['row']} second figure ({r['check']})", "unit": r["unit"], "value": v, "limit": lim,
                    "brief": None, "direction": "max", "margin": m, "pass": r["pass"], "deck": r["deck"],
                    "ran": r["diff"] is not None, "error": r["error"]})
    return out


def _fmt(v) -> str:
    if v is None:
        return "—"
    if isinstance(v, float) and math.isinf(v):
        return "inf"
    return f"{v:.4g}"


COLUMNS = ["block", "corner", "row", "check", "first", "second", "diff", "unit", "centre", "half", "pass", "deck",
           "note", "error"]


def write(rows: list[dict], csv_dir: Path, md_dir: Path, block: str, label: str) -> None:
    """csv_dir/<block>-xc.csv (read by the datasheet) and md_dir/<block>-xc.md."""
    import csv
    csv_dir.mkdir(parents=True, exist_ok=True)
    md_dir.mkdir(parents=True, exist_ok=True)
    with open(csv_dir / f"{block}-xc.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(COLUMNS)
        for r in rows:
            w.writerow([("PASS" if r["pass"] else "FAIL") if k == "pass" else
                        (_fmt(r[k]) if isinstance(r[k], float) or r[k] is None else r[k]) for k in COLUMNS])
    L = [f"# {block}: every table row measured twice ({label})", "",
         "First figure: the table's bench; second: fullrate/crosscheck.py (its module docstring gives each "
         "method and why each band is what it is). diff is second - first unless the band says otherwise.", "",
         "| corner | row | check | first | second | diff | band | result | note |", "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        res = "PASS" if r["pass"] else "**FAIL**" + (f" ({r['error']})" if r["error"] else "")
        L.append(f"| {r['corner']} | {r['row']} | {r['check']} | {_fmt(r['first'])} | {_fmt(r['second'])} | "
                 f"{_fmt(r['diff'])} | {band_text(r)} ({r['what']}) | {res} | {r['note']} |")
    (md_dir / f"{block}-xc.md").write_text("\n".join(L) + "\n")
