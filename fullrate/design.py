"""The coded hand-design method: one small pure function per relation of the brief.

SI units throughout (A, V, F, Ohm, Hz, rad/s); W/L are plain ratios. KP = mu*Cox (A/V^2) in the
square law Id = KP/2 (W/L) Vov^2, so gm = sqrt(2 KP (W/L) Id) = 2 Id / Vov. Device names follow the
seed report (shared/reference/000_e33fb1f88f95f192.txt): M1/M2 PMOS input pair, M3 PMOS tail,
M4/M5 NMOS mirror load, M6 NMOS common-source second stage, M7 PMOS output source, M8 triode Rz,
M9..M14 beta-multiplier bias, M15..M18 start-up.

The numbers that go in (KP, lambda, Vth) must come from ngspice operating points of the SKY130
devices at the chosen L; the seed's 0.35 um table is used only in tests to check the arithmetic.
"""
from __future__ import annotations

import math

import numpy as np

K_BOLTZMANN = 1.380649e-23  # J/K, exact (SI 2019)
SQRT3 = math.sqrt(3.0)


def _w(hz: float) -> float:
    return 2.0 * math.pi * hz


# ---------------------------------------------------------------- currents and small signal


def supply_currents(power: float, vdd: float, bias_fraction: float = 0.0,
                    out_to_tail: float = 1.0) -> dict:
    """Split a power budget:  I_total = P / VDD;  i_bias = bias_fraction * I_total;
    i_tail + i_out = I_total - i_bias with i_out = out_to_tail * i_tail.

    The seed report takes bias_fraction = 0 (bias paid separately, later, at I_D9 = Id3/10) and
    out_to_tail = 1 (Id3 = Id7): 2 mW / 3.3 V -> 303 uA each.
    """
    if not (0.0 <= bias_fraction < 1.0) or out_to_tail <= 0:
        raise ValueError("bias_fraction in [0, 1), out_to_tail > 0")
    i_total = power / vdd
    i_bias = bias_fraction * i_total
    i_tail = (i_total - i_bias) / (1.0 + out_to_tail)
    return {"i_tail": i_tail, "i_out": out_to_tail * i_tail, "i_bias": i_bias}


def ro(lam: float, i: float) -> float:
    """Output resistance ro = 1 / (lambda * Id)  (Id is the device's own drain current)."""
    return 1.0 / (lam * i)


def gm_sq(kp: float, wl: float, i: float) -> float:
    """Square-law transconductance gm = sqrt(2 KP (W/L) Id)."""
    return math.sqrt(2.0 * kp * wl * i)


def gm_from_vov(i: float, vov: float) -> float:
    """gm = 2 Id / Vov (square law)."""
    return 2.0 * i / vov


def wl_from_vdsat(i: float, kp: float, vdsat: float) -> float:
    """(W/L) = 2 Id / (KP Vdsat^2)."""
    return 2.0 * i / (kp * vdsat ** 2)


def vdsat_from_wl(i: float, kp: float, wl: float) -> float:
    """Vdsat = sqrt(2 Id / (KP (W/L)))."""
    return math.sqrt(2.0 * i / (kp * wl))


def par(*r: float) -> float:
    """Parallel combination of resistances."""
    return 1.0 / sum(1.0 / x for x in r)


def dc_gain(gm1: float, gm6: float, ro2: float, ro4: float, ro6: float, ro7: float) -> float:
    """A0 = gm1 (ro2 || ro4) * gm6 (ro6 || ro7)   (ro4 == ro5 of the mirror output device)."""
    return gm1 * par(ro2, ro4) * gm6 * par(ro6, ro7)


