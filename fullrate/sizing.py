"""Size the three op-amps from the spec and the ngspice device data with the coded method (design.py).

Every W, L, multiplier and passive follows from spec/frontend.yaml (the designer's choices) and the tt
27 C device table; nothing is typed in by hand here except the structural choices commented below.
The hand predictions made on the way are kept in `hand` for the milestone report.
"""
from __future__ import annotations

import hashlib
import json
import math
import subprocess

from . import BUILD
from . import design as D

# kit passives (model equations of sky130_fd_pr__res_high_po / cap_mim_m3_1, nominal parameters in
# libs.tech/combined/continuous/parameters_{res,cap}_nom.spice): used to turn R and C into w, l
RES_RSH = 325.0        # ohm/sq, sw_sky130_fd_pr__res_high_po_rs
RES_HEAD = 345.8312    # ohm*um, rhead_ps (one head per resistor in the model)
RES_W = 1.41           # um, the kit's 1p41 width: low head resistance, good matching
MIM_CA = 2.0e-15       # F/um2, sw_cap_mim_ca
MIM_DW = 0.15          # um, sw_cap_mim_dw
MIM_MAX = 30.0         # um, largest side of one MIM unit we draw
FINGER_MAX = 5.0       # um, widest finger: keeps gate resistance and layout aspect sane
UNIT_P_MIN_W = 1.0
MCV_FINGER_MAX = 15.0    # um, the (c) vcn MOS capacitor's fingers (size_c)
SOURCE_FINGER_MAX = 9.0   # um, PMOS current-source unit fingers of (a), (b) at design.l_source
KEEPER_FINGER_MAX = 10.0  # um, fingers of (c)'s slew-keeper source MKP (size_c; layout/opamp_c.yaml)
# M6 length (structural choice, design-log 2026-12-17): M6's gate is most of C1, the first-stage output
# node. C1 sets both the Rz*C1 pole of (a)/(b) (Rz = (1+CL/Cc)/gm6 is about 1 kOhm, C1 about 0.6 pF at
# L = 1 um: a pole near 270 MHz) and, in (c), p2 = gm6 Cc/(C1 (CL+Cc)). Gate area scales as (W/L) L^2,
# so L = 0.5 um cuts C1 by about 2x at the same Vgs even though W/L rises. The gain cost falls on the
# second stage only (ro6 with lambda_n 0.096/V instead of 0.056/V): about -1.4 dB.
L6 = 0.5


def _interp(table: dict, x: float) -> float:
    """Linear interpolation in a {'0.1': v, ...} table (device data at three overdrives)."""
    pts = sorted((float(k), v) for k, v in table.items())
    if x <= pts[0][0]:
        (x0, y0), (x1, y1) = pts[0], pts[1]
    elif x >= pts[-1][0]:
        (x0, y0), (x1, y1) = pts[-2], pts[-1]
    else:
        i = next(i for i in range(1, len(pts)) if pts[i][0] >= x)
        (x0, y0), (x1, y1) = pts[i - 1], pts[i]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def _round(x: float, q: float = 0.01) -> float:
    return round(round(x / q) * q, 4)


def mos(w: float, l: float, nf: int | None = None, m: int = 1) -> dict:
    """A device entry; w is the total width of one instance (nf fingers of w/nf each)."""
    if nf is None:
        nf = max(1, math.ceil(w / FINGER_MAX - 1e-9))
    w = max(_round(w / nf, 0.01), 0.42) * nf     # the kit's minimum finger width is 0.42 um
    return {"w": round(w, 4), "l": l, "nf": int(nf), "m": int(m)}


def res_high_po(r: float, w: float = RES_W) -> dict:
    """res_high_po of resistance r: R = RES_HEAD/(w+0.156) + RES_RSH (l + 0.247)/w (model equation)."""
    head = RES_HEAD / (w + 0.1558)
    l = (r - head) * w / RES_RSH - 0.247
    if l < 0.5:
        raise ValueError(f"res_high_po: {r:.0f} ohm needs l = {l:.2f} um < 0.5 um at w = {w}")
    return {"w": w, "l": _round(l), "r": r}


def mim(c: float) -> dict:
    """cap_mim_m3_1 of capacitance c as m equal squares of side <= MIM_MAX."""
    m = 1
    while True:
        side = math.sqrt(c / m / MIM_CA) - MIM_DW
        if side <= MIM_MAX:
            break
        m += 1
    side = _round(side, 0.05)
    return {"w": side, "l": side, "m": m, "c": c}


def devdata(dev: dict, key: str, l: float, corner: str = "tt_27") -> dict:
    data = dev.get("data", dev)
    return data[corner][f"{key}_L{l}"]


_BIAS_DECK = """* beta-multiplier calibration: MB1..MB4, RB and start-up exactly as in cells/opamp.spice.j2
{lib}
{counts}
.temp {temp}
.param rbl={l0}
vdd vdd 0 {vdd}
XMB1 vbn vbn 0 0 {nmos} w={b1[w]} l={b1[l]} nf={b1[nf]} m=1
XMB2 vbp vbn nrb 0 {nmos} w={b1[w]} l={b1[l]} nf={b1[nf]} m=4
XMB3 vbn vbp vdd vdd {pmos} w={u[w]} l={u[l]} nf={u[nf]} m=1
XMB4 vbp vbp vdd vdd {pmos} w={u[w]} l={u[l]} nf={u[nf]} m=1
XRB nrb 0 0 sky130_fd_pr__res_high_po w={rw} l={{rbl}}
XMS1 su 0 vdd vdd {pmos} w=0.42 l=20 nf=1 m=1
XMS2 su vbn 0 0 {nmos} w=1 l={lb} nf=1 m=1
XMS3 vbp su vbn 0 {nmos} w=1 l={lb} nf=1 m=1
.control
{sweep}
echo "RESULT done 1"
.endc
.end
"""


