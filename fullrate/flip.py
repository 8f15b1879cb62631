"""Flip-around track-and-hold (the brief's next-release hold): bootstrapped input switch, the 1 pF
cap_mim_m3_1 flipped around the op-amp, bottom-plate sampling.

  sizes(spec)                       -> th_flip sizes (switch sizes from trackhold.size_switches)
  netlists(spec, opamp, out)        -> th_flip.spice, frontend_flip.spice (op-amp netlist inlined)
  fft_job(...)                      -> one benches/flipfft.spice.j2 deck
  run(spec, corners, ...)           -> per-corner SNDR (kT/C source sized as for th_bootstrap)
  python -m fullrate.flip [--all] [--opamp opamp_b] [--opamp-path F] [--layout] [--post]

The op-amp is a parameter (default: the flow's central block, build/netlists/opamp_<CENTRAL>.spice).
The bench drives one clock pin (high = track, spec switches.flip.track); the cell makes its phases
(cells/flip_clkgen.spice.j2) and every FFT deck measures their order, a gate of the corner's row.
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
TR = 0.2e-9           # s, the bench clock's edges (as trackhold._timing)
READ_BEFORE = 0.1e-9  # s, read instant a: this long before the clock pin starts to rise (hold ends after it)
READS = (("a", 0.0), ("b", 3e-9), ("c", 6e-9))
PINS = ["vin", "out", "vref", "clk", "vdd", "vss"]
FLIP_KEYS = {"name", "vref", "track", "hold_delay", "load_delay", "gap_min", "post_corners"}
K_RC = 0.8            # an RC node falling from VDD crosses the next inverter's switching point (~0.45 VDD) after
                      # ~0.8 RC (measured 0.70-0.88 over 8 corners for R2 C2, design-log issue 24)
R_W = 0.35            # um, res_high_po width of the delay resistors (the kit's narrowest: most ohms per um)
C_WIRE = 70e-15       # F, wiring on an RC node of the laid-out cell (extracted 71-72 fF on ck_r1, ck_r2)


def flip_keys(spec: dict) -> dict:
    """The flip-around hold's own spec keys (switches.flip), checked; one line naming the field."""
    from .spec import SpecError, check_corner
    f = spec["switches"].get("flip")
    if not isinstance(f, dict):
        raise SpecError("spec: switches.flip: missing (the flip-around hold needs its timing and vref)")
    for k in f:
        if k not in FLIP_KEYS:
            raise SpecError(f"spec: switches.flip.{k}: unknown key (known: {' '.join(sorted(FLIP_KEYS))})")
    out = {}
    T = 1.0 / spec["hold"]["fs"]
    bounds = {"vref": (0.2, 1.2), "track": (1e-9, T / 2), "hold_delay": (0.0, 3e-9), "load_delay": (0.5e-9, 8e-9),
              "gap_min": (0.0, 0.5e-9)}
    for k, (lo, hi) in bounds.items():
        v = f.get(k)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not lo <= v <= hi:
            raise SpecError(f"spec: switches.flip.{k}: expected a number in [{lo:g}, {hi:g}], got {v!r}")
        out[k] = float(v)
    pc = f.get("post_corners")
    if not isinstance(pc, list) or not pc:
        raise SpecError("spec: switches.flip.post_corners: expected a non-empty list of corners")
    out["post_corners"] = [check_corner(c, f"switches.flip.post_corners[{i}]") for i, c in enumerate(pc)]
    return out


def size_clkgen(spec: dict, ln: float = 0.15, lp: float = 0.35) -> dict:
    """Inverter and NOR widths (um) of cells/flip_clkgen.spice.j2 and its two RC delays. Every net of the cell
    runs through the trunk channel: extracted, each clock net carries 40-120 fF of wiring (C_WIRE), so no gate
    is below 4/8 um (NOR 4/16), PMOS twice the NMOS: clke (S4, S2, S9n, the NOR and inverters) 12/24; ck1 (the
    bootstrap loop's clock inverter 13/27 um, S6n 40 um, S6's inverter) 12/24; ckbn/ckln (S3p 20, S7p 40 um
    PMOS gate) 8/16, clkb/clkl 16/32 (design-log issue 24, 5-6: with 1/2 um gates the extracted hold started
    5.1 ns after the sampling edge instead of 1.6, with 2/4 um 3.3 ns). Delays: R
    (res_high_po 0.35 um, the model equation of sizing.res_high_po) into one MIM unit plus C_WIRE, crossing
    the next inverter's switching point after K_RC x R x C (measured at each corner by the phase probes)."""
    from .sizing import res_high_po
    fk = flip_keys(spec)
    q = dict(ln=ln, lp=lp, w0n=4.0, w0p=8.0, wnor_n=4.0, wnor_p=16.0, w1n=8.0, w1p=16.0, wen=12.0, wep=24.0,
             w5n=8.0, w5p=16.0, w6n=12.0, w6p=24.0, w3n=8.0, w3p=16.0, w4n=16.0, w4p=32.0, wr2=4.0)
    for i, key, c_w in ((1, "hold_delay", 7.0), (2, "load_delay", 14.0)):
        c = 2.06e-15 * c_w ** 2 + C_WIRE              # F: 10 x 10 um gave 206 fF (shared/notes/toolchain.md)
        r = res_high_po(fk[key] / (K_RC * c), w=R_W)
        q.update({f"r{i}_w": R_W, f"r{i}_l": r["l"], f"c{i}_w": c_w})
    return q