def gain_product_wl(a_dc: float, kp_n: float, kp_p: float, lam_n: float, lam_p: float,
                    i_tail: float, i_out: float) -> float:
    """(W/L)1 = (W/L)6 = W that gives DC gain a_dc, from the gain product.

    Each input device carries i_tail/2:  gm1 = sqrt(2 KPp W i_tail/2) = sqrt(KPp W i_tail),
    ro2 || ro5 = 2 / ((lam_n + lam_p) i_tail);  gm6 = sqrt(2 KPn W i_out),
    ro6 || ro7 = 1 / ((lam_n + lam_p) i_out). Hence
        A0 = 2 sqrt(2) sqrt(KPn KPp) W / ((lam_n + lam_p)^2 sqrt(i_tail i_out))
        W  = A0 (lam_n + lam_p)^2 sqrt(i_tail i_out) / (2 sqrt(2) sqrt(KPn KPp)).
    (The seed report prints sqrt(mu_p mu_p Cox^2); its number, 154.7, uses sqrt(KPn KPp).)
    """
    return (a_dc * (lam_n + lam_p) ** 2 * math.sqrt(i_tail * i_out)
            / (2.0 * math.sqrt(2.0) * math.sqrt(kp_n * kp_p)))


# ---------------------------------------------------------------- ranges


def icmr(vdd: float, vss: float, vth_n4: float, vdsat4: float, vth_p1: float, vdsat3: float,
         vdsat1: float) -> tuple[float, float]:
    """PMOS-input ICMR:  VSS + Vth4 + Vdsat4 - |Vthp1|  <  Vcm  <  VDD - Vdsat3 - Vdsat1 - |Vthp1|.
    Low end: M1 stays saturated with its drain at VGS4; high end: tail M3 stays saturated."""
    vtp = abs(vth_p1)
    return (vss + vth_n4 + vdsat4 - vtp, vdd - abs(vdsat3) - abs(vdsat1) - vtp)


def output_range(vdd: float, vss: float, vdsat6: float, vdsat7: float) -> tuple[float, float]:
    """Saturation-edge output range  VSS + Vdsat6 < Vout < VDD - |Vdsat7|.
    (The brief's measured range, where gain stays above half its peak, is narrower.)"""
    return (vss + vdsat6, vdd - abs(vdsat7))


# ---------------------------------------------------------------- Miller compensation (a), (b)


def cc_from_gbw(gm1: float, gbw_hz: float) -> float:
    """Cc = gm1 / wT."""
    return gm1 / _w(gbw_hz)


def rz_miller(gm6: float, cl: float, cc: float) -> float:
    """Rz = (1 + CL/Cc) / gm6: the nulling zero lands on the output pole p2 = gm6 / CL
    (seed report step 5; Allen & Holberg, CMOS Analog Circuit Design, sec. 6.2)."""
    return (1.0 + cl / cc) / gm6


def rz_zero_at_infinity(gm6: float) -> float:
    """Rz = 1/gm6 removes the RHP zero (zero moved to infinity)."""
    return 1.0 / gm6


def miller_p2(gm6: float, c1: float, cl: float, cc: float) -> float:
    """Miller output pole |p2| = gm6 Cc / (C1 CL + Cc (C1 + CL))  ~ gm6/CL  (rad/s)."""
    return gm6 * cc / (c1 * cl + cc * (c1 + cl))


def miller_tf(gm1, gm6, g1, g2, c1, cc, cl, rz=0.0) -> tuple[np.ndarray, np.ndarray]:
    """Exact two-node Miller model with Cc in series with Rz (loop gain sign made positive):
        H = gm1 (gm6 + s Cc (gm6 Rz - 1)) / [(G1+sC1)(G2+sCL)(1+s Rz Cc) + s Cc (G1+G2+gm6+s(C1+CL))].
    Zero at s = 1 / (Cc (1/gm6 - Rz)): RHP for Rz < 1/gm6, LHP above. Mirror pole not included."""
    dz = [rz * cc, 1.0]
    den = np.polyadd(np.polymul(np.polymul([c1, g1], [cl, g2]), dz),
                     np.polymul([cc, 0.0], [c1 + cl, g1 + g2 + gm6]))
    num = gm1 * np.array([cc * (gm6 * rz - 1.0), gm6])
    return num, den


def mirror_pole_ok(gm4: float, c4: float, gbw_hz: float) -> bool:
    """Mirror pole p3 = gm4/C4 must satisfy gm4/C4 > sqrt(3) wT (alone it costs < 30 deg of PM,
    with p2 cancelled by the Rz zero)."""
    return gm4 / c4 > SQRT3 * _w(gbw_hz)