def calibrate_rb(spec: dict, b1: dict, unit: dict, rb_hand: float, i_target: float) -> tuple[float, dict]:
    """Explicit correction of the beta-multiplier R_B by ngspice operating points of the bias cell.

    Why: beta_multiplier_rb assumes square law and no body effect; MB2 (Vov about 0.09 V, source at
    I*RB) sits in moderate inversion with Vsb > 0, so the hand RB gives about 26 % more current at tt
    (reports/design-log.md, 2026-12-17). The cell is simulated at the spec's first short corner (tt,
    27 C, nominal VDD) for R_B lengths 0.7 .. 1.5 x the hand length, and the length giving I(MB1) =
    i_target is interpolated in log(I) vs log(l). Cached under build/sizing by a hash of the deck.
    """
    from . import sim
    c = spec["corners"]["short"][0]
    d = spec["design"]
    l0 = res_high_po(rb_hand)["l"]
    # 0.7 .. 3 x the hand length: a target outside the swept range is an error, never a clamp (a lower
    # bias overdrive needs about 2 x the hand length; np.interp would silently hold the last point)
    ls = [_round(l0 * f) for f in (0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.35, 1.5, 1.75, 2.0, 2.5, 3.0)]
    sweep = "\n".join(f"alterparam rbl={l}\nreset\nop\nlet r=@m.xmb1.m{d['nmos']}[id]\n"
                       f"echo \"RESULT i_{k} $&r\"" for k, l in enumerate(ls))
    deck = _BIAS_DECK.format(counts=sim.COUNTS, lib=sim.lib_line(c["process"]), temp=c["temp"], vdd=c["vdd"],
                             l0=ls[0], nmos=d["nmos"], pmos=d["pmos"], b1=b1, u=unit, rw=RES_W, lb=float(d["l_bias"]),
                             sweep=sweep)
    key = hashlib.sha256(deck.encode()).hexdigest()[:16]
    wd = sim.prepare_dir(BUILD / "sizing")
    cache = wd / f"rbcal_{key}.json"
    if cache.exists():
        cur = json.loads(cache.read_text())
    else:
        (wd / f"rbcal_{key}.spice").write_text(deck)
        r = sim.run_one(sim.Job(f"rbcal_{key}", wd / f"rbcal_{key}.spice"))
        if not r.ok:
            raise RuntimeError(f"R_B calibration deck failed: {r.error}")
        cur = [r.values[f"i_{k}"] for k in range(len(ls))]
        cache.write_text(json.dumps(cur))
    import numpy as np
    x, y = np.log(ls), np.log(np.abs(cur))
    order = np.argsort(y)
    if not y.min() <= math.log(i_target) <= y.max():
        raise RuntimeError(f"R_B calibration: {i_target * 1e6:.2f} uA outside the swept "
                           f"{math.exp(y.min()) * 1e6:.2f} .. {math.exp(y.max()) * 1e6:.2f} uA")
    l_cal = float(np.exp(np.interp(math.log(i_target), y[order], x[order])))
    rb = (RES_HEAD / (RES_W + 0.1558) + RES_RSH * (l_cal + 0.247) / RES_W)
    return rb, {"rb_cal_l": ls, "rb_cal_i": cur, "rb_cal_len": l_cal}


NMOS_LVT = "sky130_fd_pr__nfet_01v8_lvt"

_M8_DECK = """* M8 calibration: opamp_b as a unity-gain buffer at vcm, M8's channel conductance at Vds = 0
{lib}
{counts}
.temp {temp}
.include {netlist}
vdd vdd 0 {vdd}
vin inp 0 {vcm}
xdut inp out out vdd 0 opamp_b
.control
op
let g = @m.xdut.xm8.m{model}[gds]
echo "RESULT gds $&g"
echo "RESULT done 1"
.endc
.end
"""


def calibrate_m8(spec: dict, dv: dict, rz_target: float) -> tuple[float, dict]:
    """W8 giving Rz = rz_target at the first short corner (tt): one op of the provisional cell, then
    W8' = W8 (1/gds)/rz_target, since a deep-triode channel's conductance is proportional to W.
    Cached under build/sizing by a hash of the deck and netlist."""
    from . import sim
    from .netlist import render
    d = spec["design"]
    c = spec["corners"]["short"][0]
    wd = sim.prepare_dir(BUILD / "sizing")
    text = render("cells/opamp_b.spice.j2", None, dev=dv, nmos=d["nmos"], pmos=d["pmos"], title="cal",
                  spec_hash="cal", seed=0)
    from .benches import bench_vcm
    vcm = bench_vcm(spec, "b")     # (b)'s own operating common mode (its benches', design.b.vcm_bench)
    key = hashlib.sha256((text + str(c) + str(vcm)).encode()).hexdigest()[:16]
    cache = wd / f"m8cal_{key}.json"
    if cache.exists():
        gds = json.loads(cache.read_text())
    else:
        nl = wd / f"m8cal_{key}_opamp_b.spice"
        nl.write_text(text)
        deck = wd / f"m8cal_{key}.spice"
        deck.write_text(_M8_DECK.format(counts=sim.COUNTS, lib=sim.lib_line(c["process"]), temp=c["temp"],
                                        vdd=c["vdd"], vcm=vcm, netlist=nl.name, model=NMOS_LVT))
        r = sim.run_one(sim.Job(f"m8cal_{key}", deck))
        if not r.ok or "gds" not in r.values:
            raise RuntimeError(f"M8 calibration deck failed: {r.error}")
        gds = r.values["gds"]
        cache.write_text(json.dumps(gds))
    w8 = dv["M8"]["w"] / (rz_target * gds)
    return w8, {"m8_w_hand": dv["M8"]["w"], "m8_rz_hand_sim": 1.0 / gds, "m8_w_cal": w8}


def stage_model(spec: dict, topo: str) -> str:
    """NMOS model of the mirror M4/M5, the second stage M6 (and MB7, which tracks M4) of (a) and (b):
    design.nmos_stage when given (sky130_fd_pr__nfet_01v8_lvt: lower Vgs4, so the input window's low end
    and the first-stage output sit lower; design-log, issue 15). (c) keeps design.nmos."""
    from .spec import design_for
    d = design_for(spec, topo)
    return d.get("nmos_stage", d["nmos"]) if topo in "ab" else d["nmos"]