def sizes(spec: dict, sw: dict | None = None) -> dict:
    """Bootstrapped switch and hold capacitor exactly as th_bootstrap; the gates: S4 (x to vref), S2 and
    S9 (the op-amp as a follower of vin in track), S10 and S8 (its inputs to vref from the sampling edge),
    S5 (x to the op-amp input) and S3 (flip, inside the hold loop:
    Ron*C = 1 pF x ~0.3 kOhm = 0.3 ns, far above the loop's 1/(2 pi GBW) of about 1.5 ns in frequency),
    S7 (op-amp output to the load pin, in the loop, joining load_delay into hold) and S6 (load precharge from
    vin in track, 4x the first cell's: the load starts hold near the sample, design-log issue 24);
    the clock generator from size_clkgen."""
    sw = sw or th.size_switches(spec)
    p = dict(sw["bootstrap"])
    fk = flip_keys(spec)
    # S2/S4/S5/S8/S10 (low-Vth NMOS at the vref node), S9 vin -> inp, S3/S7 in the hold loop, S6 the load
    # precharge (design-log, session 4: 10 um lvt gates hold x at vref at ss/-40/1.62; 20 um measured)
    f = dict(ln=0.15, lp=0.35, nlvt="sky130_fd_pr__nfet_01v8_lvt", w2=10.0, w4=10.0, w5=10.0, w8=10.0,
             w10=10.0, w9n=10.0, w9p=20.0, w3n=10.0, w3p=20.0, w6n=40.0, w6p=80.0, w7n=20.0, w7p=40.0,
             wivn=4.0, wivp=8.0, wnd=2.0, wi6n=8.0, wi6p=16.0, vref=fk["vref"])
    return {"p": p, "f": f, "q": size_clkgen(spec, p["ln"], p["lp"])}


def timing(spec: dict) -> dict:
    """The bench clock (one pin, high = track for switches.flip.track) and the read instants: sample k is
    read READ_BEFORE before the clock pin of period N_LEAD + k + 1 starts to rise (the cell ends hold a few
    gate delays after that edge; the phase gate checks it at every corner)."""
    fk = flip_keys(spec)
    T = 1.0 / spec["hold"]["fs"]
    return {"T": T, "clk": {"td": 0.0, "tr": TR, "pw": fk["track"]}, "toff": T - READ_BEFORE}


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


# The phase gate: (earlier event, later event, why). Times are 50 % crossings measured in every FFT deck at
# period N_LEAD (events of the hold that ends at its start carry the suffix _prev); each later event must
# come at least switches.flip.gap_min after the earlier one, or the corner's row fails.
PHASE_ORDER = (
    ("clke_f", "ck1_f", "bottom-plate edge (S4 opens) before the input switch opens"),
    ("ck1_f", "clkb_r", "input switch open before hold (S3 flips a onto opo)"),
    ("nov_f", "s5g_r", "S8 (inn to vref) open before S5 joins x to inn"),
    ("clkb_r", "clkl_r", "hold before the load joins (S7)"),
    ("clkl_r", "read", "load joined before the read instant"),
    ("read_prev", "clkb_f", "read instant inside hold"),
    ("read_prev", "clkl_f", "read instant before the load leaves"),
    ("clkb_f", "clke_r", "hold ends (S3, S5 open) before track starts (S4, S2 close)"),
    ("clkl_f", "ck1_r", "S7 open before S6 precharges the load"),
)
PHASE_PROBES = (("clke_f", "clke", "fall", 1), ("ck1_f", "ck1", "fall", 1), ("clkb_r", "clkb", "rise", 1),
                ("nov_f", "nov", "fall", 1), ("s5g_r", "s5g", "rise", 1), ("clkl_r", "clkl", "rise", 1),
                ("clkb_f", "clkb", "fall", 0), ("clkl_f", "clkl", "fall", 0), ("clke_r", "clke", "rise", 0),
                ("ck1_r", "ck1", "rise", 0))


