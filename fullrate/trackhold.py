"""Track-and-hold study: switch sizing, hold-path FFT decks, kT/C noise, reliability and the planted
bootstrap-capacitor fault.

Entry points
  size_switches(spec, dev=None)      -> {"bootstrap": {...}, "tgate": {...}} (hand relations)
  characterize(corner)               -> device data from ngspice operating points (Ron per um, Cgg, MIM)
  fft_metrics(samples, cycles)       -> SNDR, SFDR, THD, ENOB of a coherent rectangular-window FFT
  noise_jobs / ktc_from_noise        -> kT/C source rms from a .noise analysis of the sampling network
  noise_seed(seed, *identity)        -> the setseed of a deck's kT/C draw (spec seed + bench, cell, corner)
  fft_job(...)                       -> one hold-path deck (switch x corner [x buffer]) as a sim.Job
  run_study(switches, corners, ...)  -> per-corner figures (runs noise decks, then FFT decks)
  render_faulted_bootstrap(p, scale) -> a copy of th_bootstrap with Cb scaled, under build/ only
  python -m fullrate.trackhold [--all] [--buffer NAME]  -> runs and writes reports/figures/th_*.md
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import zlib
from pathlib import Path

import numpy as np

from . import BUILD, REPORTS, ROOT
from . import sim
from .netlist import render, write_if_changed
from .spec import all_corners, corner_name, load, meets, short_corners

K_B = 1.380649e-23
THDIR = BUILD / "th"
SWITCHES = ("bootstrap", "tgate")
CELL = {"bootstrap": "th_bootstrap", "tgate": "th_tgate"}
RATING = 1.8          # V, the 1.8 V devices' rating (nominal supply of the device family)
N_LEAD = 5            # settling lead-in, clock periods (bootstrap cap charges from zero)
NT_NOISE = 917.313e-12   # s, kT/C source hold time (TRRANDOM; its sinc^2 shaping is in the sizing);
                      # not a multiple of the clock edge times: coinciding breakpoints stall the step.
                      # Every NT is a breakpoint: at 91.7 ps the noise alone set 1.8x the time points.
                      # Held samples 20 ns apart stay independent and the sizing keeps the sampled rms.
BOOST = 0.9           # Vgs of the bootstrapped switch as a fraction of VDD: Cb/(Cb + Cpar) (bootstrap_cap);
                      # Ron*W is characterised at this drive, not at VDD (the cell reaches 0.92-0.93 VDD:
                      # sized at VDD the switch missed its Ron bound, 46.6 vs 43.3 ohm, in simulation)
# The brief's planted fault "bootstrap capacitor shrunk": Cb scaled so that the charge sharing leaves
# Vgs = VDD/3 (about the switch's threshold): a bootstrap that no longer bootstraps. Cb/10 leaves
# 0.47 VDD, which the correctly sized switch survives at 57 dB (its margin, not a missed fault).
CB_FAULT_BOOST = 1 / 3
CB_FAULT_SCALE = (CB_FAULT_BOOST / (1 - CB_FAULT_BOOST)) / (BOOST / (1 - BOOST))
MAXSTEP = 250e-12     # s, transient step ceiling; reltol 1e-4 (LTE) sets the step below it. Measured at
                      # tt: switch-only 72.118 -> 72.133 dB, buffered 38.944 -> 38.818 dB against 25 ps,
                      # 2.6x faster (reports/design-log.md); reltol 1e-3 instead moved switch-only 1.3 dB

# ---------------------------------------------------------------------------------------------
# device characterisation (ngspice operating points; numbers are not typed in by hand)
# ---------------------------------------------------------------------------------------------
_CHAR_DECK = """* trackhold device characterisation: triode Ron per um and Cgg at the hold swing
{lib}
{counts}
.temp {temp}
vs s 0 0.3
* bootstrapped NMOS: Vgs = BOOST x VDD whatever the input (the drive the bootstrap capacitor delivers)
vgb gb s {vboost}
vdb db s 0.01
xnb db gb s 0 sky130_fd_pr__nfet_01v8 w=10 l={ln}
* transmission gate devices: gates at VDD and 0
vgt gt 0 {vdd}
vdn dn s 0.01
xnt dn gt s 0 sky130_fd_pr__nfet_01v8 w=10 l={ln}
vdp dp s 0.01
xpt dp 0 s pb sky130_fd_pr__pfet_01v8_lvt w=10 l={lp}
vpb pb 0 {vdd}
* MIM capacitance at two sizes -> area capacitance and edge correction
va a 0 dc 0 ac 1
xc1 a 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vb2 a2 0 dc 0 ac 1
xc2 a2 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.control
{loop}
ac lin 1 1e6 1e6
let c1 = abs(imag(i(va)))/(2*pi*1e6)
let c2 = abs(imag(i(vb2)))/(2*pi*1e6)
echo "RESULT cmim10 $&c1"
echo "RESULT cmim20 $&c2"
echo "RESULT done 1"
.endc
.end
"""

VSWEEP = (0.3, 0.5, 0.7, 0.9, 1.1)


def _char_deck(corner: dict, ln: float, lp: float) -> str:
    loop = []
    for i, v in enumerate(VSWEEP):
        loop += [f"alter vs dc = {v}", "op",
                 f"let rb = 0.01*10/abs(i(vdb))", f"let rn = 0.01*10/abs(i(vdn))",
                 f"let rp = 0.01*10/abs(i(vdp))",
                 f"let cg = @m.xnb.msky130_fd_pr__nfet_01v8[cgg]/10",
                 f'echo "RESULT rw_boot_{i} $&rb"', f'echo "RESULT rw_n_{i} $&rn"',
                 f'echo "RESULT rw_p_{i} $&rp"', f'echo "RESULT cgg_{i} $&cg"']
    return _CHAR_DECK.format(counts=sim.COUNTS, lib=sim.lib_line(corner["process"]), temp=corner["temp"],
                             vdd=corner["vdd"], vboost=BOOST * corner["vdd"], ln=ln, lp=lp, loop="\n".join(loop))


def characterize(corner: dict | None = None, ln: float = 0.15, lp: float = 0.35) -> dict:
    """Ron*W (Ohm*um) over the hold swing, NMOS Cgg per um and MIM capacitance model, from ngspice.
    Cached under build/th/char keyed by the deck text."""
    corner = corner or {"process": "tt", "temp": 27.0, "vdd": 1.8}
    return cached_op(_char_deck(corner, ln, lp), THDIR / "char", "dev", "th device characterisation",
                     lambda v: _device_data(v, corner, ln, lp))


def cached_op(text: str, folder: Path, prefix: str, label: str, derive) -> dict:
    """Run one characterisation deck once: derive(RESULT values) is cached in folder/<prefix>_<hash of
    the deck>.json, so a changed deck (kit, corner, sizes) runs again. A failed deck raises, naming it."""
    d = sim.prepare_dir(folder)
    key = _digest(text)
    cache = d / f"{prefix}_{key}.json"
    if cache.exists():
        return json.loads(cache.read_text())
    deck = d / f"{prefix}_char_{key}.spice"
    write_if_changed(deck, text)      # stages side by side may ask for the same deck at once
    r = sim.run_all([sim.Job(f"{prefix}_{key}", deck, label=label)], quiet=True)
    res = next(iter(r.values()))
    if not res.ok:
        raise RuntimeError(f"{label} failed: {res.error} (log {res.log})")
    out = derive(res.values)
    write_if_changed(cache, json.dumps(out, indent=1))
    return out


def _device_data(v: dict, corner: dict, ln: float, lp: float) -> dict:
    c10, c20 = v["cmim10"], v["cmim20"]
    # C = ca*(w+dw)^2 for square units: sqrt(C) is linear in w
    s10, s20 = math.sqrt(c10), math.sqrt(c20)
    sca = (s20 - s10) / 10.0
    dev = {
        "corner": corner, "vin": list(VSWEEP), "ln": ln, "lp": lp,
        "rw_boot": [v[f"rw_boot_{i}"] for i in range(len(VSWEEP))],
        "rw_n": [v[f"rw_n_{i}"] for i in range(len(VSWEEP))],
        "rw_p": [v[f"rw_p_{i}"] for i in range(len(VSWEEP))],
        "cgg_n": float(np.mean([v[f"cgg_{i}"] for i in range(len(VSWEEP))])),  # F/um, channel on
        "mim_ca": sca ** 2,             # F/um2
        "mim_dw": s10 / sca - 10.0,     # um, edge correction
    }
    return dev


def _digest(text: str) -> str:
    import hashlib
    return hashlib.sha256(text.encode()).hexdigest()[:12]


# ---------------------------------------------------------------------------------------------
# hand relations (fullrate/design.py is used where its functions fit; local ones say why)
# ---------------------------------------------------------------------------------------------
def _design():
    try:
        from . import design  # type: ignore
        return design
    except ImportError:
        return None


def switch_ron_max(ch: float, fs: float, fin: float, sndr_db: float, delta_r: float,
                   bits: int = 12, margin_db: float = 12.0) -> dict:
    """Largest on-resistance allowed by (1) settling of a full-scale step to 2^-(bits+1) within the
    track phase (design.switch_ron_max when present), (2) linearity: the tracking error
    j*w*Ron*Ch*vin carries the Ron variation delta_r over the swing; keep it below the SNDR target
    plus margin:  Ron <= 10^(-(SNDR+margin)/20) / (w_in Ch delta_r)."""
    d = _design()
    t_margin = 0.025 / fs            # clock edges and non-overlap eat ~5 % of the half period
    if d is not None:
        r_settle = d.switch_ron_max(fs, ch, bits, track_fraction=0.5, t_margin=t_margin)
    else:
        r_settle = (0.5 / fs - t_margin) / ((bits + 1) * math.log(2) * ch)
    eps = 10 ** (-(sndr_db + margin_db) / 20)
    r_lin = eps / (2 * math.pi * fin * ch * max(delta_r, 1e-3))
    return {"settle": r_settle, "linear": r_lin, "ron_max": min(r_settle, r_lin)}


def nmos_wl_for_ron(ron: float, rw: float, l: float) -> float:
    """Width (um) at length l for on-resistance ron, from the simulated Ron*W product rw at that L.
    (Local: design.nmos_wl_for_ron takes KP and Vgs - Vth; the simulated product includes the body
    effect over the swing, which the square law does not.)"""
    return rw / ron


def bootstrap_cap(c_par: float, vdd: float = 1.8, alpha: float = BOOST) -> float:
    """Cb so that the boosted gate reaches alpha*VDD above vin: alpha = Cb/(Cb + Cpar)
    (design.bootstrap_cap when present)."""
    d = _design()
    if d is not None:
        return d.bootstrap_cap(c_par, vdd, alpha)
    return c_par * alpha / (1 - alpha)


def tgate_sizes(ron: float, rw_n: list, rw_p: list, ratios=np.linspace(0.5, 12, 231)) -> tuple:
    """Smallest total width (Wn + Wp) whose worst Ron over the swing is ron; scan Wp/Wn.
    (Local: design.tgate_sizes uses the square law, which misses that the lvt PMOS is in weak
    inversion over the lower half of the swing; here the simulated Ron*W curves are used.)"""
    rn, rp = np.array(rw_n), np.array(rw_p)
    best = None
    for k in ratios:
        # Ron(v) = 1 / (Wn/rn + k*Wn/rp)  ->  Wn = max_v (1/rn + k/rp)^-1 / ron
        wn = float(np.max(1.0 / (1.0 / rn + k / rp))) / ron
        tot = wn * (1 + k)
        if best is None or tot < best[0]:
            best = (tot, wn, k * wn)
    return best[1], best[2]


def ktc_snr_db(vpp: float, c: float, temp_c: float) -> float:
    """SNR bound set by kT/C alone for a full-scale sine of vpp (design.ktc_snr_db when present)."""
    d = _design()
    if d is not None:
        return d.ktc_snr_db(c, vpp, temp_c)
    return 10 * math.log10((vpp / (2 * math.sqrt(2))) ** 2 / (K_B * (temp_c + 273.15) / c))


def mim_units(c: float, dev: dict, max_w: float = 30.0) -> tuple[int, float]:
    """Fewest equal square MIM units, each at most max_w um, giving c: returns (count, side um)."""
    ca, dw = dev["mim_ca"], dev["mim_dw"]
    m = 1
    while True:
        w = math.sqrt(c / m / ca) - dw
        if w <= max_w:
            return m, round(w, 2)
        m += 1


def size_switches(spec: dict, dev: dict | None = None) -> dict:
    """Sizes for both cells from the hand relations, with device data from ngspice (tt, 27 C)."""
    dev = dev or characterize()
    h = spec["hold"]
    ch, fs = h["ch"], h["fs"]
    fin = h["cycles"] / h["npts"] * fs
    vdd = spec["supply"]["vdd"]
    rb = np.array(dev["rw_boot"])
    delta = float((rb.max() - rb.min()) / rb.mean())
    limit = spec["table"]["sndr"]["limit"]
    d = _design()
    ron = switch_ron_max(ch, fs, fin, limit, delta)
    ln, lp = dev["ln"], dev["lp"]
    wsw = math.ceil(nmos_wl_for_ron(ron["ron_max"], float(rb.max()), ln) * 2) / 2  # 0.5 um grid
    ron_boot = float(rb.max()) / wsw
    # helper devices, scaled from the switch (why: charge g fast, discharge it faster)
    win, wpg, wb, wd = wsw / 2, wsw / 2, wsw / 2, 2 * wsw
    wpt, wpp, wnp = 4.0, 4.0, 1.0
    # md1 (wd) twice the switch: g follows x down closely, so Vds(md1) = V(g) - V(x) stays near vin
    wi2n = wsw
    wi1n, wi1p, wi2p = max(1.0, wi2n / 2), max(2.0, wi2n), wi2n
    # parasitic on g and t: gates hung on g (switch, min, mnp2, mpt), plus ~1 fF/um of junction and
    # well capacitance for the drains/wells of mpg, md1, mpt (rough; the bench reports the real boost)
    cg = dev["cgg_n"]
    c_par = cg * (wsw + win + wnp + wpt) + 1e-15 * (wpg + wd + wpt + wpg)
    cb = bootstrap_cap(c_par, vdd)
    cb_m, cb_w = mim_units(cb, dev)
    ch_m, ch_w = mim_units(ch, dev)
    boot = dict(wsw=wsw, lsw=ln, ln=ln, lp=lp, win=win, wpg=wpg, wb=wb, wd=wd, wpt=wpt, wpp=wpp,
                wnp=wnp, wi2n=wi2n, wi1n=wi1n, wi1p=wi1p, wi2p=wi2p, cb=cb, cb_m=cb_m, cb_w=cb_w,
                ch_m=ch_m, ch_w=ch_w, c_par=c_par, ron=ron_boot, ron_bounds=ron, delta_r=delta)
    wn, wp = tgate_sizes(ron_boot, dev["rw_n"], dev["rw_p"])
    wn, wp = math.ceil(wn * 2) / 2, math.ceil(wp * 2) / 2
    rt = 1.0 / (wn / np.array(dev["rw_n"]) + wp / np.array(dev["rw_p"]))
    tg = dict(wn=wn, wp=wp, ln=ln, lp=lp, ch_m=ch_m, ch_w=ch_w, ron=float(rt.max()),
              ron_min=float(rt.min()))
    return {"bootstrap": boot, "tgate": tg, "vdd": vdd, "design_py": d is not None}


# ---------------------------------------------------------------------------------------------
# cells
# ---------------------------------------------------------------------------------------------
def render_cell(switch: str, p: dict, out: Path) -> Path:
    render(f"cells/{CELL[switch]}.spice.j2", out=out, p=p)
    return out


def render_faulted_bootstrap(p: dict, scale: float = CB_FAULT_SCALE, out: Path | None = None) -> Path:
    """Planted fault: the bootstrap capacitor scaled by `scale` (unit side shrunk, same count).
    Written under build/ only; the template in cells/ is never touched."""
    q = dict(p)
    # keep the unit count, shrink the side so that the total capacitance scales by `scale`
    q["cb_w"] = round(p["cb_w"] * math.sqrt(scale), 2)
    out = out or THDIR / "fault" / f"th_bootstrap_cb{scale:g}.spice"
    return render_cell("bootstrap", q, out)


_DEV_RE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(nfet|pfet)", re.M | re.I)


def cell_devices(netlist: str, pins: list[str], top: list[str], inst: str = "xdut") -> list[dict]:
    """MOS devices of a rendered cell with their terminals as top-level vectors for the bench."""
    pmap = dict(zip(pins, top))

    def vec(n):
        if n in pmap:
            return "0" if pmap[n] == "0" else f"v({pmap[n]})"
        return f"v({inst}.{n})"

    out = []
    for name, d, g, s, b, _ in _DEV_RE.findall(netlist):
        out.append({"name": name.lower(), "vd": vec(d), "vg": vec(g), "vs": vec(s), "vb": vec(b)})
    return out


# ---------------------------------------------------------------------------------------------
# FFT metrics
# ---------------------------------------------------------------------------------------------
def fft_metrics(samples, cycles: int, n_harm: int = 9) -> dict:
    """Coherent, rectangular-window FFT of N samples holding `cycles` periods.
    SNDR: signal bin against every other bin except DC; THD: harmonics 2..n_harm folded into
    0..N/2 (each bin counted once, never the signal or DC); SFDR: signal against the largest other bin."""
    x = np.asarray(samples, dtype=float)
    n = len(x)
    if n < 8 or cycles <= 0 or cycles >= n // 2 or math.gcd(cycles, n) != 1:
        raise ValueError("fft_metrics: need N >= 8 and cycles coprime to N, below N/2")
    X = np.fft.rfft(x) / n
    p = np.abs(X) ** 2
    p[1:n // 2] *= 2                     # one-sided power (N/2 bin appears once)
    sig = p[cycles]
    others = np.delete(np.arange(1, n // 2 + 1), cycles - 1)
    nd = p[others].sum()
    hb = set()
    for h in range(2, n_harm + 1):
        k = (h * cycles) % n
        k = n - k if k > n // 2 else k
        if k not in (0, cycles):
            hb.add(k)
    thd = p[sorted(hb)].sum() / sig if hb else 0.0
    sndr = 10 * math.log10(sig / nd)
    return {"sndr": sndr, "sfdr": 10 * math.log10(sig / p[others].max()),
            "thd": 10 * math.log10(thd) if thd > 0 else -float("inf"),
            "enob": (sndr - 1.76) / 6.02, "amp": 2 * math.sqrt(sig / 2), "bins": p.tolist()}


# ---------------------------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------------------------
def _timing(spec: dict, vdd: float, complement: bool, nov: float = 0.3e-9, tr: float = 0.2e-9):
    T = 1.0 / spec["hold"]["fs"]
    pw = T / 2 - 0.5e-9 - 2 * tr        # track ends by T/2 - 0.5 ns
    clk = {"td": 0.0, "tr": tr, "pw": pw}
    if complement:                      # exact complement, edges aligned (transmission gate)
        clkb = {"v0": vdd, "v1": 0.0, "td": 0.0, "pw": pw}
    else:                               # non-overlapping hold clock (bootstrap)
        td = pw + 2 * tr + nov
        clkb = {"v0": 0.0, "v1": vdd, "td": td, "pw": T - nov - td - 2 * tr}
    t_sample_off = T - nov - tr - 0.1e-9 if not complement else T - 0.3e-9
    return T, clk, clkb, t_sample_off


def fft_job(spec: dict, sizes: dict, switch: str, corner: dict, tag: str = "", buffer: str | None = None,
            buffer_path: str | None = None, noise_na: float = 0.0, npts: int | None = None,
            vpp: float | None = None, cell_file: Path | None = None, seed: int | None = None,
            cycles: int | None = None) -> tuple[sim.Job, dict]:
    h = dict(spec["hold"])
    if cycles is not None:
        h["cycles"] = cycles
    n = npts or h["npts"]
    vpp = h["amplitude_vpp"] if vpp is None else vpp
    vdd = corner["vdd"]
    cname = corner_name(corner)
    name = f"th_{switch}_{cname}{('_' + tag) if tag else ''}"
    d = sim.prepare_dir(THDIR / name)
    p = sizes[switch]
    cell_path = cell_file or render_cell(switch, p, d / f"{CELL[switch]}.spice")
    netlist = Path(cell_path).read_text()
    T, clk, clkb, toff = _timing(spec, vdd, complement=(switch == "tgate"))
    times = [(N_LEAD + k) * T + toff for k in range(n)]
    pins = ["vin", "vhold", "clk", "clkb", "vdd", "vss"]
    devs = cell_devices(netlist, pins, pins)
    fin = h["cycles"] / h["npts"] * h["fs"]
    ctx = dict(cell=CELL[switch], corner=cname, lib_line=sim.lib_line(corner["process"]),
               cell_path=str(Path(cell_path).resolve()), buffer=buffer, buffer_path=buffer_path,
               temp=corner["temp"], vdd=vdd, reltol=1e-4, fs=h["fs"], period=T, clk=clk, clkb=clkb,
               vpp=vpp, cycles=h["cycles"], npts=h["npts"], vcm=spec["design"]["vcm"], fin=fin,
               noise_na=noise_na, noise_nt=NT_NOISE,
               seed=noise_seed(spec["seed"] if seed is None else seed, "holdfft", switch, cname),
               cload=spec["load"]["cl"], sample_times=times, devices=devs,
               rel_from=T, tstep=10e-12, tstop=times[-1] + 0.2e-9, maxstep=MAXSTEP,
               probe_gate=(switch == "bootstrap" and cell_file is None),
               probe_times=[(N_LEAD + k) * T + clk["pw"] - 0.2e-9 for k in range(8)])
    ctx["budget"] = sim.tran_budget(ctx["tstop"], ctx["maxstep"])
    deck = d / f"{name}.spice"
    render("benches/holdfft.spice.j2", out=deck, **ctx)
    return sim.Job(name, deck, budget=ctx["budget"], label=f"{CELL[switch]} {cname} holdfft{(' ' + tag) if tag else ''}"), ctx


def noise_job(spec: dict, sizes: dict, switch: str, corner: dict) -> sim.Job:
    """.noise of the sampling network in track: the switch device(s) as sized, gate(s) at their
    track voltages from ideal sources, the MIM hold capacitor."""
    cname = corner_name(corner)
    name = f"ktc_{switch}_{cname}"
    d = sim.prepare_dir(THDIR / name)
    ctx = dict(switch=switch, p=sizes[switch], lib_line=sim.lib_line(corner["process"]),
               temp=corner["temp"], vdd=corner["vdd"], vcm=spec["design"]["vcm"],
               boost=boost_of(sizes, corner["vdd"]), data=str(d / "noise.dat"))
    deck = d / f"{name}.spice"
    render("benches/ktc_noise.spice.j2", out=deck, **ctx)
    return sim.Job(name, deck, label=f"{CELL[switch]} {cname} .noise", gates=True)


def boost_of(sizes: dict, vdd: float) -> float:
    """Gate-source voltage of the bootstrapped switch in track, from the Cb/(Cb+Cpar) divider."""
    p = sizes["bootstrap"]
    return vdd * p["cb"] / (p["cb"] + p["c_par"])


def noise_seed(seed: int, *identity: str) -> int:
    """The `setseed` of one deck's kT/C draw: the spec seed and the deck's identity (bench, cell,
    corner; not its tag, so pre/post-layout and fault/nominal pairs see the same draw) through CRC-32,
    which, unlike hash(), is the same in every process. 1 .. 2^31-1: ngspice's setseed takes an int and
    treats 0 as unseeded."""
    return 1 + zlib.crc32("|".join([str(seed), *identity]).encode()) % (2 ** 31 - 1)


def held_noise_gain(f, h2, nt: float) -> float:
    """Output variance per unit source variance of Gaussian values held for nt each (TRRANDOM) through
    |H(f)|^2: the held sequence has the one-sided density 2*NT*sinc^2(f*NT) per unit variance (rect
    pulses of width NT, start phase uniform; the sampling instants fall at spread phases in the cells,
    so the held samples' variance is this phase average: the hold path's 64 and 256 sampling instants
    give 1.002 x it at tt, tau 36 ps)."""
    return float(np.trapezoid(2 * nt * np.sinc(np.asarray(f) * nt) ** 2 * h2, f))


def ktc_from_noise(res: sim.Result, temp_c: float, nt: float = NT_NOISE) -> dict:
    """kT/C source rms from the .noise run: the input-referred white density S (V^2/Hz, one-sided) and
    |H|^2 = onoise^2/inoise^2; the held source of rms NA gives NA^2 * held_noise_gain at the output,
    so NA^2 = v2_out / int(2*NT*sinc^2(f*NT)*|H|^2 df)."""
    dat = np.loadtxt(Path(res.log).parent / "noise.dat")
    f, on, inn = dat[:, 0], dat[:, 1], dat[:, 3]
    h2 = (on / inn) ** 2
    v2 = res.values["onoise_total"] ** 2
    na = math.sqrt(v2 / held_noise_gain(f, h2, nt))
    ktc = K_B * (temp_c + 273.15) / 1e-12
    return {"na": na, "v_out": math.sqrt(v2), "v_ktc_1p": math.sqrt(ktc),
            "s_in": float(inn[0] ** 2), "c_hold": res.values.get("chold", float("nan"))}


# ---------------------------------------------------------------------------------------------
# kT/C static check and the bootstrap-capacitor fault
# ---------------------------------------------------------------------------------------------
KTC_TOL_NOISE = 0.15   # |std/v_noise - 1|: the std of 256 samples has ~4.4 % (1 sigma) sampling error
KTC_TOL_KTC = 0.25     # |std/sqrt(kT/C) - 1|: .noise of the kit MOS gives ~10 % below kT/C (see report)


def ktc_verdict(std: float, v_noise: float, v_ktc: float) -> dict:
    r1, r2 = std / v_noise, std / v_ktc
    ok = abs(r1 - 1) <= KTC_TOL_NOISE and abs(r2 - 1) <= KTC_TOL_KTC
    return {"std": std, "v_noise": v_noise, "v_ktc": v_ktc, "ratio_noise": r1, "ratio_ktc": r2,
            "verdict": "PASS" if ok else "FAIL"}


def ktc_static(spec: dict, sizes: dict, switch: str = "bootstrap", corner: dict | None = None,
               noise: bool = True, n: int = 256, quiet: bool = True) -> dict:
    """DC input, n held samples with the kT/C source sized from .noise (noise=False: the source
    is removed, the planted fault); std of the held samples against .noise and kT/C."""
    corner = corner or {"process": "tt", "temp": 27.0, "vdd": spec["supply"]["vdd"]}
    nj = noise_job(spec, sizes, switch, corner)
    r = sim.run_all([nj], quiet=quiet)[nj.name]
    if not r.ok:
        raise RuntimeError(f"{nj.name}: {r.error}")
    nz = ktc_from_noise(r, corner["temp"])
    j, _ = fft_job(spec, sizes, switch, corner, tag=f"static_{'on' if noise else 'off'}",
                   noise_na=nz["na"] if noise else 0.0, npts=n, vpp=0.0)
    rr = sim.run_all([j], quiet=quiet)[j.name]
    if not rr.ok:
        raise RuntimeError(f"{j.name}: {rr.error}")
    x = samples_of(rr, n)
    out = ktc_verdict(float(x.std(ddof=1)), nz["v_out"], nz["v_ktc_1p"])
    out.update(na=nz["na"], n=n, switch=switch)
    return out


def cb_fault_sndr(spec: dict, sizes: dict, scale: float = CB_FAULT_SCALE, corner: dict | None = None,
                  quiet: bool = True) -> dict:
    """SNDR of the bootstrapped switch (switch only, kT/C noise on as in the study) with the
    nominal and the scaled Cb."""
    corner = corner or {"process": "tt", "temp": 27.0, "vdd": spec["supply"]["vdd"]}
    nj = noise_job(spec, sizes, "bootstrap", corner)
    r = sim.run_all([nj], quiet=quiet)[nj.name]
    if not r.ok:
        raise RuntimeError(f"{nj.name}: {r.error}")
    na = ktc_from_noise(r, corner["temp"])["na"]
    bad = render_faulted_bootstrap(sizes["bootstrap"], scale)
    jn, _ = fft_job(spec, sizes, "bootstrap", corner, tag="cbnom", noise_na=na)
    jf, _ = fft_job(spec, sizes, "bootstrap", corner, tag=f"cb{scale:g}", cell_file=bad, noise_na=na)
    rr = sim.run_all([jn, jf], quiet=quiet)
    out = {}
    for k, j in (("nominal", jn), ("fault", jf)):
        if not rr[j.name].ok:
            raise RuntimeError(f"{j.name}: {rr[j.name].error}")
        out[k] = fft_metrics(samples_of(rr[j.name], spec["hold"]["npts"]), spec["hold"]["cycles"])["sndr"]
    out["limit"] = spec["table"]["sndr"]["limit"]
    out["fault_file"] = str(bad)
    return out


# ---------------------------------------------------------------------------------------------
# study
# ---------------------------------------------------------------------------------------------
def samples_of(res: sim.Result, n: int) -> np.ndarray:
    """The n held samples; a deck whose transient stopped early (missing or NaN samples) raises."""
    x = np.array([res.values.get(f"s{k}", float("nan")) for k in range(n)])
    if not np.all(np.isfinite(x)):
        raise RuntimeError(f"{res.name}: {int(np.sum(~np.isfinite(x)))} of {n} samples missing (log {res.log})")
    return x


def reliability_of(res: sim.Result) -> dict:
    """{device: {gs, gd, ds, gb}} worst absolute terminal voltages seen after the first period."""
    out: dict = {}
    for k, v in res.values.items():
        m = re.match(r"rel_(x\w+?)_(gs|gd|ds|gb)$", k)
        if m:
            out.setdefault(m.group(1), {})[m.group(2)] = v
    return out


def run_study(spec: dict, sizes: dict, corners: list[dict], switches=SWITCHES, buffer=None,
              buffer_path=None, noise: bool = True, quiet: bool = False) -> dict:
    res: dict = {}
    nz = {}
    if noise:
        jobs = {(s, corner_name(c)): noise_job(spec, sizes, s, c) for s in switches for c in corners}
        rr = sim.run_all(list(jobs.values()), quiet=quiet)
        for (s, cn), j in jobs.items():
            r = rr[j.name]
            if not r.ok:
                raise RuntimeError(f"{j.name}: {r.error}")
            c = next(c for c in corners if corner_name(c) == cn)
            nz[(s, cn)] = ktc_from_noise(r, c["temp"])
    jobs = {}
    for s in switches:
        for c in corners:
            na = nz[(s, corner_name(c))]["na"] if noise else 0.0
            j, _ = fft_job(spec, sizes, s, c, buffer=buffer, buffer_path=buffer_path, noise_na=na,
                           tag=buffer or "")
            jobs[(s, corner_name(c))] = (j, c)
    rr = sim.run_all([j for j, _ in jobs.values()], quiet=quiet)
    n = spec["hold"]["npts"]
    for (s, cn), (j, c) in jobs.items():
        r = rr[j.name]
        row = {"corner": c, "ok": r.ok, "error": r.error, "noise": nz.get((s, cn))}
        if r.ok:
            try:
                x = samples_of(r, n)
            except RuntimeError as e:
                row.update(ok=False, error=str(e)[:160])
                res[(s, cn)] = row
                continue
            row.update(fft_metrics(x, spec["hold"]["cycles"]))
            row["samples"] = x.tolist()
            row["rel"] = reliability_of(r)
            row["vgs_sw"] = [r.values[k] for k in sorted(r.values) if k.startswith("vgs_sw")]
        res[(s, cn)] = row
    return res


def sndr_vs_fin(spec: dict, sizes: dict, cycles_list=(1, 3, 7, 15, 23, 31), switches=SWITCHES,
                corner: dict | None = None, quiet: bool = True) -> dict:
    """SNDR at tt against the input frequency (coherent bins), switch only, noise off."""
    corner = corner or {"process": "tt", "temp": 27.0, "vdd": spec["supply"]["vdd"]}
    jobs = {(s, m): fft_job(spec, sizes, s, corner, tag=f"fin{m}", cycles=m)[0]
            for s in switches for m in cycles_list}
    rr = sim.run_all(list(jobs.values()), quiet=quiet)
    out = {}
    for (s, m), j in jobs.items():
        r = rr[j.name]
        out[(s, m)] = (fft_metrics(samples_of(r, spec["hold"]["npts"]), m)["sndr"] if r.ok else float("nan"))
    return out


def plot_sndr_vs_fin(spec: dict, data: dict, out: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 2.8), dpi=90)
    h = spec["hold"]
    for s in SWITCHES:
        pts = sorted((m, v) for (sw, m), v in data.items() if sw == s)
        if pts:
            ax.plot([m / h["npts"] * h["fs"] / 1e6 for m, _ in pts], [v for _, v in pts], "o-", label=CELL[s])
    ax.axhline(spec["table"]["sndr"]["limit"], color="r", ls="--", lw=0.8, label="limit")
    ax.set_xlabel("fin (MHz), fs = 50 MS/s")
    ax.set_ylabel("SNDR (dB)")
    ax.set_title("Switch only, tt 27C 1.8V, no noise", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return out


def write_reports(spec: dict, sizes: dict, res: dict, buffer: str | None, out_dir: Path | None = None) -> list[Path]:
    out_dir = out_dir or REPORTS / "figures"
    out_dir.mkdir(parents=True, exist_ok=True)
    row = spec["table"]["sndr"]
    h = spec["hold"]
    paths = []
    for s in SWITCHES:
        rows = [(cn, r) for (sw, cn), r in res.items() if sw == s]
        if not rows:
            continue
        p = sizes[s]
        L = [f"# Hold-path SNDR: {CELL[s]} ({spec['switches'][s]['name']})", "",
             f"Buffer: **{buffer or 'none - SWITCH-ONLY CASE, samples read at vhold'}**. "
             f"fs = {h['fs']/1e6:g} MS/s, fin = {h['cycles']}/{h['npts']} fs = "
             f"{h['cycles']/h['npts']*h['fs']/1e6:.3f} MHz, {h['amplitude_vpp']} Vpp at "
             f"{spec['design']['vcm']} V common mode, {h['npts']}-point coherent FFT (rectangular), "
             "seeded kT/C source on. Generated by `fullrate.trackhold` (the switch-only study of `make run` and "
             "`make check`, or `python -m fullrate.trackhold`).", "",
             "Sizes: " + ", ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}"
                                  for k, v in p.items() if not isinstance(v, dict)), "",
             f"| corner | SNDR dB | limit dB | brief dB | pass | SFDR dB | THD dB | ENOB | kT/C SNR bound dB |",
             "|---|---|---|---|---|---|---|---|---|"]
        for cn, r in sorted(rows):
            kb = ktc_snr_db(h["amplitude_vpp"], h["ch"], r["corner"]["temp"])
            if not r["ok"]:
                L.append(f"| {cn} | FAILED ({r['error']}) | {row['limit']} | {row['brief']} | FAIL | | | | {kb:.1f} |")
                continue
            ok = meets(row, r["sndr"])
            L.append(f"| {cn} | {r['sndr']:.1f} | {row['limit']} | {row['brief']} | {'pass' if ok else 'FAIL'} "
                     f"| {r['sfdr']:.1f} | {r['thd']:.1f} | {r['enob']:.2f} | {kb:.1f} |")
        if s == "bootstrap":
            L += ["", "## Reliability (worst |V| after the first clock period; rating 1.8 V)", "",
                  "Vgs, Vgd, Vds cover the gate oxide over the channel and the channel itself. Vgb is "
                  "listed but not held to the rating for the sampling switch: in track its channel is "
                  "inverted and shields the oxide from the bulk, so the oxide sees Vgs (= VDD by "
                  "design) while V(g) - V(bulk) = VDD + vin.", ""]
            # summary over every corner run, then the detail at the short-form corners
            L += ["Worst over all corners run (value @ corner; excess is over that corner's VDD):", "",
                  "| device | worst of gs/gd/ds | corner | above VDD | worst Vgb |", "|---|---|---|---|---|"]
            for dn in sorted({d for _, r in rows if r["ok"] for d in r["rel"]}):
                cand = [(max(r["rel"][dn]["gs"], r["rel"][dn]["gd"], r["rel"][dn]["ds"]), cn, r)
                        for cn, r in rows if r["ok"]]
                w, cn, r = max(cand, key=lambda t: t[0])
                ex = max(c[0] - c[2]["corner"]["vdd"] for c in cand)
                gb = max(c[2]["rel"][dn]["gb"] for c in cand)
                L.append(f"| {dn} | {w:.3f} | {cn} | {ex:+.3f} (max) | {gb:.3f} |")
            L.append("")
            short = {corner_name(c) for c in short_corners(spec)}
            for cn, r in sorted(rows):
                if not r["ok"] or cn not in short:
                    continue
                vdd = r["corner"]["vdd"]
                L += [f"### {cn}", "", "| device | Vgs | Vgd | Vds | Vgb | worst of gs/gd/ds | vs 1.8 V rating | above this corner's VDD |",
                      "|---|---|---|---|---|---|---|---|"]
                for dn, e in sorted(r["rel"].items()):
                    w = max(e["gs"], e["gd"], e["ds"])
                    L.append(f"| {dn} | {e['gs']:.3f} | {e['gd']:.3f} | {e['ds']:.3f} | {e['gb']:.3f} | {w:.3f} | "
                             f"{'ok' if w <= RATING else 'OVER'} | {w - vdd:+.3f} |")
                L.append("")
        f = out_dir / f"{CELL[s]}.md"
        f.write_text("\n".join(L) + "\n")
        paths.append(f)
    return paths


def plot_spectrum(res_row: dict, title: str, out: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    p = np.array(res_row["bins"])
    sig = p.max()
    db = 10 * np.log10(np.maximum(p, 1e-30) / sig)
    fig, ax = plt.subplots(figsize=(5, 2.8), dpi=90)
    ax.stem(np.arange(len(p)), db, bottom=-140, basefmt=" ")
    ax.set_ylim(-140, 5)
    ax.set_xlabel("FFT bin (64 points, fs = 50 MS/s)")
    ax.set_ylabel("dBc")
    ax.set_title(f"{title}: SNDR {res_row['sndr']:.1f} dB", fontsize=9)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)
    return out


def save_study(res: dict, label: str, path: Path | None = None) -> Path:
    """build/th/study.json: the switch-only study (what the datasheet's th_* sections read), one entry per
    switch|corner, plus `_label` naming the run that made it (the flow or this module's command line)."""
    path = path or THDIR / "study.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    d = {f"{s}|{c}": {k: v for k, v in r.items() if k != "bins"} for (s, c), r in res.items()}
    path.write_text(json.dumps({"_label": label, **d}, indent=1, default=str))
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Track-and-hold study")
    ap.add_argument("--all", action="store_true", help="all 45 corners (default: short form)")
    ap.add_argument("--buffer", default=None, help="subckt name of the unity-gain buffer")
    ap.add_argument("--buffer-path", default=None)
    ap.add_argument("--no-report", action="store_true")
    ap.add_argument("--report-only", action="store_true", help="rewrite the .md from build/th/study.json")
    a = ap.parse_args(argv)
    spec = load()
    sizes = size_switches(spec)
    if a.report_only:
        d = json.loads((THDIR / "study.json").read_text())
        res = {tuple(k.split("|")): v for k, v in d.items() if "|" in k}
        write_reports(spec, sizes, res, a.buffer)
        return 0
    corners = all_corners(spec) if a.all else short_corners(spec)
    res = run_study(spec, sizes, corners, buffer=a.buffer, buffer_path=a.buffer_path)
    if not a.buffer:      # study.json is the switch-only study (the datasheet's th_* sections)
        save_study(res, f"{len(corners)} corners (`python -m fullrate.trackhold`)")
    bad = 0
    for (s, cn), r in sorted(res.items()):
        if r["ok"]:
            print(f"{s:9s} {cn:16s} SNDR {r['sndr']:6.2f} SFDR {r['sfdr']:6.2f} THD {r['thd']:7.2f} ENOB {r['enob']:5.2f}")
            bad += r["sndr"] < spec["table"]["sndr"]["limit"]
        else:
            print(f"{s:9s} {cn:16s} FAILED {r['error']}")
            bad += 1
    if not a.no_report:
        write_reports(spec, sizes, res, a.buffer)
        tt = corner_name({"process": "tt", "temp": 27.0, "vdd": 1.8})
        for s in SWITCHES:
            if (s, tt) in res and res[(s, tt)]["ok"]:
                plot_spectrum(res[(s, tt)], f"{CELL[s]} tt 27C 1.8V, {a.buffer or 'switch only'}",
                              REPORTS / "figures" / f"{CELL[s]}_spectrum_tt.png")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