def stage_devices(spec: dict, dev: dict, model: str) -> dict:
    """Device data (tt 27 C) for the stage NMOS: the spec's own table when it is design.nmos, else the
    same characterisation deck run with design.nmos = model (cached apart under build/sizing)."""
    d = spec["design"]
    if model == d["nmos"]:
        return dev
    from . import devices
    s2 = {**spec, "design": {**d, "nmos": model}}
    return devices.characterise(s2, only_tt=True, quiet=True, build=BUILD / "sizing" / f"devices_{model}")


def size_opamp(spec: dict, dev: dict, topo: str) -> dict:
    from .spec import design_for
    d = design_for(spec, topo)      # design.ab's keys replace design's for (a), (b) (issue 15)
    if topo == "c" and "power_budget" in (spec["design"].get("c") or {}):
        # (c)'s own budget: its long bias mirror (design.c.l_bias_mirror) and slew keeper move the corner
        # spread of the current and add a leg (design-log 23)
        d = {**d, "power_budget": float(spec["design"]["c"]["power_budget"])}
    vdd = spec["supply"]["vdd"]
    cl = spec["load"]["cl"]
    L, LB = float(d["l"]), float(d["l_bias"])
    vs = d["vdsat"]
    # the NMOS mirror M4/M5 may be longer than the signal length: its Vt mismatch, referred to the input
    # by gm4/gm1 (about 1.2), dominates the offset sigma (design-log, session 2)
    LM = float(d.get("l_mirror", L))
    nmos_st = stage_model(spec, topo)
    dst = stage_devices(spec, dev, nmos_st)
    # n: the stage NMOS (M4, M5, M6, MB7; M8 and MB6 when the stage is lvt too); nb: the bias NMOS
    # p: the input pair, at design.l_input for (a), (b) (gate area: offset and first-stage gds at the
    # hot fast-PMOS corner against input capacitance and kickback; design-log, issue 15)
    LI = float(d.get("l_input", L)) if topo in "ab" else L
    n, p, nb = devdata(dst, "n", L), devdata(dev, "p", LI), devdata(dev, "n", LB)
    nm = devdata(dst, "n", LM)
    # PMOS current sources (M3, M7, MB3..MB5; MB8 of c) at design.l_source for (a), (b): the lvt PMOS has
    # lambda 0.12/V at L = 1 um; the beta multiplier's MB3:MB4 ratio and M3 near its edge at 1.62 V then
    # gave the bias current +20 % and the tail a further drop from 1.62 to 1.98 V (design-log, issue 15)
    LS = float(d.get("l_source", L)) if topo in "ab" else L
    ps = devdata(dev, "p", LS)
    kpn = lambda vov, x=n: _interp(x["kp_vov"], vov)
    kpp = lambda vov: _interp(p["kp_vov"], vov)
    gmid_n = lambda vov, x=n: _interp(x["gm_id"], vov)
    gmid_p = lambda vov: _interp(p["gm_id"], vov)
    h: dict = {}

    # 1. Cc from the load, gm1 from the design GBW (Cc = gm1/wT), input current from measured gm/Id
    cc = d["cc_over_cl"] * cl
    gm1 = cc * 2 * math.pi * d["gbw_design"]
    i1 = gm1 / gmid_p(vs["input"])
    # 2. supply current from the power budget; the bias takes bias_fraction in three equal legs
    cur = D.supply_currents(d["power_budget"], vdd, d["bias_fraction"])
    i_total = cur["i_tail"] + cur["i_out"] + cur["i_bias"]
    i_unit = cur["i_bias"] / 3
    m3 = max(2, round(2 * i1 / i_unit))
    i_tail = m3 * i_unit
    i1 = i_tail / 2
    m7 = math.floor((i_total - cur["i_bias"] - i_tail) / i_unit)
    i_out = m7 * i_unit
    h.update(i_total=i_total, i_unit=i_unit, i_tail=i_tail, i_out=i_out, i_d1=i1, cc=cc, gm1_target=gm1)

    # 3. W/L from the chosen Vdsat: (W/L) = 2 I / (KP Vdsat^2), KP read at that overdrive
    wl_unit = D.wl_from_vdsat(i_unit, _interp(ps["kp_vov"], vs["tail"]), vs["tail"])
    wl1 = D.wl_from_vdsat(i1, kpp(vs["input"]), vs["input"])
    # a longer mirror keeps Vgs4 = Vth(L) + Vdsat_mirror (the ICMR low end and M6's gate stay put):
    # its overdrive rises by Vth(L) - Vth(LM), which also lowers gm4 and so its input-referred mismatch
    vov4 = vs["mirror"] + n["vth"] - nm["vth"]
    wl4 = D.wl_from_vdsat(i1, kpn(vov4, nm), vov4)
    # M6 has the same Vgs as M4 (n5 sits at Vgs4: no systematic offset) but its own length L6, so its
    # overdrive is Vgs4 - Vth(L6):  vov6 = Vth(L) + Vdsat_mirror - Vth(L6),  (W/L)6 = 2 I6/(KP(L6) vov6^2)
    # (a), (b): design.l_m6 when given (with the low-Vth stage NMOS, Vth(0.5 um) is 32 mV above Vth(1 um),
    # which at a low mirror overdrive leaves M6 in weak inversion and very wide; design-log, issue 15)
    l6 = float(d.get("l_m6", L6)) if topo in "ab" else L6
    n6 = devdata(dst, "n", l6)
    vov6 = n["vth"] + vs["mirror"] - n6["vth"]
    wl6 = D.wl_from_vdsat(i_out, _interp(n6["kp_vov"], vov6), vov6)
    gm1 = i1 * gmid_p(vs["input"])
    gm6 = i_out * _interp(n6["gm_id"], vov6)
    gm4 = i1 * gmid_n(vov4, nm)
    h.update(vov4=vov4, wl1=wl1, wl4=wl4, wl6=wl6, wl_unit=wl_unit, gm1=gm1, gm6=gm6, gm4=gm4)

    # 4. gain from the gm and output-resistance product (lambda from the op points)
    h["a0"] = D.dc_gain(gm1, gm6, D.ro(p["lambda"], i1), D.ro(nm["lambda"], i1),
                        D.ro(n6["lambda"], i_out), D.ro(ps["lambda"], i_out))
    h["vov6"] = vov6
    h["a0_db"] = 20 * math.log10(h["a0"])
    h["gbw"] = gm1 / (2 * math.pi * cc)
    h["slew"] = D.slew(i_tail, cc, i_out, cl)
    h["icmr"] = D.icmr(vdd, 0.0, n["vth"], vs["mirror"], p["vth"], vs["tail"], vs["input"])
    h["out_range"] = D.output_range(vdd, 0.0, vs["mirror"], vs["tail"])
    # 5. mirror pole gm4/C4 > sqrt(3) wT, C4 = gate caps of M4, M5 + drain caps at node 4
    c4 = 2 * wl4 * LM * (nm["cgg_per_um"] + nm["cdb_per_um"]) + wl1 * LI * (p["cgd_per_um"] + p["cdb_per_um"])
    h.update(c4=c4, mirror_pole_ok=D.mirror_pole_ok(gm4, c4, d["gbw_design"]),
             wl4_min=D.min_wl4(kpn(vov4, nm), i1, c4, d["gbw_design"]),
             mirror_pole_hz=gm4 / c4 / (2 * math.pi))
    # 6. Rz: the LHP zero cancels the real output pole. D.rz_miller puts the zero at gm6/CL, which
    # holds only for C1 << Cc; here C1 (M6's gate) is about 0.6 Cc, and the real pole is lower:
    # |p2| = gm6 Cc/(C1 CL' + Cc (C1 + CL')) (D.miller_p2), CL' = CL + drain caps of M6, M7.
    # Zero of D.miller_tf: |z| = 1/(Cc (Rz - 1/gm6)); |z| = |p2|  =>  Rz = 1/gm6 + 1/(Cc |p2|).
    # (design-log 2026-12-17: Rz swept 0.5..2.8 x rz_miller at three corners, PM peaked near 1.8 x;
    # this relation gives 1.66 x.)
    c1 = wl6 * l6 * n6["cgg_per_um"] + wl4 * LM * nm["cdb_per_um"] + wl1 * LI * p["cdb_per_um"]
    h["c1"] = c1
    cl_eff = cl + wl6 * l6 * n6["cdb_per_um"] + m7 * max(wl_unit * LS, UNIT_P_MIN_W) * ps["cdb_per_um"]
    p2 = D.miller_p2(gm6, c1, cl_eff, cc)
    h["rz_miller"] = D.rz_miller(gm6, cl, cc)
    h["rz_cancel"] = 1.0 / gm6 + 1.0 / (cc * p2)
    # (a), (b): Rz = k_rz x the cancelling value (design.k_rz for the res_high_po Rz of (a),
    # design.k_rz_track for (b)'s triode M8; default 1). With M6 at L = 0.35 um the measured PM at the hot
    # corners peaks above the relation's Rz, and the zero moved below p2 lifts the loop gain near the
    # crossing (GBW at the cold corner) while Cc/CL buys the phase back (design-log, issue 15 session 4)
    k_rz = 1.0
    if topo == "a":
        k_rz = float(d.get("k_rz", 1.0))
    elif topo == "b":
        k_rz = float(d.get("k_rz_track", d.get("k_rz", 1.0)))
    h["k_rz"] = k_rz
    h["rz"] = k_rz * h["rz_cancel"]
    h["p2_hz"] = p2 / (2 * math.pi)

    dv: dict = {}
    stm = {} if nmos_st == d["nmos"] else {"model": nmos_st}
    # fingers in fours: the pair is laid out as a 2x2 common centroid (ABBA over BAAB)
    # design.w_finger_input ((a), (b); default FINGER_MAX): the pair's widest finger. Fewer, wider fingers
    # make the pair's units narrower, so the n4/n5/tail tracks along its rows are shorter (extracted
    # capacitance at n4, n5, tail); the kit model's gain also rises with the finger width (design-log 32)
    fmax1 = float(d.get("w_finger_input", FINGER_MAX)) if topo in "ab" else FINGER_MAX
    dv["M1"] = mos(wl1 * LI, LI, nf=4 * max(1, math.ceil(wl1 * LI / fmax1 / 4)))
    if topo in "ab" and d.get("pair_nwell", "tail") == "vdd":
        # n-well on VDD (design.pair_nwell): Vsb = VDD - V(tail) raises |Vth1| most where the tail sits
        # low (fast PMOS, hot), which shrinks the window's slide over corners (design-log, issue 15)
        dv["M1"]["bulk"] = "vdd"
    dv["M2"] = dv["M1"]
    dv["M4"] = dv["M5"] = {**mos(wl4 * LM, LM), **stm}
    # M6 likewise in fours: the layouts split it over four units
    dv["M6"] = {**mos(wl6 * l6, l6, nf=4 * max(1, math.ceil(wl6 * l6 / FINGER_MAX / 4))), **stm}
    w_unit = max(wl_unit * LS, UNIT_P_MIN_W)
    # (a), (b) with design.l_source: fingers up to SOURCE_FINGER_MAX, so the 27..29 source units (most of
    # the cell) stay within the area row at the longer length (design-log, issue 15)
    unit = mos(w_unit, LS, nf=max(1, math.ceil(w_unit / SOURCE_FINGER_MAX - 1e-9))) if LS != L else mos(w_unit, LS)
    dv["M3"] = {**unit, "m": m3}
    dv["M7"] = {**unit, "m": m7}
    dv["MB3"] = dv["MB4"] = dict(unit)
    # (a), (b): the beta multiplier's PMOS mirror MB3/MB4 at design.l_bias_mirror, same W/L (same Vov):
    # its Vt mismatch sets the bias current's sigma (sigma(I)/I ~ gm/Id sigma(dVt) times the cell's gain
    # from the MB3:MB4 ratio to I), and the tail, output and Rz-tracking currents all copy that current:
    # the GBW and slew sigma under mismatch (design-log, issue 15 session 4). Area x (LBM/LS)^2.
    # W at LBM from an ngspice width sweep so that |Vgs| at i_unit equals the unit's at LS: M3, M7 (and
    # MB5) then copy i_unit 1:1 (a same-W/L scaling gave them +15 %: Vth and lambda depend on L).
    LBM = float(d.get("l_bias_mirror", LS)) if topo in "ab" else LS
    if LBM != LS:
        swu = wsweep(spec, d["pmos"], LS, i_unit, sign=-1)
        swb = wsweep(spec, d["pmos"], LBM, i_unit, sign=-1)
        wb = _w_for(swb, swb["vgs"], _at(swu, swu["vgs"], unit["w"]))
        h.update(vsg_unit=_at(swu, swu["vgs"], unit["w"]), w_bias_mirror=wb)
        dv["MB3"] = dv["MB4"] = mos(wb, LBM, nf=max(1, math.ceil(wb / SOURCE_FINGER_MAX - 1e-9)))
    dv["CC"] = mim(cc)

    # 7. beta multiplier: diode MB1 at the mirror Vdsat and L_bias, K = 4, RB from the relation
    # (design.vdsat.bias, default the mirror's: the bias diode's overdrive is its own choice once the
    # mirror is a low-Vth device at moderate inversion)
    vovb = vs.get("bias", vs["mirror"])
    wlb1 = D.wl_from_vdsat(i_unit, kpn(vovb, nb), vovb)
    rb = D.beta_multiplier_rb(i_unit, kpn(vovb, nb), wlb1, 4 * wlb1)
    h.update(wl_b1=wlb1, rb_hand=rb)
    dv["MB1"] = mos(wlb1 * LB, LB)
    dv["MB2"] = {**dv["MB1"], "m": 4}
    rb, cal = calibrate_rb(spec, dv["MB1"], dv["MB3"], rb, i_unit)
    h.update(cal)
    h["rb"] = rb
    dv["RB"] = res_high_po(rb)
    # start-up: a weak long PMOS (sub-uA once running) against MS2; MS3 injects into vbn
    dv["MS1"] = mos(0.42, 20.0)
    dv["MS2"] = mos(1.0, LB)
    dv["MS3"] = mos(1.0, LB)

    if topo == "a":
        dv["RZ"] = res_high_po(h["rz"])
    elif topo == "b":
        # M8 overdrive = that of MB6 (Vgs8 = vb2 - V(n5) = Vgs(MB6) when MB7 matches M4's density)
        # design.vdsat.rz (default the mirror's): while the loop slews, the whole tail current flows
        # through Cc and so through M8, whose channel saturates at Vds ~ Vov8 and then passes at most
        # about gds8 Vov8 / 2 = Vov8 / (2 Rz): at sf/-40 C/1.62 V (Vov8 0.06 V) that was 16 uA of a 45 uA
        # tail, the internal slew (and the settling) of (b) fell behind (a)'s. At a fixed Rz the limit
        # rises in proportion to Vov8 (design-log, issue 15).
        vov8 = vs.get("rz", vs["mirror"])
        # design.l_rz (default design.l): length of M8 and of MB6, its tracking diode (same L, so the same
        # Vth and Vov8 = Vov(MB6)). At a given Rz, (W/L)8 is fixed and M8's gate area goes as L8^2: the
        # triode channel puts about W8 L8 Cox / 2 on n5 (to vb2), part of C1 with M6's gate (design-log 31)
        L8 = float(d.get("l_rz", L))
        n8 = devdata(dst, "n", L8)
        # Rz = 1/(KPn (W/L)8 Vov8) (D.rz_triode) set to the Rz of step 6 (same relation as
        # D.tracking_wl8, with the exact p2 instead of gm6/CL)
        wl8 = 1.0 / (kpn(vov8, n8) * h["rz"] * vov8)
        h.update(wl8=wl8, rz_track=D.rz_triode(kpn(vov8, n8), wl8, vov8))
        # M8 and MB6 are the kit's low-Vth NMOS (matched pair, both with Vsb about Vgs4): the stack
        # vb2 = Vgs(MB7) + Vgs(MB6) was about 1.62 V with nfet_01v8 (body effect at Vsb 0.75 V), which
        # left MB5 no headroom at VDD = 1.62 V; the lvt pair takes about 0.15 V off vb2 at every corner
        # (ngspice op, design-log 2026-12-17). Tracking holds: Vov8 = Vov(MB6) and both follow Vov6.
        dv["M8"] = {**mos(wl8 * L8, L8), "model": NMOS_LVT}
        dv["MB5"] = dict(unit)
        dv["MB6"] = {**mos(D.wl_from_vdsat(i_unit, kpn(vov8, n8), vov8) * L8, L8), "model": NMOS_LVT}
        dv["MB7"] = {**mos(wl4 * LM * i_unit / i1, LM), **stm}
        # The square-law Rz misses the lvt device's own KP and its moderate inversion: one tt op of the
        # whole cell reads M8's channel conductance and scales W8 (Rz ~ 1/W8 in deep triode).
        w8, cal8 = calibrate_m8(spec, dv, h["rz"])
        dv["M8"] = {**mos(w8, L8), "model": NMOS_LVT}
        h.update(cal8)
    elif topo == "c":
        # indirect compensation: its own first stage, mirror, M6 and Cc (size_c, spec design.c)
        size_c(spec, dev, dv, h)
    if topo in "ab":
        g1 = i1 * (p["lambda"] + n["lambda"])
        g2 = i_out * (ps["lambda"] + n6["lambda"])
        rz = h["rz"]
        num, den = D.miller_tf(gm1, gm6, g1, g2, c1, cc, cl, rz)
        try:
            wt, pm = D.unity_gain_pm(num, den)
            h["pm_hand"] = pm
        except ValueError:
            h["pm_hand"] = float("nan")
    return {"devices": dv, "hand": h}