def phase_check(t: dict, gap_min: float) -> dict:
    """Judge measured phase times t (s) against PHASE_ORDER: {'ok', 'violations', 'gaps'}; a missing time is
    a violation (the phase never switched)."""
    bad, gaps = [], {}
    for a, b, why in PHASE_ORDER:
        ta, tb = t.get(a), t.get(b)
        if ta is None or tb is None or not (np.isfinite(ta) and np.isfinite(tb)):
            bad.append(f"{a}/{b} not measured ({why})")
            continue
        gaps[f"{a}->{b}"] = tb - ta
        if tb - ta < gap_min:
            bad.append(f"{b} {(tb - ta) * 1e12:.0f} ps after {a} (>= {gap_min * 1e12:.0f}): {why}")
    return {"ok": not bad, "violations": bad, "gaps": gaps}


GAP_COLS = ("edge to input switch", "edge to hold", "hold to S7", "hold")


def phase_gaps(pt: dict) -> dict:
    """The report's phase figures (ns) from phase_times: sampling edge (clke falling) to the input switch's
    phase (ck1 falling) and to hold (clkb rising), hold to the load join (clkl rising), the hold's length."""
    def d(a, b, per=0.0):
        return (pt[b] + per - pt[a]) * 1e9 if pt.get(a) is not None and pt.get(b) is not None else None
    T = (pt["read"] - pt["read_prev"]) if pt.get("read") is not None else 0.0
    return {"edge to input switch": d("clke_f", "ck1_f"), "edge to hold": d("clke_f", "clkb_r"),
            "hold to S7": d("clkb_r", "clkl_r"), "hold": d("clkb_r", "clkb_f", T)}


def phase_times(spec: dict, values: dict) -> dict:
    """Phase times of one deck relative to the start of period N_LEAD (s), with the read instants of that
    period (read) and of the one before (read_prev, whose hold ends at the start of period N_LEAD)."""
    tm = timing(spec)
    t0 = th.N_LEAD * tm["T"]
    out = {k: values.get(f"t_{k}") - t0 if values.get(f"t_{k}") is not None else None for k, *_ in PHASE_PROBES}
    out["read"], out["read_prev"] = tm["toff"], tm["toff"] - tm["T"]
    return out


def netlists(spec: dict, opamp: str, opamp_path: Path, out: Path, sz: dict | None = None) -> dict[str, Path]:
    sz = sz or sizes(spec)
    out.mkdir(parents=True, exist_ok=True)
    thp = out / "th_flip.spice"
    render("cells/th_flip.spice.j2", out=thp, p=sz["p"], f=sz["f"], q=sz["q"])
    fe = out / "frontend_flip.spice"
    render("cells/frontend_flip.spice.j2", out=fe, opamp=opamp, th_text=thp.read_text(),
           opamp_text=Path(opamp_path).read_text())
    return {"th": thp, "opamp": Path(opamp_path), "frontend": fe}


def fft_job(spec: dict, corner: dict, cell_path: Path, cell: str = "frontend_flip", tag: str = "",
            noise_na: float = 0.0, vref: float | None = None, vpp: float | None = None,
            probe: bool = True, phases: bool = True, budget_nodes: dict | None = None,
            phase_nodes: dict | None = None) -> sim.Job:
    """phases=False: no phase probes (an extracted cell without phase_nodes: its nets have no schematic names).
    phase_nodes {clke, ck1, clkb, nov, s5g, clkl: vector names} for an extracted cell (budget_nodes_extracted).
    budget_nodes {x, a, clkb: vector names}: add the error-budget probes (budget_meas)."""
    h = spec["hold"]
    cn = corner_name(corner)
    name = f"flip_{cn}{('_' + tag) if tag else ''}"
    d = sim.prepare_dir(FDIR / name)
    tm = timing(spec)
    T, toff = tm["T"], tm["toff"]
    n = h["npts"]
    rd = [{"label": lab, "dt": dt, "times": [(th.N_LEAD + k) * T + toff - dt for k in range(n)]}
          for lab, dt in READS]
    t0 = th.N_LEAD * T
    # late events (the sampling edge and hold) searched from mid-track, the others from the period's start
    pnode = phase_nodes or {nd: f"xdut.xth.{nd}" for _, nd, *_ in PHASE_PROBES}
    pr = [{"key": k, "node": pnode[nd], "edge": e, "td": t0 + (tm["clk"]["pw"] / 2 if late else 0.0)}
          for k, nd, e, late in PHASE_PROBES] if phases else []
    ctx = dict(cell=cell, corner=cn, lib_line=sim.lib_line(corner["process"]), cell_path=str(Path(cell_path).resolve()),
               temp=corner["temp"], vdd=corner["vdd"], reltol=1e-4, fs=h["fs"], period=T, clk=tm["clk"],
               vref=sizes(spec)["f"]["vref"] if vref is None else vref,
               vpp=h["amplitude_vpp"] if vpp is None else vpp, vcm=spec["design"]["vcm"], cycles=h["cycles"],
               npts=n, fin=h["cycles"] / n * h["fs"], noise_na=noise_na, noise_nt=th.NT_NOISE,
               seed=th.noise_seed(spec["seed"], "flipfft", cn),
               cload=spec["load"]["cl"], reads=rd, tstep=10e-12, rel_from=th.N_LEAD * T, phase_probes=pr,
               budget_meas=budget_meas(spec, corner, budget_nodes, rd) if budget_nodes else [],
               tstop=(th.N_LEAD + n - 1) * T + toff + 0.2e-9, maxstep=th.MAXSTEP, probe=probe)
    ctx["budget"] = sim.tran_budget(ctx["tstop"], ctx["maxstep"])
    deck = d / f"{name}.spice"
    render("benches/flipfft.spice.j2", out=deck, **ctx)
    return sim.Job(name, deck, budget=ctx["budget"], label=f"{cell} {cn} flipfft{(' ' + tag) if tag else ''}")