def min_wl4(kp_n: float, i4: float, c4: float, gbw_hz: float) -> float:
    """Smallest (W/L)4 meeting the mirror-pole condition:
    gm4 = sqrt(2 KPn (W/L)4 I4) > sqrt(3) wT C4  =>  (W/L)4 > (sqrt(3) wT C4)^2 / (2 KPn I4).
    I4 is the mirror device's own current (i_tail/2)."""
    return (SQRT3 * _w(gbw_hz) * c4) ** 2 / (2.0 * kp_n * i4)


def slew(i_tail: float, cc: float, i_out: float, cl: float) -> dict:
    """Slew-rate bounds (V/s).
    internal = I_tail / Cc: the tail current charges Cc (output falling as well as rising).
    output   = I_out / (CL + Cc): output rising with M6 cut off, M7's current charging CL and Cc
               together (conservative; Allen & Holberg give (I7 - I5)/CL for the same edge).
    sr = min(internal, output): the slower edge, as the table's slew row is defined.
    """
    internal = i_tail / cc
    output = i_out / (cl + cc)
    return {"internal": internal, "output": output, "sr": min(internal, output)}


def pm_estimate(wt: float, poles: list[float] = (), zeros_lhp: list[float] = (),
                zeros_rhp: list[float] = (), p1: float | None = None) -> float:
    """Phase margin (deg) at wT from magnitudes of real non-dominant poles and zeros (rad/s):
    PM = 180 - atan(wT/p1) - sum atan(wT/pk) + sum atan(wT/z_lhp) - sum atan(wT/z_rhp).
    p1 None means the dominant pole is far below wT (its 90 deg counted exactly)."""
    ph = 90.0 if p1 is None else math.degrees(math.atan(wt / p1))
    ph += sum(math.degrees(math.atan(wt / p)) for p in poles)
    ph -= sum(math.degrees(math.atan(wt / z)) for z in zeros_lhp)
    ph += sum(math.degrees(math.atan(wt / z)) for z in zeros_rhp)
    return 180.0 - ph


# ---------------------------------------------------------------- bias: beta multiplier, start-up


def beta_multiplier_i(rb: float, kp_n: float, wl_a: float, wl_b: float) -> float:
    """Classic beta multiplier (diode M_a, wide M_b with RB in its source, K = wl_b/wl_a):
        I = 2 / (KP RB^2 (W/L)a) (1 - 1/sqrt(K))^2  =  2/(KP RB^2) (1/sqrt(wl_a) - 1/sqrt(wl_b))^2.
    Body effect of M_b ignored (its source sits at I*RB)."""
    k = wl_b / wl_a
    return 2.0 / (kp_n * rb ** 2 * wl_a) * (1.0 - 1.0 / math.sqrt(k)) ** 2


def beta_multiplier_rb(i_bias: float, kp_n: float, wl_a: float, wl_b: float) -> float:
    """RB = sqrt(2 / (KP I (W/L)a)) (1 - 1/sqrt(K))  (inverse of beta_multiplier_i)."""
    k = wl_b / wl_a
    return math.sqrt(2.0 / (kp_n * i_bias * wl_a)) * (1.0 - 1.0 / math.sqrt(k))


def beta_multiplier_rb_vov(i_bias: float, vov_a: float, k: float) -> float:
    """The same RB read from overdrives: I RB = Vov_a - Vov_b = Vov_a (1 - 1/sqrt(K))."""
    return vov_a * (1.0 - 1.0 / math.sqrt(k)) / i_bias


def beta_multiplier_rb_seed(i_bias: float, kp_n: float, wl4: float, a_frac: float = 0.2,
                            k: float = 4.0) -> float:
    """Seed variant: (W/L)a = a_frac (W/L)4, (W/L)b = K (W/L)a; with a_frac = 1/5, K = 4,
    I = 2.5 / (KP RB^2 (W/L)4)  =>  RB = sqrt(2.5 / (KP I (W/L)4)).
    (The report prints sqrt(25/...) and 6 kOhm; the relation gives 4.95 kOhm.)"""
    return beta_multiplier_rb(i_bias, kp_n, a_frac * wl4, k * a_frac * wl4)


def startup_weak_wl(i_weak: float, kp: float, vov: float) -> float:
    """W/L of a weak (long) start-up device carrying i_weak at overdrive vov: 2 I/(KP Vov^2).
    Keep it well below 1 so the start-up branch draws little once the bias is up."""
    return wl_from_vdsat(i_weak, kp, vov)


