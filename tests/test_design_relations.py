"""Relations of fullrate.design beyond the seed replay: switches, kT/C, slew, Miller and indirect (c)
compensation. Expected numbers are worked by hand in the comments; the compensation closed forms are
held against the exact small-signal model (numeric roots and unity-gain phase margin). Each group has
a planted-fault test that swaps in a wrong relation and must see the check fail."""
import math

import numpy as np
import pytest

if __package__ in (None, ""):  # repo root importable without a conftest/pytest.ini (lead: pythonpath = .)
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fullrate import design as d  # noqa: E402


def approx(x, rel=1e-3):
    return pytest.approx(x, rel=rel, abs=0)  # abs=0: the default 1e-12 hides pF values


# ------------------------------------------------------------------ switches and kT/C


def check_switch_numbers():
    # ENOB for 54 dB: (54 - 1.76)/6.02 = 8.678
    assert d.enob_from_sndr(54.0) == approx(8.678)
    # 50 MS/s, half period 10 ns minus 1 ns margin = 9 ns; ENOB 9 -> N = 10 ln 2 = 6.931;
    # Ron = 9 ns / (6.931 * 1 pF) = 1298.5 Ohm
    assert d.settle_time_constants(9) == approx(6.9315)
    assert d.switch_ron_max(50e6, 1e-12, 9, track_fraction=0.5, t_margin=1e-9) == approx(1298.5)
    # Cg 100 fF + Cpar 50 fF, keep 90 % of VDD: Cb = 0.9/0.1 * 150 fF = 1.35 pF; Vgs = 1.62 V
    assert d.bootstrap_cap(100e-15, 1.8, 0.9, c_par=50e-15) == approx(1.35e-12)
    assert d.bootstrap_vgs(1.35e-12, 100e-15, 1.8, c_par=50e-15) == approx(1.62)
    # 100 Ohm at KP 300 uA/V^2, 1 V overdrive: W/L = 1/(300e-6 * 100 * 1) = 33.33
    assert d.nmos_wl_for_ron(100.0, 300e-6, 1.0) == approx(33.333)
    # kT/C: 1 pF, 0.8 Vpp: 0.08 V^2 / (k 300.15 K / 1 pF = 4.144e-9 V^2) -> 72.86 dB; 125 C -> 71.63
    assert d.ktc_snr_db(1e-12, 0.8, 27.0) == pytest.approx(72.86, abs=0.01)
    assert d.ktc_snr_db(1e-12, 0.8, 125.0) == pytest.approx(71.63, abs=0.01)


def check_tgate_numbers():
    # KPn 300u, KPp 60u -> (W/L)p = 5 (W/L)n; VDD 1.8, Vthn 0.5, |Vthp| 0.45; for vin in
    # 0.45..1.3 both conduct: G = 300u (W/L)n (1.8 - 0.5 - 0.45) = 255u (W/L)n; 200 Ohm -> 19.61
    vins = np.linspace(0.45, 1.3, 18)
    t = d.tgate_sizes(200.0, 300e-6, 60e-6, 1.8, 0.5, -0.45, vins)
    assert t["wl_n"] == approx(19.608)
    assert t["wl_p"] == approx(98.04)
    assert max(t["ron"]) == approx(200.0)
    assert min(t["ron"]) == approx(200.0)  # flat over the range where both conduct


def test_switch_numbers():
    check_switch_numbers()


def test_tgate_numbers():
    check_tgate_numbers()
    # outside the both-on band one device is left but with more overdrive: at 0.2 V,
    # G = 300u * 19.61 * 1.1 -> 154.5 Ohm; at 1.6 V, 60u * 98.04 * 1.15 -> 147.8 Ohm. The flat band
    # is the worst case, so the size is the same as above.
    t = d.tgate_sizes(200.0, 300e-6, 60e-6, 1.8, 0.5, -0.45, [0.2, 0.9, 1.6])
    assert t["ron"] == [approx(154.55), approx(200.0), approx(147.83)]
    with pytest.raises(ValueError):  # VDD below Vthn + |Vthp|: dead band in the middle
        d.tgate_sizes(200.0, 300e-6, 60e-6, 0.9, 0.5, -0.45, [0.45])