# ---------------------------------------------------------------------------------------------
# error budget (method of reports/holdpath-budget.md: SNDR of each stage's output in the same deck, the
# added error of a stage as 1/SNDR_added = 1/SNDR_out - 1/SNDR_in). By charge conservation on x:
#   out(read) = s + q + x(read) + l, with s = a - x when the hold phase starts (the charge sampled on C,
#   frozen: the input switch and the bottom-plate edge have opened), q = (a - x)(read) - s (charge moved onto
#   C in hold: the input pair's frozen gate charge and S5's injection), x(read) (the op-amp's input not yet
#   back at its settled value: hold settling) and l = out - a (S7 and the load).
# ---------------------------------------------------------------------------------------------
BUDGET_TERMS = (("s", "sampled charge (switch, bottom-plate edge, sampling instant)"),
                ("sq", "+ charge moved onto C in hold (frozen input-pair charge, S5)"),
                ("a", "+ op-amp input at the read (hold settling): a at the read"),
                ("out", "+ S7 and the load: out at the read"))


def budget_meas(spec: dict, corner: dict, nodes: dict, reads: list[dict]) -> list[dict]:
    """meas lines: x and a when clkb crosses 10 % of VDD rising (S3, S5 still open) in each sampled period,
    and x, a at every read instant."""
    n = spec["hold"]["npts"]
    out = []
    vth = 0.1 * corner["vdd"]
    for k in range(n):
        for nd in ("x", "a"):
            out.append({"name": f"bs{nd}_{k}", "spec": f"find v({nodes[nd]}) when v({nodes['clkb']})={vth:.4g} "
                                                        f"rise={th.N_LEAD + k + 1}"})
    for r in reads:
        for k, t in enumerate(r["times"]):
            for nd in ("x", "a"):
                out.append({"name": f"br{nd}{r['label']}_{k}", "spec": f"find v({nodes[nd]}) at={t:.10g}"})
    return out


def budget_eval(spec: dict, values: dict) -> dict:
    """SNDR of each cumulative term at each read instant and the added error of each step (dB)."""
    n, cyc = spec["hold"]["npts"], spec["hold"]["cycles"]

    def arr(fmt):
        return np.array([values.get(fmt.format(k), float("nan")) for k in range(n)])

    def sndr(x):
        return th.fft_metrics(x, cyc)["sndr"] if np.all(np.isfinite(x)) else None
    s = arr("bsa_{}") - arr("bsx_{}")
    out = {"s": sndr(s)}
    for lab, _ in READS:
        ar, xr, o = arr(f"bra{lab}_{{}}"), arr(f"brx{lab}_{{}}"), arr(f"o{lab}_{{}}")
        out[f"sq_{lab}"] = sndr(ar - xr)
        out[f"a_{lab}"] = sndr(ar)
        out[f"out_{lab}"] = sndr(o)
        prev = out["s"]
        for key in ("sq", "a", "out"):
            cur = out[f"{key}_{lab}"]
            out[f"add_{key}_{lab}"] = added_db(cur, prev)
            prev = cur
    return out


def added_db(out_db: float | None, in_db: float | None) -> float | None:
    """SNDR-equivalent of the error a stage adds: 1/S_added = 1/S_out - 1/S_in (powers); None when the
    stage adds nothing measurable (S_out >= S_in)."""
    if out_db is None or in_db is None:
        return None
    d = 10 ** (-out_db / 10) - 10 ** (-in_db / 10)
    return -10 * np.log10(d) if d > 0 else None


def budget_nodes_schematic() -> dict:
    return {"x": "xdut.xth.x", "a": "xdut.xth.a", "clkb": "xdut.xth.clkb"}


# extracted nets probed: (name, schematic device, terminal: 0 d / c0, 1 g / c1); x and a are Xch0's plates
EXTRACTED_PROBES = (("x", "Xch0", 0), ("a", "Xch0", 1), ("clkb", "Xs3n", 1), ("clke", "Xs4", 1), ("ck1", "Xs6n", 1),
                    ("clkl", "Xs7n", 1), ("nov", "Xs8", 1), ("s5g", "Xs5", 1))