def startup_sizing(wl_mirror: float, wl_weak: float) -> dict:
    """Seed start-up pattern: injector and its mirror M15 = M16 = the bias mirror ratio (W/L)9;
    the weak diode chain M17 = M18 = wl_weak (seed: 1/50)."""
    return {"wl15": wl_mirror, "wl16": wl_mirror, "wl17": wl_weak, "wl18": wl_weak}


# ---------------------------------------------------------------- tracking Rz (b)


def rz_triode(kp: float, wl: float, vov: float) -> float:
    """Deep-triode on-resistance R = 1 / (KP (W/L) (Vgs - Vth))."""
    return 1.0 / (kp * wl * vov)


def tracking_wl8(kp_n: float, gm6: float, vov8: float, cl: float, cc: float) -> float:
    """Triode M8 whose overdrive vov8 equals the Vdsat of the matching bias device (gate shares the
    bias stack, VGS8 + VGS4 = VGS10 + VGS11):
        Rz = 1/(KPn (W/L)8 Vov8) = (1 + CL/Cc)/gm6  =>  (W/L)8 = gm6 / (KPn Vov8 (1 + CL/Cc)).
    Body effect on M8 (source at the first-stage output) raises its Vth: use the op-point Vth."""
    return gm6 / (kp_n * vov8 * (1.0 + cl / cc))


def tracking_wl8_ratio(wl4: float, wl6: float, cl: float, cc: float, i6_over_i4: float = 2.0) -> float:
    """Same relation with Vov8 = Vov4: Rz = (W/L)4 / ((W/L)8 gm4) and gm6/gm4 = sqrt(I6 W6 /(I4 W4)):
        (W/L)8 = sqrt(i6/i4 (W/L)4 (W/L)6) / (1 + CL/Cc)   (seed: I6 = 2 I4 -> sqrt(2 W4 W6)/...)."""
    return math.sqrt(i6_over_i4 * wl4 * wl6) / (1.0 + cl / cc)


# ---------------------------------------------------------------- indirect compensation (c)
# Cc from the output to the low-impedance source (node A) of the NMOS cascode in the first-stage
# load; the cascode (gm gmc) passes the Cc current into the first-stage output (node 1).
# Sources: B. K. Ahuja, "An improved frequency compensation technique for CMOS operational
# amplifiers", IEEE JSSC 18(6), 629-633, 1983; R. J. Baker, CMOS Circuit Design, Layout and
# Simulation, 3rd ed., ch. 24 (indirect compensation); V. Saxena and R. J. Baker, indirect
# compensation papers (MWSCAS 2008/2010); H. Aminzadeh et al., ICECS 2006 (design guidelines).
# The relations below were derived here from the three-node model and are checked against the
# numeric roots of that model in tests/test_design_relations.py (not copied from those texts):
#   node 1: (G1 + sC1) v1 - gmc vA = -gm1 vin
#   node A: (gmc + s(CA + Cc)) vA - sCc vout = 0
#   out   : (G2 + s(CL + Cc)) vout - sCc vA + gm6 v1 = 0
# => H(s) = gm1 gm6 (gmc + s(CA+Cc)) / D(s),
#    D = (G1 + sC1)[(G2 + s(CL+Cc))(gmc + s(CA+Cc)) - s^2 Cc^2] + s gm6 gmc Cc.


def indirect_tf(gm1, gm6, gmc, g1, g2, c1, ca, cc, cl) -> tuple[np.ndarray, np.ndarray]:
    """Exact numerator/denominator (numpy poly, highest power first) of the (c) model above."""
    a = np.polymul([c1, g1], np.polysub(np.polymul([cl + cc, g2], [ca + cc, gmc]), [cc * cc, 0, 0]))
    den = np.polyadd(a, [gm6 * gmc * cc, 0])
    num = gm1 * gm6 * np.array([ca + cc, gmc])
    return num, den


def indirect_gbw(gm1: float, cc: float) -> float:
    """(c): wT = gm1 / Cc (rad/s), the same as Miller."""
    return gm1 / cc