SWITCH_FAULTS = {
    "N = ENOB ln 2 (no half LSB)": (
        "settle_time_constants", lambda enob: enob * math.log(2.0), check_switch_numbers),
    "Cb = (Cg + Cpar) only": (
        "bootstrap_cap", lambda cg, vdd, f, c_par=0.0: cg + c_par, check_switch_numbers),
    "Vgs_boot without Cpar": (
        "bootstrap_vgs", lambda cb, cg, vdd, c_par=0.0: vdd * cb / (cb + cg), check_switch_numbers),
    "kT/C with Vpp as amplitude": (
        "ktc_snr_db", lambda c, vpp, t=27.0: 10 * math.log10(vpp ** 2 / 2 / d.ktc_noise_v2(c, t)),
        check_switch_numbers),
    "t-gate with equal W/L": (
        "tgate_g",
        lambda wn, wp, kn, kp, vdd, vtn, vtp, v: kn * wn * max(vdd - v - vtn, 0) + kp * wn * max(v - abs(vtp), 0),
        check_tgate_numbers),
}


@pytest.mark.parametrize("fault", sorted(SWITCH_FAULTS))
def test_switch_planted_fault(fault, monkeypatch):
    attr, wrong, check = SWITCH_FAULTS[fault]
    monkeypatch.setattr(d, attr, wrong)
    with pytest.raises(AssertionError):
        check()


# ------------------------------------------------------------------ slew, PM helper


def test_slew():
    # 200 uA / 1 pF = 200 V/us internal; 400 uA / (2 + 1) pF = 133.3 V/us output -> 133.3
    s = d.slew(200e-6, 1e-12, 400e-6, 2e-12)
    assert s["internal"] == approx(200e6)
    assert s["output"] == approx(133.33e6)
    assert s["sr"] == approx(133.33e6)


def test_pm_estimate_and_exact():
    # one non-dominant pole at sqrt(3) wT: PM = 90 - 30 = 60
    assert d.pm_estimate(1.0, [math.sqrt(3.0)]) == approx(60.0)
    # exact: L = A0 / ((1 + s/p1)(1 + s/p2)), A0 = 1e4, p1 = 1e4, p2 = 2e8
    num = np.array([1e4])
    den = np.polymul([1 / 1e4, 1.0], [1 / 2e8, 1.0])
    wt, pm = d.unity_gain_pm(num, den)
    # |L| = 1 where (w >> p1) x + x^2/p2^2 = (A0 p1)^2, x = w^2: x = 8.284e15, w = 9.102e7;
    # PM = 90 - atan(9.102e7/2e8) + atan(p1/w) (tiny) = 65.53
    assert wt == approx(9.102e7)
    assert pm == pytest.approx(65.53, abs=0.05)


# ------------------------------------------------------------------ Miller (a), (b)

GM1, GM6, G1, G2 = 0.6e-3, 2e-3, 1 / 200e3, 1 / 20e3
C1, CC, CL, CA, GMC = 300e-15, 1e-12, 2e-12, 20e-15, 20e-3


def test_miller_zero_placement():
    rz = d.rz_miller(GM6, CL, CC)  # (1 + 2)/2 mS = 1.5 kOhm
    assert rz == approx(1500.0)
    num, den = d.miller_tf(GM1, GM6, G1, G2, C1, CC, CL, rz)
    # zero at -1/(Cc (Rz - 1/gm6)) = -gm6/CL = -1e9 rad/s
    assert np.roots(num)[0] == approx(-GM6 / CL)
    # Rz = 1/gm6: the s term of the numerator vanishes (zero at infinity)
    num0, _ = d.miller_tf(GM1, GM6, G1, G2, C1, CC, CL, d.rz_zero_at_infinity(GM6))
    assert num0[0] == pytest.approx(0.0, abs=1e-30)
    # Rz = 0: right-half-plane zero at +gm6/Cc
    numr, _ = d.miller_tf(GM1, GM6, G1, G2, C1, CC, CL, 0.0)
    assert np.roots(numr)[0] == approx(GM6 / CC)
    # DC gain and GBW
    assert num[-1] / den[-1] == approx(GM1 * GM6 / (G1 * G2))
    wt, pm = d.unity_gain_pm(num, den)
    assert wt == pytest.approx(d.indirect_gbw(GM1, CC), rel=0.1)