def budget_nodes_extracted(pex: Path, out: Path) -> tuple[Path, dict]:
    """A copy of the extracted frontend_flip with ngspice vector names for th_flip's nets x, a and the clock
    phases (found through the devices that touch them, EXTRACTED_PROBES, whatever port order Magic gave the
    unit cells). A net that the extraction made a port of th_flip is renamed fb_<name> at the top (its name
    there holds a '/'); an internal one is probed inside the instance. The circuit is unchanged."""
    text = Path(pex).read_text()
    m = re.search(r"(?ims)^\.subckt\s+th_flip\b(.*?)^\.ends", text)
    if not m:
        raise RuntimeError(f"{pex}: no .subckt th_flip")
    body = re.sub(r"\n\+", " ", m.group(1))
    units = {}
    for um_ in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", re.sub(r"\n\+", " ", text)):
        dev = re.search(r"(?m)^X0\s+(.*)$", um_.group(3))
        if dev:
            units[um_.group(1)] = (um_.group(2).split(), dev.group(1).split())

    def net_of(devname: str, term: int) -> str:
        for line in body.splitlines():
            tok = line.split()
            if tok and re.match(rf"X\w*?_{devname}_\d+_\d+$", tok[0]):
                ports, x0 = units[tok[-1]]
                return tok[1:-1][ports.index(x0[term])]
        raise RuntimeError(f"{pex}: no extracted instance of {devname}")
    head = body.splitlines()[0].split()
    top = re.search(r"(?ims)^\.subckt\s+frontend_flip\b.*?^\.ends", text)
    inst = re.search(r"(?im)^(X\S*th_flip)\s", re.sub(r"\n\+", " ", top.group(0))).group(1)
    ftext = top.group(0)
    names = {}
    for k, dev, term in EXTRACTED_PROBES:
        nname = net_of(dev, term)
        if nname in ("vin", "out", "vref", "clk", "vdd", "vss"):
            raise RuntimeError(f"{pex}: {k} extracted as pin {nname}")
        if nname in head:
            outer = f"{inst[1:]}/{nname}"
            ftext = re.sub(rf"(?<=\s){re.escape(outer)}(?=\s|$)", f"fb_{k}", ftext)
            names[k] = f"xdut.xpex.fb_{k}"
        else:
            names[k] = f"xdut.xpex.{inst.lower()}.{nname.lower()}"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text.replace(top.group(0), ftext))
    return out, names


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
    if any(k.startswith("t_") for k in r.values):
        pt = phase_times(spec, r.values)
        pc = phase_check(pt, flip_keys(spec)["gap_min"])
        row.update(phases=pt, phase_ok=pc["ok"], phase_violations=pc["violations"])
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
        err = r.get("error") or ""
        if r.get("phase_ok") is False:       # the phase gate fails the row whatever the SNDR
            ok = False
            err = ("PHASE ORDER: " + "; ".join(r.get("phase_violations", [])) + (f"; {err}" if err else ""))
        out.append({"block": block, "corner": cn, "figure": "sndr", "name": row["name"], "unit": row["unit"],
                    "value": v, "limit": row["limit"], "brief": row["brief"], "direction": row["direction"],
                    "margin": margin, "pass": ok, "deck": f"flip_{cn}", "ran": v is not None,
                    "error": err})
    return out


def _f(v, fmt=".1f") -> str:
    return "FAILED" if v is None else format(v, fmt)