def indirect_p2(gm6: float, c1: float, cc: float, cl: float) -> float:
    """(c) first non-dominant pole |p2| ~ gm6 Cc / (C1 (CL + Cc)): larger than Miller's gm6/CL by
    about Cc/C1, because the output no longer drives node 1 through Cc directly."""
    return gm6 * cc / (c1 * (cl + cc))


def indirect_p3(gmc: float, ca: float, cc: float, cl: float) -> float:
    """(c) cascode-node pole |p3| ~ gmc (CL+Cc) / (CL CA + CL Cc + CA Cc) = gmc / (CA + Cc*CL/(Cc+CL)):
    node A sees CA plus Cc in series with CL."""
    return gmc * (cl + cc) / (cl * ca + cl * cc + ca * cc)


def indirect_zero(gmc: float, ca: float, cc: float) -> float:
    """(c) left-half-plane zero |z| = gmc / (CA + Cc): no RHP zero, the feedforward path through Cc
    is blocked by the cascode."""
    return gmc / (ca + cc)


def indirect_gmc_real_poles(gm6: float, c1: float, ca: float, cc: float, cl: float) -> float:
    """Smallest cascode gmc for real p2, p3 (discriminant of the high-frequency quadratic
    C1(CL CA + CL Cc + CA Cc) s^2 + C1 gmc (CL+Cc) s + gm6 gmc Cc):
        gmc > 4 gm6 Cc (CL CA + CL Cc + CA Cc) / (C1 (CL + Cc)^2).
    Below it p2, p3 become a complex pair and the real-pole PM estimate is not valid."""
    return 4.0 * gm6 * cc * (cl * ca + cl * cc + ca * cc) / (c1 * (cl + cc) ** 2)


def indirect_gmc_min(gm1: float, cc: float, ca: float, cl: float, k: float = 3.0) -> float:
    """Cascode gm so that p3 >= k wT (it then costs atan(1/k) of PM):
        gmc >= k (gm1/Cc) (CA + Cc CL/(Cc+CL))."""
    return k * gm1 / cc * (ca + cc * cl / (cc + cl))


def indirect_hf_quadratic(gm6: float, gmc: float, c1: float, ca: float, cc: float,
                          cl: float) -> tuple[float, float, float]:
    """(a3, a2, a1) of the high-frequency part of D(s) (output conductances dropped):
        a3 s^2 + a2 s + a1,  a3 = C1 (CL CA + CL Cc + CA Cc),  a2 = C1 gmc (CL + Cc),
        a1 = gm6 gmc Cc.  p2 ~ a1/a2 and p3 ~ a2/a3 when a2^2 >> 4 a1 a3."""
    return (c1 * (cl * ca + cl * cc + ca * cc), c1 * gmc * (cl + cc), gm6 * gmc * cc)


def indirect_nondominant_poles(gm6, gmc, c1, ca, cc, cl) -> np.ndarray:
    """The two non-dominant poles (rad/s, complex if gmc < indirect_gmc_real_poles) as roots of
    the high-frequency quadratic; valid whether or not they are well separated."""
    return np.roots(indirect_hf_quadratic(gm6, gmc, c1, ca, cc, cl))


def indirect_pm_estimate(gm1, gm6, gmc, c1, ca, cc, cl) -> float:
    """PM (deg), dominant pole far below wT:
        PM = 90 - arg(1 + jwT a2/a1 - wT^2 a3/a1) + atan(wT/z)
    (= 90 - atan(wT/p2) - atan(wT/p3) + atan(wT/z) for separated real poles; also holds for a
    complex pair)."""
    wt = indirect_gbw(gm1, cc)
    a3, a2, a1 = indirect_hf_quadratic(gm6, gmc, c1, ca, cc, cl)
    lag = math.degrees(math.atan2(wt * a2 / a1, 1.0 - wt * wt * a3 / a1))
    return 90.0 - lag + math.degrees(math.atan(wt / indirect_zero(gmc, ca, cc)))