# ---------------------------------------------------------------- topology (c): indirect compensation
_WSWEEP_DECK = """* width sweep: diode-connected {model}, L = {l} um, each at Id = {i} A (one op, every width at once)
{lib}
{counts}
.temp {temp}
vdd vdd 0 {vdd}
{devices}
.control
op
{reads}
echo "RESULT done 1"
.endc
.end
"""
WSWEEP = [round(0.5 * 1.25 ** k, 3) for k in range(30)]     # 0.5 .. 323 um


def wsweep(spec: dict, model: str, l: float, i: float, sign: int = 1) -> dict:
    """ngspice op of one diode-connected device per width in WSWEEP at drain current i, at the first short
    corner: {w: [...], vgs, vth, gm, cgg} (vgs, vth as magnitudes). Used by size_c to pick widths for a
    target overdrive, gm/Id or Vgs at lengths the device table does not hold (and in weak inversion,
    where the square-law table does not apply). Cached under build/sizing by a hash of the deck."""
    from . import sim
    c = spec["corners"]["short"][0]
    devs, reads = [], []
    for k, w in enumerate(WSWEEP):
        if sign > 0:
            devs.append(f"XM{k} d{k} d{k} 0 0 {model} w={w} l={l} nf=1 m=1\nI{k} vdd d{k} {i}")
        else:
            devs.append(f"XM{k} d{k} d{k} vdd vdd {model} w={w} l={l} nf=1 m=1\nI{k} d{k} 0 {i}")
        for q in ("vgs", "vth", "gm", "cgg"):
            reads.append(f"let x=@m.xm{k}.m{model}[{q}]\necho \"RESULT {q}_{k} $&x\"")
    deck = _WSWEEP_DECK.format(model=model, l=l, i=i, counts=sim.COUNTS, lib=sim.lib_line(c["process"]),
                               temp=c["temp"], vdd=c["vdd"], devices="\n".join(devs), reads="\n".join(reads))
    key = hashlib.sha256(deck.encode()).hexdigest()[:16]
    wd = sim.prepare_dir(BUILD / "sizing")
    cache = wd / f"wsweep_{key}.json"
    if cache.exists():
        return json.loads(cache.read_text())
    (wd / f"wsweep_{key}.spice").write_text(deck)
    r = sim.run_one(sim.Job(f"wsweep_{key}", wd / f"wsweep_{key}.spice"))
    if not r.ok:
        raise RuntimeError(f"width sweep deck failed: {r.error}")
    out = {"w": WSWEEP}
    for q in ("vgs", "vth", "gm", "cgg"):
        out[q] = [abs(r.values[f"{q}_{k}"]) for k in range(len(WSWEEP))]
    cache.write_text(json.dumps(out))
    return out