def test_miller_p2_against_roots():
    num, den = d.miller_tf(GM1, GM6, G1, G2, C1, CC, CL, 0.0)
    poles = sorted(abs(np.roots(den)))
    assert poles[1] == pytest.approx(d.miller_p2(GM6, C1, CL, CC), rel=0.05)


# ------------------------------------------------------------------ indirect (c)
# Hand numbers (GM1 0.6 mS, GM6 2 mS, GMC 20 mS, C1 300 fF, CA 20 fF, Cc 1 pF, CL 2 pF):
#   wT = 0.6 mS / 1 pF = 6e8 rad/s
#   p2 = 2 mS * 1 pF / (300 fF * 3 pF) = 2.222e9
#   p3 = 20 mS * 3 pF / (2p*20f + 2p*1p + 20f*1p = 2.06e-24) = 2.913e10
#   z  = 20 mS / 1.02 pF = 1.961e10
#   real-pole gmc > 4 * 2 mS * 1 pF * 2.06e-24 / (300 fF * 9e-24) = 6.10 mS
#   separated-pole PM ~ 90 - atan(0.27) - atan(0.0206) + atan(0.0306) = 75.5 deg; p3/p2 is only 13,
#   so the quadratic itself has roots 2.424e9 and 2.670e10 (small root = p2 * 2/(1 + sqrt(1 - 4 p2/p3))
#   = p2 * 1.0906) and PM = 90 - atan2(0.2700, 1 - 0.00556) + atan(0.0306) = 90 - 15.19 + 1.75 = 76.56


def check_indirect_numbers():
    assert d.indirect_gbw(GM1, CC) == approx(6e8)
    assert d.indirect_p2(GM6, C1, CC, CL) == approx(2.2222e9)
    assert d.indirect_p3(GMC, CA, CC, CL) == approx(2.9126e10)
    assert d.indirect_zero(GMC, CA, CC) == approx(1.9608e10)
    assert d.indirect_gmc_real_poles(GM6, C1, CA, CC, CL) == approx(6.1037e-3)
    p2, p3 = d.indirect_p2(GM6, C1, CC, CL), d.indirect_p3(GMC, CA, CC, CL)
    roots = sorted(abs(d.indirect_nondominant_poles(GM6, GMC, C1, CA, CC, CL)))
    assert roots[0] == approx(p2 * 2 / (1 + math.sqrt(1 - 4 * p2 / p3)))
    assert roots[0] * roots[1] == approx(p2 * p3)
    assert d.pm_estimate(6e8, [p2, p3], [d.indirect_zero(GMC, CA, CC)]) == pytest.approx(75.5, abs=0.1)
    assert d.indirect_pm_estimate(GM1, GM6, GMC, C1, CA, CC, CL) == pytest.approx(76.56, abs=0.02)
    # p3 >= 3 wT needs gmc >= 3 * 6e8 * (20f + 1p*2p/3p) = 1.236 mS
    assert d.indirect_gmc_min(GM1, CC, CA, CL, k=3.0) == approx(1.236e-3)