def unity_gain_pm(num: np.ndarray, den: np.ndarray) -> tuple[float, float]:
    """Exact (wT, PM in deg) of loop gain num/den (unity feedback) by bisection on |L(jw)| = 1.
    Phase is unwrapped from DC so that more than 180 deg of lag is counted."""
    def mag(w):
        return abs(np.polyval(num, 1j * w) / np.polyval(den, 1j * w))
    lo, hi = 1.0, 1e14
    if mag(lo) < 1 or mag(hi) > 1:
        raise ValueError("no unity crossing in 1..1e14 rad/s")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if mag(mid) > 1 else (lo, mid)
    wt = math.sqrt(lo * hi)
    if np.polyval(num, 0) / np.polyval(den, 0) <= 0:
        raise ValueError("loop gain must be positive at DC")
    ws = np.logspace(math.log10(wt) - 8, math.log10(wt), 4000)
    ph = np.unwrap(np.angle(np.polyval(num, 1j * ws) / np.polyval(den, 1j * ws)))
    pm = 180.0 + math.degrees(ph[-1])
    return wt, pm


# ---------------------------------------------------------------- switches and kT/C


def enob_from_sndr(sndr_db: float) -> float:
    """ENOB = (SNDR - 1.76) / 6.02."""
    return (sndr_db - 1.76) / 6.02


def settle_time_constants(enob: float) -> float:
    """Time constants to settle to 1/2 LSB of an ENOB-bit full scale step: N = ln(2^(ENOB+1))."""
    return (enob + 1.0) * math.log(2.0)


def switch_ron_max(fs: float, ch: float, enob: float, track_fraction: float = 0.5,
                   t_margin: float = 0.0) -> float:
    """Largest switch on-resistance that settles the hold cap in the track phase:
        t_track = track_fraction / fs - t_margin;  Ron Ch N <= t_track;  N = ln(2^(ENOB+1)).
    (Full-step settling: a conservative bound for a tracking sampler.)"""
    t_track = track_fraction / fs - t_margin
    if t_track <= 0:
        raise ValueError("no track time left")
    return t_track / (settle_time_constants(enob) * ch)


def bootstrap_vgs(cb: float, c_gate_load: float, vdd: float, c_par: float = 0.0) -> float:
    """Boosted gate-source voltage: charge sharing of Cb (charged to VDD) with the switch gate load
    and parasitics:  Vgs_boot = VDD Cb / (Cb + Cg + Cpar)."""
    return vdd * cb / (cb + c_gate_load + c_par)


def bootstrap_cap(c_gate_load: float, vdd: float, min_boost_fraction: float,
                  c_par: float = 0.0) -> float:
    """Smallest Cb with Vgs_boot >= min_boost_fraction * VDD:
        Cb >= f/(1-f) (Cg + Cpar)."""
    f = min_boost_fraction
    if not 0.0 < f < 1.0:
        raise ValueError("min_boost_fraction in (0, 1)")
    return f / (1.0 - f) * (c_gate_load + c_par)


def nmos_wl_for_ron(ron: float, kp_n: float, vgs_minus_vth: float) -> float:
    """Triode switch: (W/L) = 1 / (KPn Ron (Vgs - Vth))."""
    return 1.0 / (kp_n * ron * vgs_minus_vth)


def tgate_g(wl_n: float, wl_p: float, kp_n: float, kp_p: float, vdd: float, vth_n: float,
            vth_p: float, vin: float) -> float:
    """Transmission-gate small-signal conductance at input vin (deep triode, body effect not
    modelled: pass effective Vth values from the op-point):
        G = KPn (W/L)n (VDD - vin - Vthn)+ + KPp (W/L)p (vin - |Vthp|)+."""
    gn = kp_n * wl_n * max(vdd - vin - vth_n, 0.0)
    gp = kp_p * wl_p * max(vin - abs(vth_p), 0.0)
    return gn + gp


def tgate_sizes(ron: float, kp_n: float, kp_p: float, vdd: float, vth_n: float, vth_p: float,
                vin) -> dict:
    """T-gate sized for comparable Ron over the input range: KPp (W/L)p = KPn (W/L)n makes G flat
    (= KPn (W/L)n (VDD - Vthn - |Vthp|)) where both devices conduct; (W/L)n is then set so the worst
    Ron over the given vin points equals ron. Returns wl_n, wl_p, ron at each vin."""
    vins = np.atleast_1d(np.asarray(vin, dtype=float))
    ratio = kp_n / kp_p
    g_unit = [tgate_g(1.0, ratio, kp_n, kp_p, vdd, vth_n, vth_p, v) for v in vins]
    if min(g_unit) <= 0:
        raise ValueError("both devices off somewhere in the input range")
    wl_n = 1.0 / (ron * min(g_unit))
    wl_p = ratio * wl_n
    rons = [1.0 / (wl_n * g) for g in g_unit]
    return {"wl_n": wl_n, "wl_p": wl_p, "ron": rons}