def _w_for(sw: dict, y: list[float], target: float) -> float:
    """Width at which the monotonic quantity y(w) equals target (interpolated in log w)."""
    import numpy as np
    x = np.log(sw["w"])
    y = np.asarray(y)
    order = np.argsort(y)
    if not (y.min() <= target <= y.max()):
        raise ValueError(f"target {target:.4g} outside the swept range {y.min():.4g} .. {y.max():.4g}")
    return float(np.exp(np.interp(target, y[order], x[order])))


def _at(sw: dict, y: list[float], w: float) -> float:
    import numpy as np
    return float(np.interp(math.log(w), np.log(sw["w"]), y))


def size_c(spec: dict, dev: dict, dv: dict, h: dict) -> None:
    """Topology (c), indirect compensation through the NMOS cascode (cells/opamp_c.spice.j2): resizes the
    first stage, the cascoded mirror, M6 and Cc in dv from spec design.c and the relations of design.py
    (design-log section 13). Currents (tail, M7, bias unit) are the shared ones already in h.

    1. Input pair at Vsg - |Vth| = vdsat_input (width sweep); gm1 read there.
    2. Cc = gm1 / (2 pi gbw_design)  (D.indirect_gbw).
    3. Cascode M4C/M5C at l_cascode: gmc = D.indirect_gmc_for_shelf(gm1, Cc, CA, k_shelf), CA from the
       cascode's own gate capacitance plus M5's drain (iterated: CA depends on the width chosen);
       width from an ngspice width sweep for gm/Id = gmc/i1.
    4. Mirror M4/M5 at l_mirror and vdsat_mirror (width sweep, Vgs - Vth = vdsat_mirror).
    5. M6 at l6 with Vgs6 = Vgs4 (n5 sits at n4: no systematic offset), width sweep at i_out.
    6. vcn held by a MOS capacitor MCV: C = D.indirect_vcn_cap(Cgs4C + Cgs5C, k_vcn) at l_vcn.
    3a (design.c.k_slew): slew keeper Ix = k_slew D.indirect_slew_sink(Cc, CL, I_out, i1), MKN at nc and MKP
       into n5; the cascode is then sized at i1 + Ix (M4C at M5C's current density).
    design.c.l_bias_mirror: MB3/MB4 at that length (width sweep for the unit's Vsg), R_B recalibrated.
    """
    d, dc = spec["design"], spec["design"]["c"]
    nmos, L = d["nmos"], float(d["l"])
    # design.c.nmos_stage: the mirror M4/M5 and M6 (a lower Vgs4 lowers the input window's low end,
    # Vgs4 - |Vthp|); the cascodes, their bias MB9 and MCV stay design.nmos
    nst = dc.get("nmos_stage", nmos)
    stm = {} if nst == nmos else {"model": nst}
    i1, i_out, cl = h["i_d1"], h["i_out"], spec["load"]["cl"]
    p = devdata(dev, "p", L)
    n1 = devdata(dev, "n", 1.0)
    # 1. input pair
    # (width sweep like the rest: the table's square-law KP overstates gm1 by ~20 % at 0.18 V)
    L1 = float(dc["l_input"])
    swp = wsweep(spec, d["pmos"], L1, i1, sign=-1)
    w1 = _w_for(swp, [g - t for g, t in zip(swp["vgs"], swp["vth"])], dc["vdsat_input"])
    gm1 = _at(swp, swp["gm"], w1)
    vsg1 = _at(swp, swp["vgs"], w1)
    # 2. Cc
    cc = D.cc_from_gbw(gm1, dc["gbw_design"])
    # 4. mirror (before the cascode: its drain capacitance is part of CA)
    lm = float(dc["l_mirror"])
    swm = wsweep(spec, nst, lm, i1)
    vov = [g - t for g, t in zip(swm["vgs"], swm["vth"])]
    w4 = _w_for(swm, vov, dc["vdsat_mirror"])
    vgs4 = _at(swm, swm["vgs"], w4)
    gm4 = _at(swm, swm["gm"], w4)
    # 3a. slew keeper (design.c.k_slew; D.indirect_slew_sink, design-log 22): on a rising slew Cc pushes
    # Cc I_out/(CL + Cc) into nc; once that exceeds what M5 sinks (i1 at the end of the slew) the cascode
    # M5C cuts off and the loop through Cc opens. MKN sinks Ix more at nc and MKP feeds the same Ix into n5,
    # so M5C carries i1 + Ix. Both copy the beta multiplier (MKN of MB1, MKP of MB4, below); a difference of
    # the two currents reaches n5 as an offset dIx/gm1. k_slew < 1: the measured knee (design-log 22).
    ix = 0.0
    if dc.get("k_slew"):
        ix = max(0.0, float(dc["k_slew"]) * D.indirect_slew_sink(cc, cl, i_out, i1))
    # 3. cascode: gm/Id target, CA = Cgg(cascode) + drain junction of M5 (cdb per um from the table);
    # M5C at its own current i1 + Ix, M4C at i1 with the same current density (same Vgs: n4s = nc, so M4
    # and M5 see the same Vds and the mirror keeps its ratio)
    lc = float(dc["l_cascode"])
    ic = i1 + ix
    swc = wsweep(spec, nmos, lc, ic)
    gmid = [g / ic for g in swc["gm"]]
    ca = 0.0
    for _ in range(6):
        gmc = D.indirect_gmc_for_shelf(gm1, cc, ca, dc["k_shelf"])
        wc = _w_for(swc, gmid, gmc / ic)
        ca = _at(swc, swc["cgg"], wc) + (w4 + wc) * n1["cdb_per_um"]
    wc4 = wc * i1 / ic
    cgs_c = _at(swc, swc["cgg"], wc) * (1 + i1 / ic)
    # 5. M6: same Vgs as the mirror at its own current
    l6 = float(dc["l6"])
    sw6 = wsweep(spec, nst, l6, i_out)
    w6 = _w_for(sw6, sw6["vgs"], vgs4)
    gm6 = _at(sw6, sw6["gm"], w6)
    c1 = _at(sw6, sw6["cgg"], w6) + w1 * p["cdb_per_um"] + wc * n1["cdb_per_um"]
    # 6. cascode-gate bias capacitor: gate area from the table's gate capacitance per um2 (L = 1 um)
    cvcn = D.indirect_vcn_cap(cgs_c, dc["k_vcn"])
    cox = n1["cgg_per_um"] / 1.0
    lv = float(dc["l_vcn"])
    wv = cvcn / (cox * lv)

    # design.c.w_finger_input (default FINGER_MAX): the pair's widest finger, in fours as (a), (b): narrower
    # units, shorter n4/n5/tail tracks along the pair's rows (the first-stage wiring, design-log 33c)
    fmax1 = float(dc.get("w_finger_input", FINGER_MAX))
    dv["M1"] = dv["M2"] = mos(w1, L1, nf=4 * max(1, math.ceil(w1 / fmax1 / 4)))
    if dc.get("pair_nwell", "tail") == "vdd":
        # n-well on VDD: Vsb = VDD - V(tail) raises |Vth1| most where the tail sits lowest (fast PMOS,
        # hot), which lifts the tail and M1's Vsd there (gain and window low end at fs/125)
        dv["M1"] = dv["M2"] = {**dv["M1"], "bulk": "vdd"}
    dv["M4"] = dv["M5"] = {**mos(w4, lm), **stm}
    dv["M5C"] = mos(wc, lc)
    dv["M4C"] = mos(wc4, lc) if ix > 0 else dv["M5C"]
    dv["M6"] = {**mos(w6, l6, nf=4 * max(1, math.ceil(w6 / FINGER_MAX / 4))), **stm}
    if "l_source" in dc:
        # PMOS current sources (M3, M7, MB3, MB4, MB8) at their own length: lambda of the lvt PMOS
        # 0.12/V at 1 um moved the bias current with the supply and starved the tail at 1.62 V
        ls = float(dc["l_source"])
        ps = devdata(dev, "p", ls)
        w_unit = max(D.wl_from_vdsat(h["i_unit"], _interp(ps["kp_vov"], d["vdsat"]["tail"]),
                                     d["vdsat"]["tail"]) * ls, UNIT_P_MIN_W)
        unit = mos(w_unit, ls, nf=max(1, math.ceil(w_unit / SOURCE_FINGER_MAX - 1e-9)))
        dv["M3"] = {**unit, "m": dv["M3"]["m"]}
        dv["M7"] = {**unit, "m": dv["M7"]["m"]}
        dv["MB3"] = dv["MB4"] = dict(unit)
    # R_B is recalibrated once below, after every change of the beta multiplier's devices (MB1, MB3)
    recal = any(k in dc for k in ("l_source", "l_bias_nmos", "l_bias_mirror"))
    unit = {k: v for k, v in dv["M3"].items() if k != "m"}
    if "l_bias_nmos" in dc:
        # the beta multiplier's NMOS MB1/MB2 at their own length, same W/L (R_B recalibrated below); MKN, a copy
        # of MB1, follows it. Measured: MB1/MB2/MKN at 4x area took 0.36 mV^2 of the offset variance, MKN alone
        # none (design-log 29)
        lbn = float(dc["l_bias_nmos"])
        b1 = dv["MB1"]
        wbn = b1["w"] * lbn / b1["l"]
        dv["MB1"] = mos(wbn, lbn, nf=max(b1.get("nf") or 1, math.ceil(wbn / FINGER_MAX - 1e-9)))
        dv["MB2"] = {**dv["MB1"], "m": dv["MB2"].get("m", 4)}
    if "l_bias_mirror" in dc:
        # the beta multiplier's PMOS mirror MB3/MB4 at its own length, W for the unit's Vsg (as size_opamp
        # for (a), (b), design-log issue 15, 23): its Vt mismatch sets the bias current's sigma, which every
        # current copies: the GBW and slew sigma under mismatch
        lbm = float(dc["l_bias_mirror"])
        swu = wsweep(spec, d["pmos"], unit["l"], h["i_unit"], sign=-1)
        swb = wsweep(spec, d["pmos"], lbm, h["i_unit"], sign=-1)
        wb = _w_for(swb, swb["vgs"], _at(swu, swu["vgs"], unit["w"]))
        dv["MB3"] = dv["MB4"] = mos(wb, lbm, nf=max(1, math.ceil(wb / SOURCE_FINGER_MAX - 1e-9)))
        h.update(c_w_bias_mirror=wb)
    if recal:
        rb, cal = calibrate_rb(spec, dv["MB1"], dv["MB3"], h["rb_hand"], h["i_unit"])
        dv["RB"] = res_high_po(rb)
        h.update({f"c_{k}": v for k, v in cal.items()}, c_rb=rb)
    if ix > 0:
        # exact-ratio copies at the length of their reference (a copy across lengths moved 25 % between tt
        # and sf/-40, measured: design-log 22): MKN = (Ix/i_unit) x MB1 (vbn), MKP = (Ix/i_unit) x MB4 (vbp)
        r = ix / h["i_unit"]
        b1, b4 = dv["MB1"], dv["MB4"]
        dv["MKN"] = mos(r * b1["w"], b1["l"], nf=max(1, math.ceil(r * b1["w"] / FINGER_MAX - 1e-9)))
        # MKP in fours of fingers up to KEEPER_FINGER_MAX: the layout puts it beside the pair (one 8-finger unit
        # since design-log 33c: one n5 channel), in the width the pair leaves below the pmos group's (area row)
        dv["MKP"] = mos(r * b4["w"], b4["l"], nf=4 * max(1, math.ceil(r * b4["w"] / KEEPER_FINGER_MAX / 4 - 1e-9)))
        h.update(c_ix=ix, c_ix_units=r, c_icc_slew=cc * i_out / (cl + cc))
    dv["CC"] = mim(cc)
    # MOS capacitor in fingers up to MCV_FINGER_MAX: at L = l_vcn the finger pitch is the length, so
    # 5 um fingers made it the widest unit of its row (layout area)
    dv["MCV"] = mos(wv, lv, nf=max(1, math.ceil(wv / MCV_FINGER_MAX - 1e-9)))
    # cascode bias as before: MB9 at twice the overdrive puts vcn one Vdsat above Vgs
    nb = devdata(dev, "n", float(d["l_bias"]))
    # design.c.vov_vcn: MB9's overdrive directly. nc = Vgs9 - Vgs(M5C) ~ Vov9 - Vov(M5C) (same device type,
    # so it tracks over corners); nc must keep M5 saturated, and every mV above that is taken from M5C's
    # Vds, which collapses when n5 falls to turn M6 off during a rising slew (design-log session 4)
    vov9 = float(dc.get("vov_vcn", h["vov4"] + d["vdsat"]["mirror"] + 0.15))
    dv["MB8"] = dict(dv["M3"], m=1)
    dv["MB9"] = mos(D.wl_from_vdsat(h["i_unit"], _interp(nb["kp_vov"], vov9), vov9) * L, L)
    q, wn = D.indirect_q_wn(gm6, gmc, c1, ca, cc, cl)
    g1 = i1 * (p["lambda"] + n1["lambda"]) / 10     # cascoded first stage: output conductance ~ M2's
    g2 = i_out * (p["lambda"] + n1["lambda"])
    num, den = D.indirect_tf(gm1, gm6, gmc, g1, g2, c1, ca, cc, cl)
    try:
        _, pm = D.unity_gain_pm(num, den)
    except ValueError:
        pm = float("nan")
    h.update(c_gm1=gm1, c_cc=cc, c_gmc=gmc, c_gmid_cascode=gmc / i1, c_ca=ca, c_gm4=gm4, c_vgs4=vgs4,
             c_gm6=gm6, c_c1=c1, c_cgs_cascode=cgs_c, c_cvcn=cvcn, c_q=q, c_fn=wn / (2 * math.pi),
             c_shelf_ratio=D.indirect_shelf_ratio(gm1, gmc, cc, ca),
             c_real_pole_gmc=D.indirect_gmc_real_poles(gm6, c1, ca, cc, cl),
             c_gbw=D.indirect_gbw(gm1, cc) / (2 * math.pi), c_pm_model=pm,
             c_slew=D.slew(h["i_tail"], cc, i_out, cl)["sr"],
             # M1's Vsd at the benches' common mode (tt, bulk at source): the fs/125 gain's margin
             c_vsg1=vsg1, c_pair_vsd=D.pair_vsd(float(dc.get("vcm_bench", d["vcm"])), vsg1, vgs4))
    # the keys every topology reports (milestone, datasheet): (c)'s own values
    h.update(gmc=gmc, ca=ca, gmc_min=D.indirect_gmc_for_shelf(gm1, cc, ca, dc["k_shelf"]), pm_hand=pm,
             gbw=D.indirect_gbw(gm1, cc) / (2 * math.pi), slew=D.slew(h["i_tail"], cc, i_out, cl),
             gm1=gm1, cc=cc)