def check_indirect_against_model():
    """Closed forms against the exact three-node model (real-pole case)."""
    num, den = d.indirect_tf(GM1, GM6, GMC, G1, G2, C1, CA, CC, CL)
    poles = sorted(abs(np.roots(den)))
    assert np.isrealobj(np.roots(den)) or np.allclose(np.roots(den).imag, 0)
    assert poles[0] == pytest.approx(G1 * G2 / (GM6 * CC), rel=0.05)  # dominant
    hf = sorted(abs(d.indirect_nondominant_poles(GM6, GMC, C1, CA, CC, CL)))
    assert poles[1] == pytest.approx(hf[0], rel=0.03)  # 2.460e9 vs 2.424e9
    assert poles[2] == pytest.approx(hf[1], rel=0.03)  # 2.671e10 vs 2.670e10
    assert abs(np.roots(num)[0]) == approx(d.indirect_zero(GMC, CA, CC))
    wt, pm = d.unity_gain_pm(num, den)
    assert wt == pytest.approx(d.indirect_gbw(GM1, CC), rel=0.1)
    assert pm == pytest.approx(d.indirect_pm_estimate(GM1, GM6, GMC, C1, CA, CC, CL), abs=2.0)


def test_indirect_numbers():
    check_indirect_numbers()


def test_indirect_against_model():
    check_indirect_against_model()


def test_indirect_beats_miller_p2():
    # same devices: indirect p2 2.22e9 vs Miller gm6 Cc/(C1 CL + Cc(C1 + CL)) = 6.9e8
    assert d.miller_p2(GM6, C1, CL, CC) == approx(6.897e8)
    assert d.indirect_p2(GM6, C1, CC, CL) > 3 * d.miller_p2(GM6, C1, CL, CC)


def test_indirect_weak_cascode_complex_pair():
    # below the real-pole gmc the non-dominant pair turns complex (the real-pole PM estimate no
    # longer applies; use the exact model)
    gmc = 0.5 * d.indirect_gmc_real_poles(GM6, C1, CA, CC, CL)
    _, den = d.indirect_tf(GM1, GM6, gmc, G1, G2, C1, CA, CC, CL)
    assert np.max(np.abs(np.roots(den).imag)) > 0


INDIRECT_FAULTS = {
    "p2 with Miller's form": ("indirect_p2", lambda gm6, c1, cc, cl: gm6 * cc / (c1 * cl + cc * (c1 + cl))),
    "p3 = gmc/CA": ("indirect_p3", lambda gmc, ca, cc, cl: gmc / ca),
    "zero at gmc/CA": ("indirect_zero", lambda gmc, ca, cc: gmc / ca),
    "GBW in Hz": ("indirect_gbw", lambda gm1, cc: gm1 / cc / (2 * math.pi)),
    "tf with the Cc^2 term dropped": (
        "indirect_tf",
        lambda gm1, gm6, gmc, g1, g2, c1, ca, cc, cl: (
            gm1 * gm6 * np.array([ca + cc, gmc]),
            np.polyadd(np.polymul([c1, g1], np.polymul([cl + cc, g2], [ca, gmc])), [gm6 * gmc * cc, 0]))),
}


@pytest.mark.parametrize("fault", sorted(INDIRECT_FAULTS))
def test_indirect_planted_fault(fault, monkeypatch):
    attr, wrong = INDIRECT_FAULTS[fault]
    monkeypatch.setattr(d, attr, wrong)
    with pytest.raises(AssertionError):
        check_indirect_numbers()
        check_indirect_against_model()


# ------------------------------------------------------------------ indirect (c), session 3
# Sized opamp_c at tt (build/netlists/sizes.json, hand keys c_*), rounded: gm1 0.40 mS, gm6 4.9 mS,
# gmc 0.78 mS, C1 0.25 pF, CA 0.065 pF, Cc 0.40 pF, CL 2 pF.
S3 = dict(gm1=0.40e-3, gm6=4.9e-3, gmc=0.78e-3, c1=0.25e-12, ca=0.065e-12, cc=0.40e-12, cl=2e-12)


def test_indirect_shelf_ratio_numbers():
    s = S3
    # wc/wT = 0.78 * 0.40 / (0.40 * 0.465) = 1.677; the shelf 20 log10(1.677) = 4.49 dB below 0 dB
    assert d.indirect_shelf_ratio(s["gm1"], s["gmc"], s["cc"], s["ca"]) == approx(1.6774, rel=1e-4)
    assert d.indirect_shelf_db(s["gm1"], s["gmc"], s["cc"], s["ca"]) == pytest.approx(-4.493, abs=1e-3)
    g = d.indirect_gmc_for_shelf(s["gm1"], s["cc"], s["ca"], 1.6774)
    assert g == approx(s["gmc"], rel=1e-4)