def write_report(spec: dict, res: dict, opamp: str, out: Path, title: str, note: str = "",
                 post: dict | None = None) -> Path:
    row = spec["table"]["sndr"]
    lim, brief = row["limit"], row["brief"]
    h = spec["hold"]
    sz = sizes(spec)
    fk = flip_keys(spec)
    tm = timing(spec)
    T = tm["T"]
    L = [f"# {title}", "", "Generated by `python -m fullrate.flip` (`make flip`); do not edit by hand.", "",
         f"Block `frontend_flip` = `th_flip` (cells/th_flip.spice.j2: bootstrapped input switch as th_bootstrap, "
         f"{h['ch'] * 1e12:g} pF cap_mim_m3_1 flipped around the op-amp, bottom-plate sampling by the gate S4 holding x at "
         f"vref in track (clke falls first, the input switch's phase after it); the op-amp follows vin in track and "
         f"its inputs are put on vref from the sampling edge; load pin precharged from vin in track, joined to the loop "
         f"load_delay into hold) + **{opamp}** (vref = {sz['f']['vref']:g} V). One clock pin, high for "
         f"{fk['track'] * 1e9:g} ns of {T * 1e9:g} ns (track); the cell makes its phases from it "
         "(cells/flip_clkgen.spice.j2). "
         f"{h['fs'] / 1e6:g} MS/s, {h['amplitude_vpp']} Vpp at {spec['design']['vcm']} V, tone at {h['cycles']}/{h['npts']} fs, "
         f"coherent {h['npts']}-point FFT, {spec['load']['cl'] * 1e12:g} pF load on out, kT/C source (held Gaussian "
         "values, seeded per corner) sized by "
         "the .noise run of the same bootstrapped sampling network (op-amp noise not added). "
         f"Read instants: a = {READ_BEFORE * 1e9:g} ns before the clock pin rises (the cell's hold ends after it; "
         "checked by the phase gate), "
         + ", ".join(f"{lab} = {dt * 1e9:g} ns earlier" for lab, dt in READS[1:]) + ".", ""]
    if note:
        L += [note, ""]
    hdr = ("| corner | SNDR dB (read a) | limit dB | brief dB | pass | SFDR dB | THD dB | SNDR read b dB | SNDR read c dB | "
           "phases | edge to input switch ns | edge to hold ns | hold to S7 ns | hold ns |")
    if post:
        hdr = ("| corner | SNDR pre dB | SNDR post dB | limit dB | brief dB | pass (post) | SFDR post dB | THD post dB | "
               "phases post | edge to hold pre / post ns | hold to S7 pre / post ns | hold pre / post ns |")
    L += [hdr, "|" + "---|" * (hdr.count("|") - 1)]
    npass = 0
    for cn in sorted(res):
        r = res[cn]
        if post:
            q = post.get(cn, {})
            ok = bool(q.get("ok")) and meets(row, q.get("sndr_a")) and q.get("phase_ok") is not False
            npass += bool(ok)
            gp, gq = phase_gaps(r.get("phases") or {}), phase_gaps(q.get("phases") or {})
            ph = {True: "in order", False: "WRONG: " + "; ".join(q.get("phase_violations", [])), None: "not measured"}[q.get("phase_ok")]
            L.append(f"| {cn} | {_f(r.get('sndr_a'))} | {_f(q.get('sndr_a')) if q.get('ok') else 'FAILED ' + str(q.get('error', ''))} "
                     f"| {lim} | {brief} | {'pass' if ok else 'FAIL'} | {_f(q.get('sfdr'))} | {_f(q.get('thd'))} | {ph} | "
                     + " | ".join(f"{_f(gp.get(k), '.2f')} / {_f(gq.get(k), '.2f')}" for k in GAP_COLS[1:]) + " |")
            continue
        if not r["ok"]:
            L.append(f"| {cn} | FAILED ({r['error']}) | {lim} | {brief} | FAIL | | | | | |")
            continue
        ok = meets(row, r["sndr_a"]) and r.get("phase_ok") is not False
        npass += ok
        g = phase_gaps(r.get("phases") or {})
        ph = {True: "in order", False: "WRONG: " + "; ".join(r.get("phase_violations", [])), None: "not measured"}[r.get("phase_ok")]
        L.append(f"| {cn} | {r['sndr_a']:.1f} | {lim} | {brief} | {'pass' if ok else 'FAIL'} | {r['sfdr']:.1f} | "
                 f"{r['thd']:.1f} | {r['sndr_b']:.1f} | {r['sndr_c']:.1f} | {ph} | "
                 + " | ".join(_f(g.get(k), ".2f") for k in GAP_COLS) + " |")
    L += ["", f"**{npass} of {len(res)} corners meet {lim} dB{' after layout' if post else ''}.**"]
    src = post if post else res
    fails = sorted(((src[c].get("sndr_a") if src[c].get("ok") else None) or -1, c) for c in src)
    if fails:
        L.append(f"Worst corner{' (post-layout)' if post else ''}: {fails[0][1]} at {_f(fails[0][0] if fails[0][0] != -1 else None)} dB.")
    if not post:
        spread = {k: [phase_gaps(r.get("phases") or {}).get(k) for r in res.values()] for k in GAP_COLS}
        spread = {k: [v for v in vs if v is not None] for k, vs in spread.items()}
        if all(spread.values()):
            L.append("Clock phases made in the cell (kit devices), spread over these corners: " + ", ".join(
                f"{k} {min(v):.2f}..{max(v):.2f} ns" for k, v in spread.items()) + f"; phase gate (flip.PHASE_ORDER, "
                f"each gap >= {flip_keys(spec)['gap_min'] * 1e12:.0f} ps): "
                f"{sum(r.get('phase_ok') is True for r in res.values())} of {len(res)} corners in order.")
    rec = [c for c, r in res.items() if r.get("ok") and r.get("sndr_c") is not None and r["sndr_a"] > r["sndr_c"] + 3]
    if not post and res:
        tight = [(min(pc["gaps"].values()), min(pc["gaps"], key=pc["gaps"].get), c) for c, r in res.items()
                 if r.get("phases") and (pc := phase_check(r["phases"], flip_keys(spec)["gap_min"]))["gaps"]]
        if tight:
            g, pair, c = min(tight)
            L.append(f"Tightest phase gap: {g * 1e12:.0f} ps ({pair}) at {c} (gate >= {flip_keys(spec)['gap_min'] * 1e12:.0f} ps).")
        L.append(f"At {len(rec)} of {len(res)} corners the SNDR still rises by more than 3 dB from read c (6 ns earlier) to "
                 "read a: the op-amp settles through the hold phase and the margin sits at its end "
                 "(reports/holdpath-flip-need.md gives the GBW and slew an op-amp model needs in this loop).")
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