def ktc_noise_v2(c: float, temp_c: float) -> float:
    """Sampled kT/C noise power (V^2)."""
    return K_BOLTZMANN * (temp_c + 273.15) / c


def ktc_snr_db(c: float, vpp: float, temp_c: float = 27.0) -> float:
    """kT/C bound on SNR for a full-scale sine of vpp:  SNR = 10 log10((vpp/2)^2/2 / (kT/C))."""
    return 10.0 * math.log10((vpp / 2.0) ** 2 / 2.0 / ktc_noise_v2(c, temp_c))


# ---------------------------------------------------------------- step response (hand estimate)


def settle_time(v_step: float, sr: float, wt: float, tol: float = 1e-3) -> float:
    """Slew, then single-pole linear settling of the unity-gain loop (closed-loop pole at wT):
    the output slews while the error exceeds the linear range SR/wT, then settles as exp(-wT t):
        t = max(0, v_step/SR - 1/wT) + ln(min(v_step, SR/wT) / (tol v_step)) / wT.
    Optimistic for PM below ~75 deg (ringing adds time)."""
    v_lin = sr / wt
    t_slew = max(0.0, v_step / sr - 1.0 / wt)
    return t_slew + math.log(min(v_step, v_lin) / (tol * v_step)) / wt


# ---------------------------------------------------------------- indirect compensation (c): session 3
# Measured on opamp_c (design-log section 13): with gmc ~ gm1 the loop magnitude flattens between the
# cascode-node zero gmc/(Cc+CA) and the complex p2/p3 pair, on a shelf of height about wT/wc; when the
# shelf sits near 0 dB the loop crosses 0 dB over an octave and the crossing lands among the parasitic
# poles. The relations below size the cascode node against wT instead of against the real-pole bound.


def indirect_shelf_ratio(gm1: float, gmc: float, cc: float, ca: float) -> float:
    """wc/wT of the (c) model, wc = gmc/(Cc+CA) (the LHP zero, D.indirect_zero) and wT = gm1/Cc:
        wc/wT = gmc Cc / (gm1 (Cc + CA)).
    Between wc and the p2/p3 pair the loop gain is flat at about wT/wc (num ~ s/wc, 1/s integrator):
    the shelf lies 20 log10(wc/wT) dB below 0 dB. Both gm carry the same branch current i1, so the
    ratio is set by gm/Id of the cascode over that of the input pair, not by the current."""
    return gmc * cc / (gm1 * (cc + ca))


def indirect_gmc_for_shelf(gm1: float, cc: float, ca: float, k: float) -> float:
    """Cascode gm that puts the shelf k times above wT:  gmc = k gm1 (Cc + CA)/Cc."""
    return k * gm1 * (cc + ca) / cc


def indirect_shelf_db(gm1: float, gmc: float, cc: float, ca: float) -> float:
    """Height of the loop-gain shelf (dB, negative = below 0 dB):  -20 log10(wc/wT)."""
    return -20.0 * math.log10(indirect_shelf_ratio(gm1, gmc, cc, ca))


def indirect_q_wn(gm6: float, gmc: float, c1: float, ca: float, cc: float, cl: float) -> tuple[float, float]:
    """Quality factor and natural frequency (rad/s) of the p2/p3 pair (D.indirect_hf_quadratic):
        wn = sqrt(a1/a3) = sqrt(gm6 gmc Cc / (C1 X)),  Q = sqrt(a1 a3)/a2 = sqrt(gm6 Cc X/(C1 gmc))/(CL+Cc),
        X = CL CA + CL Cc + CA Cc.  Q <= 0.5 is the real-pole condition (D.indirect_gmc_real_poles);
    Q falls as gmc rises and as gm6/C1 falls, wn rises with both gmc and gm6/C1."""
    a3, a2, a1 = indirect_hf_quadratic(gm6, gmc, c1, ca, cc, cl)
    return math.sqrt(a1 * a3) / a2, math.sqrt(a1 / a3)