def test_indirect_shelf_against_model():
    """The exact model's magnitude above the zero wc tends to wT/wc once the p2/p3 pair is far away
    (C1 -> 0 pushes wn up): within 0.2 dB at 10 wc. With the sized C1 the pair (Q 1.3) sits only 1.5x
    above wc and lifts the magnitude there above the shelf: the relation is the asymptote, not the loop."""
    s = S3
    shelf = d.indirect_shelf_db(s["gm1"], s["gmc"], s["cc"], s["ca"])
    wc = s["gmc"] / (s["cc"] + s["ca"])
    num, den = d.indirect_tf(s["gm1"], s["gm6"], s["gmc"], 1e-7, 1e-5, 1e-18, s["ca"], s["cc"], s["cl"])
    w = 10 * wc
    mag = 20 * math.log10(abs(np.polyval(num, 1j * w) / np.polyval(den, 1j * w)))
    assert mag == pytest.approx(shelf, abs=0.2)
    num, den = d.indirect_tf(s["gm1"], s["gm6"], s["gmc"], 1e-7, 1e-5, s["c1"], s["ca"], s["cc"], s["cl"])
    q, wn = d.indirect_q_wn(s["gm6"], s["gmc"], s["c1"], s["ca"], s["cc"], s["cl"])
    assert 1.0 < q < 1.6 and 1.2 * wc < wn < 2 * wc
    w = math.sqrt(wc * wn)
    assert 20 * math.log10(abs(np.polyval(num, 1j * w) / np.polyval(den, 1j * w))) > shelf + 3


def test_indirect_q_wn_against_roots():
    s = S3
    q, wn = d.indirect_q_wn(s["gm6"], s["gmc"], s["c1"], s["ca"], s["cc"], s["cl"])
    r = d.indirect_nondominant_poles(s["gm6"], s["gmc"], s["c1"], s["ca"], s["cc"], s["cl"])
    assert abs(r[0]) == approx(wn, rel=1e-9)                    # complex pair: |p| = wn
    assert -r[0].real == approx(wn / (2 * q), rel=1e-9)         # Re p = -wn/(2Q)
    # Q = 0.5 exactly at the real-pole bound
    gr = d.indirect_gmc_real_poles(s["gm6"], s["c1"], s["ca"], s["cc"], s["cl"])
    assert d.indirect_q_wn(s["gm6"], gr, s["c1"], s["ca"], s["cc"], s["cl"])[0] == approx(0.5)


def test_indirect_bias_node():
    b = d.indirect_bias_node(60e-6, 0.09e-12, 0.9e-12)
    assert b["hf_fraction"] == approx(0.9 / 0.99)
    assert b["coupling"] == approx(0.09 / 0.99)
    assert b["tau"] == approx(0.99e-12 / 60e-6)
    assert b["f_corner"] == approx(60e-6 / (2 * math.pi * 0.99e-12))
    assert d.indirect_vcn_cap(0.09e-12, 10) == approx(0.9e-12)


def test_pair_vsd():
    # Vsd1 = vcm + Vsg1 - Vgs4; each raises or lowers it one for one
    assert d.pair_vsd(0.57, 0.55, 0.60) == approx(0.52)
    assert d.pair_vsd(0.57 + 0.05, 0.55, 0.60) - d.pair_vsd(0.57, 0.55, 0.60) == approx(0.05)
    assert d.pair_vsd(0.57, 0.55, 0.60 - 0.1) - d.pair_vsd(0.57, 0.55, 0.60) == approx(0.1)
    assert d.pair_vsd(0.57, 0.55 + 0.1, 0.60) - d.pair_vsd(0.57, 0.55, 0.60) == approx(0.1)