def flip_post_corners(spec: dict) -> list[dict]:
    """The flip-around hold's post-layout corners (switches.flip.post_corners): the short form and the 1.62 V
    corners that are thin after extraction."""
    return flip_keys(spec)["post_corners"]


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
    ap.add_argument("--post-corners", choices=["spec", "short", "all"], default="spec",
                    help="post-layout corners: switches.flip.post_corners (default), the short form, or all 45")
    ap.add_argument("--budget", default=None, metavar="CORNER",
                    help="error budget at one corner (process/temp/vdd, e.g. ss/125/1.62): schematic and extracted")
    ap.add_argument("spec_file", nargs="?", default=None)
    a = ap.parse_args(argv)
    spec = load(a.spec_file) if a.spec_file else load()
    op = Path(a.opamp_path) if a.opamp_path else default_opamp_path(a.opamp)
    if a.budget:
        from .spec import SpecError, check_corner
        try:
            p, tc, v = a.budget.split("/")
            c = check_corner({"process": p, "temp": float(tc), "vdd": float(v)}, "--budget")
        except ValueError:
            raise SpecError(f"--budget: expected process/temp/vdd, got {a.budget!r}") from None
        nl = netlists(spec, a.opamp, op, FDIR / "netlists")
        pex = BUILD / "layout" / "frontend_flip" / "top" / "pex" / "frontend_flip_pex.spice"
        rows = [budget_run(spec, c, nl["frontend"], post=False)]
        if pex.exists():
            rows.append(budget_run(spec, c, pex, post=True))
        (FDIR / f"budget_{corner_name(c)}.json").write_text(json.dumps(rows, indent=1, default=str))
        print(f"flip: {write_budget(spec, rows, REPORTS / 'holdpath-flip-budget.md')}", file=sys.stderr)
        return 0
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
        pc = {"all": all_corners, "short": short_corners, "spec": flip_post_corners}[a.post_corners](spec)
        return layout_main(spec, a.opamp, op, pc, reuse=a.reuse_layout)
    if a.report_only:
        res = json.loads((FDIR / "pre_all.json").read_text())
        write_report(spec, res, a.opamp, REPORTS / "holdpath-flip.md", f"Flip-around hold, pre-layout, {len(res)} corners")
        return 0
    corners = all_corners(spec) if a.all else short_corners(spec)
    t0 = time.time()
    res = pre_layout(spec, corners, a.opamp, op, "all" if a.all else "short")
    out = Path(a.out) if a.out else REPORTS / f"holdpath-flip{'' if a.all else '-short'}.md"
    write_report(spec, res, a.opamp, out, f"Flip-around hold, pre-layout, {len(corners)} corners",
                 note=f"Run time {time.time() - t0:.0f} s.")
    print(f"flip: {out}", file=sys.stderr)
    return 0 if all(r["pass"] for r in table_rows(spec, res, "th_flip")) else 1