def indirect_vcn_cap(cgs_c: float, k: float) -> float:
    """Capacitance on the cascode-gate bias node vcn: C_vcn = k (Cgs4C + Cgs5C). The node's own
    conductance gm9 is small (a 14 uA diode): above gm9/(2 pi Cgs) the gate follows the cascode source
    through Cgs and the cascode's effective transconductance falls to gmc C_vcn/(C_vcn + Cgs)."""
    return k * cgs_c


def indirect_bias_node(gm9: float, cgs_c: float, cvcn: float) -> dict:
    """The cascode-gate bias node vcn (conductance gm9, capacitance cvcn + cgs_c):
        hf_fraction = cvcn / (cvcn + cgs_c)   fraction of gmc left at high frequency,
        f_corner    = gm9 / (2 pi (cvcn + cgs_c))   below it vcn is held by gm9,
        tau         = (cvcn + cgs_c) / gm9    recovery time constant after a disturbance,
        coupling    = cgs_c / (cvcn + cgs_c)  step on vcn per volt step on the cascode source (slewing).
    Settling needs coupling * dV(nc) * gds5/gm1 (the error it refers to the input) below the settling
    band, or tau far below the settling time; a stiff node (large cvcn) gives the first."""
    ctot = cvcn + cgs_c
    return {"hf_fraction": cvcn / ctot, "f_corner": gm9 / (2.0 * math.pi * ctot), "tau": ctot / gm9,
            "coupling": cgs_c / ctot}


def indirect_slew_sink(cc: float, cl: float, i_out: float, i_sink: float) -> float:
    """(c) large-signal condition for the cascode that carries Cc (design-log 20, 22). On a rising output
    step the pair switches fully, n5 falls and turns M6 off, and the output rises on M7's current alone,
    SR = I_out/(CL + Cc). Cc then pushes Icc = Cc SR = Cc I_out/(CL + Cc) into the cascode's source nc.
    KCL at nc: I(M5C) = I_sink - Icc, with I_sink what nc's sinks draw (M5 alone: i1 once the pair is back
    near balance at the end of the slew). When Icc reaches I_sink the cascode M5C cuts off, n5 is left to
    M2's current alone, the loop through Cc is open and the output overshoots until n5 has recovered.
    Returns the extra sink current at nc (A) the condition asks for, Ix = Cc I_out/(CL + Cc) - i_sink
    (<= 0: none needed). A keeper Ix at nc needs the same Ix fed into n5, or M5C's DC current would not
    balance M2's."""
    return cc * i_out / (cl + cc) - i_sink


def pair_vsd(vcm: float, vsg1: float, vgs4: float) -> float:
    """Source-drain voltage of the input device M1 in the buffer at common mode vcm, its drain on the
    mirror diode (Vgs4; in (c)'s wide-swing cascoded mirror n4 also sits at Vgs4):
        Vsd1 = vcm + Vsg1 - Vgs4.
    Where the PMOS is fast and hot, Vsg1 is smallest and Vsd1 with it: the pair's ro and so the first
    stage's gain collapse there first (the DC gain row at fs/125 C). Raising Vsg1 (n-well on VDD, body
    effect), lowering Vgs4 (low-Vth or lower-overdrive mirror) or raising vcm all raise it; vcm is bounded
    above by the window's top at the cold slow-PMOS corner, VDD - Vsd3 - Vsg1."""
    return vcm + vsg1 - vgs4


def zero_db_crossings(freq, mag_db) -> list[float]:
    """Every frequency where a sampled loop magnitude crosses 0 dB (linear interpolation in log f).
    More than one crossing means the phase margin at any single one of them describes the loop badly."""
    f = np.asarray(freq, dtype=float)
    m = np.asarray(mag_db, dtype=float)
    out = []
    for i in range(len(m) - 1):
        if (m[i] > 0) != (m[i + 1] > 0):
            x0, x1 = math.log10(f[i]), math.log10(f[i + 1])
            out.append(10 ** (x0 + (x1 - x0) * (0 - m[i]) / (m[i + 1] - m[i])))
    return out