def pre_layout(spec: dict, corners: list[dict], opamp: str, opamp_path: Path, name: str) -> dict:
    """The pre-layout FFT (kT/C on) of frontend_flip with this op-amp at `corners`; the results are also
    written to build/flip/pre_<name>.json (the datasheet and the flow read them)."""
    nl = netlists(spec, opamp, opamp_path, FDIR / "netlists")
    res = run(spec, corners, nl["frontend"], opamp=opamp)
    FDIR.mkdir(parents=True, exist_ok=True)
    (FDIR / f"pre_{name}.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def budget_run(spec: dict, corner: dict, fe_path: Path, post: bool, quiet: bool = False) -> dict:
    """The error budget at one corner (noiseless, as reports/holdpath-budget.md): the schematic frontend_flip,
    or (post) the extracted one through the pin adapter with x, a and clkb named."""
    cn = corner_name(corner)
    if post:
        named, nodes = budget_nodes_extracted(fe_path, FDIR / "budget" / "frontend_flip_pex_named.spice")
        cell = post_adapter(named, FDIR / "budget" / "flip_post.spice")
        j = fft_job(spec, corner, cell, cell="flip_post", tag="budget_post",
                    budget_nodes=nodes, phase_nodes=nodes)
    else:
        j = fft_job(spec, corner, fe_path, tag="budget_pre", budget_nodes=budget_nodes_schematic())
    r = sim.run_all([j], quiet=quiet)[j.name]
    row = evaluate(spec, r)
    row.update(corner=cn, post=post)
    if r.ok:
        row["budget"] = budget_eval(spec, r.values)
    return row


def write_budget(spec: dict, rows: list[dict], out: Path) -> Path:
    lim, brief = spec["table"]["sndr"]["limit"], spec["table"]["sndr"]["brief"]
    L = ["# Flip-around hold: error budget", "",
         "Generated by `python -m fullrate.flip --budget CORNER` (noiseless flipfft decks with node probes; method of "
         "reports/holdpath-budget.md). By charge conservation on the virtual-ground node x: out(read) = s + q + x(read) "
         "+ l, with s = a - x when the hold phase starts (clkb at 10 % of VDD: the charge sampled on C, the input switch "
         "and the bottom-plate edge open), q = (a - x)(read) - s (charge moved onto C in hold: the input pair's frozen "
         "gate charge, S5's injection), x(read) (the op-amp's input not yet settled: hold settling) and l = out - a "
         "(S7 and the load). Each column is the SNDR of the running sum; the added error of a step is its "
         "SNDR-equivalent, 1/S_added = 1/S_out - 1/S_in ('-': adds nothing measurable). Extracted decks: the nets "
         "x, a and the clock phases found through the devices that touch them (flip.EXTRACTED_PROBES). "
         f"Limit {lim} dB, brief {brief} dB.", "",
         "| corner | netlist | read | s dB | s+q dB | a (s+q+x) dB | out dB | limit dB | brief dB | added by q dB | added by x (hold settling) dB | added by l (S7, load) dB | dominant added term |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        b = r.get("budget")
        if not b:
            L.append(f"| {r['corner']} | {'extracted' if r['post'] else 'schematic'} | - | FAILED ({r.get('error')}) | | | | {lim} | {brief} | | | | |")
            continue
        for lab, dt in READS:
            adds = {"charge moved onto C (frozen input charge)": b[f"add_sq_{lab}"], "hold settling (x at the read)": b[f"add_a_{lab}"],
                    "S7 and the load": b[f"add_out_{lab}"]}
            worst = min(((v, k) for k, v in adds.items() if v is not None), default=(None, "-"))
            dom = worst[1]
            if worst[0] is None or (b["s"] is not None and b["s"] < worst[0]):
                dom = "sampled charge (s)"
            L.append(f"| {r['corner']} | {'extracted' if r['post'] else 'schematic'} | {lab} ({dt * 1e9:g} ns earlier) | "
                     f"{_f(b['s'])} | {_f(b[f'sq_{lab}'])} | {_f(b[f'a_{lab}'])} | {_f(b[f'out_{lab}'])} | {lim} | {brief} | "
                     + " | ".join("-" if b[f"add_{k}_{lab}"] is None else f"{b[f'add_{k}_{lab}']:.1f}" for k in ("sq", "a", "out"))
                     + f" | {dom} |")
    L += ["", "Phases in these decks: " + "; ".join(
        f"{r['corner']} {'extracted' if r['post'] else 'schematic'}: "
        + ({True: 'in order', False: 'WRONG', None: 'not measured'}[r.get('phase_ok')]) + ", "
        + ", ".join(f"{k} {v:.2f} ns" for k, v in phase_gaps(r.get("phases") or {}).items() if v is not None)
        for r in rows) + "."]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    return out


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
    # pre- and post-layout decks in one queue (the extracted ones, several minutes each, start first); the
    # extracted decks probe the cell's phases through the nets of the gates they drive (phase gate after layout)
    na = noise_na(spec, corners)
    jobs = {("pre", corner_name(c)): fft_job(spec, c, Path(st["netlists"]["frontend"]), tag="pre",
                                             noise_na=na[corner_name(c)]) for c in corners}
    if pex:
        named, nodes = budget_nodes_extracted(Path(pex), FDIR / "post" / "frontend_flip_pex_named.spice")
        ad = post_adapter(named, FDIR / "post" / "flip_post.spice")
        jobs.update({("post", corner_name(c)): fft_job(spec, c, ad, cell="flip_post", tag="post", noise_na=na[corner_name(c)],
                                                       phase_nodes=nodes) for c in corners})
    rr = sim.run_all(list(jobs.values()))
    res_pre, res_post = {}, {}
    for (kind, cn), j in jobs.items():
        (res_pre if kind == "pre" else res_post)[cn] = evaluate(spec, rr[j.name])
    for cn, r in res_pre.items():
        r.update(na=na.get(cn, 0.0), opamp=opamp)
    (FDIR / "post.json").write_text(json.dumps({"pre": res_pre, "post": res_post, "layout_ok": st["ok"],
                                                "opamp": opamp, "seconds": round(time.time() - t0)},
                                               indent=1, default=str))
    write_post(spec)
    return 0 if st["ok"] and res_post and all(r["pass"] for r in table_rows(spec, res_post, "th_flip-post")) else 1


if __name__ == "__main__":
    sys.exit(main())
