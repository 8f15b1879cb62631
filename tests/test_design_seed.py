"""Replay the seed report's 0.35 um hand design (shared/reference/000_e33fb1f88f95f192.txt)
through fullrate.design and hold each printed number.

The report's device table and choices go in; where its printed arithmetic is off, the test says so,
asserts that the printed value is NOT what the relation gives, and asserts the correct value.
Tolerance REL = 0.5 % ("within rounding" of 3-4 printed digits) everywhere except where a comment
explains that the report truncated to two digits.
"""
import math

import pytest

if __package__ in (None, ""):  # repo root importable without a conftest/pytest.ini (lead: pythonpath = .)
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fullrate import design as d  # noqa: E402

REL = 5e-3

# seed device table, L = 0.35 um (report, "Parameters")
KPN, VTN, LAMN = 94e-6, 0.50, 0.09
KPP, VTP, LAMP = 48e-6, 0.72, 0.12
VDD, VSS, CL, POWER, GBW, A_DC, C4 = 3.3, 0.0, 10e-12, 2e-3, 100e6, 2200, 0.2e-12
VDSAT3, VDSAT4 = 0.5, 0.3  # report step 3 choices (Vdsat5 = Vdsat4, Vdsat7 = Vdsat3)


def approx(x, rel=REL):
    # abs=0: pytest's default abs of 1e-12 would swallow every pF and uA comparison
    return pytest.approx(x, rel=rel, abs=0)


def compute_seed():
    """The report's chain of steps 1..7, computed by our functions."""
    s = {}
    cur = d.supply_currents(POWER, VDD, bias_fraction=0.0, out_to_tail=1.0)
    s["id3"], s["id7"] = cur["i_tail"], cur["i_out"]
    i1 = s["id3"] / 2  # each input / mirror device
    s["ro2"] = d.ro(LAMP, i1)
    s["ro5"] = d.ro(LAMN, i1)
    s["ro6"] = d.ro(LAMN, s["id7"])
    s["ro7"] = d.ro(LAMP, s["id7"])
    s["wl1"] = d.gain_product_wl(A_DC, KPN, KPP, LAMN, LAMP, s["id3"], s["id7"])
    s["wl6"] = s["wl1"]
    s["gm1"] = d.gm_sq(KPP, s["wl1"], i1)
    s["gm6"] = d.gm_sq(KPN, s["wl6"], s["id7"])
    s["a0"] = d.dc_gain(s["gm1"], s["gm6"], s["ro2"], s["ro5"], s["ro6"], s["ro7"])
    s["vdsat1"] = d.vdsat_from_wl(i1, KPP, s["wl1"])
    s["vdsat6"] = d.vdsat_from_wl(s["id7"], KPN, s["wl6"])
    s["wl3"] = d.wl_from_vdsat(s["id3"], KPP, VDSAT3)
    s["wl4"] = d.wl_from_vdsat(i1, KPN, VDSAT4)
    s["wl7"] = d.wl_from_vdsat(s["id7"], KPP, VDSAT3)
    s["icmr"] = d.icmr(VDD, VSS, VTN, VDSAT4, -VTP, VDSAT3, s["vdsat1"])
    # report assumes Vdsat6 = Vdsat1 (0.202) and Vdsat7 = Vdsat3
    s["ovr"] = d.output_range(VDD, VSS, s["vdsat1"], VDSAT3)
    s["cc"] = d.cc_from_gbw(s["gm1"], GBW)
    s["rz"] = d.rz_miller(s["gm6"], CL, s["cc"])
    s["gm4_min"] = d.SQRT3 * 2 * math.pi * GBW * C4
    s["wl4_min"] = d.min_wl4(KPN, i1, C4, GBW)
    s["gm4"] = d.gm_sq(KPN, s["wl4"], i1)
    # step 7: bias at 1/10 of the tail, Vdsat 0.3 V on M10, M11, M13; K = 4 on M14
    s["id9"] = s["id3"] / 10
    s["wl9"] = s["wl3"] / 10
    s["wl10"] = d.wl_from_vdsat(s["id9"], KPN, VDSAT4)
    s["wl14"] = d.wl_from_vdsat(s["id9"], KPN, VDSAT4 / 2)
    s["rb"] = d.beta_multiplier_rb(s["id9"], KPN, s["wl10"], s["wl14"])
    s["wl8"] = d.tracking_wl8(KPN, s["gm6"], VDSAT4, CL, s["cc"])
    s["wl8_ratio"] = d.tracking_wl8_ratio(s["wl4"], s["wl6"], CL, s["cc"], i6_over_i4=2.0)
    return s


@pytest.fixture(scope="module")
def seed():
    return compute_seed()


# report-printed value vs ours: name -> (printed, key in seed(), note)
TABLE = {
    "Id3 = Id7 [A]": (303e-6, "id3", "ok"),
    "ro2 [Ohm]": (55e3, "ro2", "ok"),
    "ro5 [Ohm]": (73.3e3, "ro5", "ok"),
    "ro6 [Ohm]": (36e3, "ro6", "report truncates 36.7k to 36k"),
    "ro7 [Ohm]": (27e3, "ro7", "report truncates 27.5k to 27k"),
    "(W/L)1 = (W/L)6": (154.7, "wl1", "ok; printed formula has sqrt(mu_p mu_p), number uses sqrt(KPn KPp)"),
    "Vdsat1 [V]": (0.202, "vdsat1", "ok"),
    "(W/L)3 = (W/L)7": (50.5, "wl3", "ok"),
    "(W/L)4 = (W/L)5": (35.8, "wl4", "ok"),
    "Cc [F]": (2.387e-12, "cc", "ok (gm1 = sqrt(KPp W Id3), i.e. 2 KP W Id3/2)"),
    "Rz [Ohm]": (1.748e3, "rz", "ok"),
    "gm4 bound [S]": (0.000217, "gm4_min", "ok (0.0002177 rounded)"),
    "(W/L)4 min": (1.653, "wl4_min", "ok within 0.7 %: report squares the rounded 0.000217; "
                   "its middle line sqrt(W4) > g/(2KP I) is wrong algebra"),
    "I_D9 [A]": (30.3e-6, "id9", "ok"),
    "(W/L)9": (5.05, "wl9", "ok"),
    "(W/L)10,11,13": (7.16, "wl10", "ok"),
    "(W/L)14": (28.64, "wl14", "ok; text says Vdsat14 = 2*0.3, the W/L needs Vdsat14 = 0.3/2"),
    "R_B [Ohm]": (6e3, "rb", "WRONG: relation gives 4.95 kOhm (printed sqrt(25/..) also wrong)"),
    "(W/L)8": (20.28, "wl8", "ok"),
}


def check_ok_rows(seed):
    """Each row tagged 'ok' holds to REL (the bound on (W/L)4 to 0.7 %, see its note)."""
    for name, (printed, key, note) in TABLE.items():
        if note.startswith("ok"):
            assert printed == approx(seed[key], rel=7e-3 if key == "wl4_min" else REL), name


def test_table_printed_vs_ours(seed):
    """Print the comparison table (pytest -s shows it) and check each 'ok' row."""
    rows = []
    for name, (printed, key, note) in TABLE.items():
        ours = seed[key]
        rows.append(f"{name:18s} report {printed:<10.4g} ours {ours:<10.4g} {note}")
    print("\n".join(rows))
    check_ok_rows(seed)  # the other rows have their own tests below


# Planted faults: each wrong relation must make the table check fail.
FAULTS = {
    "gm_sq without the 2": ("gm_sq", lambda kp, wl, i: math.sqrt(kp * wl * i)),
    "gain product with 2 instead of 2 sqrt 2": (
        "gain_product_wl",
        lambda a, kn, kp, ln, lp, it, io: a * (ln + lp) ** 2 * math.sqrt(it * io) / (2 * math.sqrt(kn * kp))),
    "Rz = (1 + Cc/CL)/gm6": ("rz_miller", lambda gm6, cl, cc: (1 + cc / cl) / gm6),
    "Cc = gm1 / f (Hz, not rad/s)": ("cc_from_gbw", lambda gm1, f: gm1 / f),
    "W/L = I/(KP Vdsat^2)": ("wl_from_vdsat", lambda i, kp, v: i / (kp * v * v)),
    "mirror bound without sqrt 3": (
        "min_wl4", lambda kp, i4, c4, f: (2 * math.pi * f * c4) ** 2 / (2 * kp * i4)),
    "Rz tracking without (1 + CL/Cc)": ("tracking_wl8", lambda kp, gm6, vov, cl, cc: gm6 / (kp * vov)),
    "ICMR low end without Vdsat4": (
        "icmr", lambda vdd, vss, vtn, vd4, vtp, vd3, vd1: (vss + vtn - abs(vtp), vdd - vd3 - vd1 - abs(vtp))),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_planted_fault_fails_table(fault, monkeypatch):
    attr, wrong = FAULTS[fault]
    monkeypatch.setattr(d, attr, wrong)
    with pytest.raises(AssertionError):
        s = compute_seed()
        check_ok_rows(s)
        # ICMR is not a table row: hold it here too
        assert s["icmr"][0] == approx(0.08) and s["icmr"][1] == approx(1.878)


def test_planted_fault_rb(monkeypatch):
    """A beta multiplier without the (1 - 1/sqrt K) factor must fail the R_B check."""
    monkeypatch.setattr(d, "beta_multiplier_rb", lambda i, kp, a, b: math.sqrt(2 / (kp * i * a)))
    with pytest.raises(AssertionError):
        test_step7_rb(compute_seed())


def test_step1_currents(seed):
    assert seed["id3"] == approx(303e-6)
    assert seed["id7"] == approx(303e-6)
    # general split: out_to_tail and bias fraction respected, budget conserved
    c = d.supply_currents(1.08e-3, 1.8, bias_fraction=0.1, out_to_tail=2.0)
    assert c["i_tail"] + c["i_out"] + c["i_bias"] == approx(600e-6)
    assert c["i_out"] == approx(2 * c["i_tail"])
    assert c["i_bias"] == approx(60e-6)


def test_step2_output_resistances(seed):
    assert seed["ro2"] == approx(55.0e3)
    assert seed["ro5"] == approx(73.3e3)
    # the report truncates: ro6 = 36.7k printed "36K", ro7 = 27.5k printed "27K"
    assert seed["ro6"] == approx(36.67e3)
    assert seed["ro7"] == approx(27.50e3)
    assert 36e3 != approx(seed["ro6"])
    assert 27e3 != approx(seed["ro7"])
    assert math.floor(seed["ro6"] / 1e3) == 36 and math.floor(seed["ro7"] / 1e3) == 27


def test_step2_gain_product(seed):
    assert seed["wl1"] == approx(154.7)
    # closing the loop: our W gives back the assumed gain
    assert seed["a0"] == approx(A_DC, rel=1e-9)
    # the report's printed formula has sqrt(mu_p mu_p Cox^2); taken literally it gives 216.5, not
    # the 154.7 it prints, so the number was computed with sqrt(KPn KPp) (correct) -> typo only.
    literal = d.gain_product_wl(A_DC, KPP, KPP, LAMN, LAMP, seed["id3"], seed["id7"])
    assert literal == approx(216.5)
    assert 154.7 != approx(literal)


def test_step2_gm1_form(seed):
    # gm1 = sqrt(mu_p Cox (W/L)1 Id3) in the report is right because M1 carries Id3/2;
    # sqrt(2 KP W Id3) (tail current in the 2x form) would give Cc = 3.376 pF, not 2.387 pF.
    assert seed["gm1"] == approx(math.sqrt(KPP * seed["wl1"] * seed["id3"]))
    wrong = d.cc_from_gbw(d.gm_sq(KPP, seed["wl1"], seed["id3"]), GBW)
    assert wrong == approx(3.376e-12)
    assert 2.387e-12 != approx(wrong)


def test_step3_wl_and_icmr(seed):
    assert seed["vdsat1"] == approx(0.202)
    assert seed["wl3"] == approx(50.5)
    assert seed["wl4"] == approx(35.8)
    assert seed["wl7"] == approx(50.5)
    lo, hi = seed["icmr"]
    assert lo == approx(0.08) and hi == approx(1.878)


def test_step4_output_range(seed):
    lo, hi = seed["ovr"]
    assert lo == approx(0.202) and hi == approx(2.8)
    # the assumption Vdsat6 = Vdsat1 is near but not exact: M6 (NMOS, Id7) has 0.204 V
    assert seed["vdsat6"] == approx(0.2041)


def test_step5_cc_rz(seed):
    assert seed["cc"] == approx(2.387e-12)
    assert seed["rz"] == approx(1.748e3)


def test_step6_mirror_pole(seed):
    assert seed["gm4_min"] == approx(0.000217, rel=5e-3)
    # exact bound 1.664; the report's 1.653 squares the rounded 0.000217 (0.7 % low)
    assert seed["wl4_min"] == approx(1.664)
    assert (0.000217 ** 2) / (2 * KPN * seed["id3"] / 2) == approx(1.653)
    # the report's middle line "sqrt(W/L)4 > 0.000217 / (2 KP I4)" is wrong algebra: taken
    # literally it squares to ~5.8e7; the divisor must be sqrt(2 KP I4).
    literal = (0.000217 / (2 * KPN * seed["id3"] / 2)) ** 2
    assert literal != approx(1.653)
    assert literal == approx(5.80e7, rel=1e-2)
    assert d.mirror_pole_ok(seed["gm4"], C4, GBW)
    assert not d.mirror_pole_ok(d.gm_sq(KPN, 1.5, seed["id3"] / 2), C4, GBW)


def test_step7_bias_ratios(seed):
    assert seed["id9"] == approx(30.3e-6)
    assert seed["wl9"] == approx(5.05)
    assert seed["wl10"] == approx(7.16)
    assert seed["wl10"] == approx(seed["wl4"] / 5)
    assert seed["wl14"] == approx(28.64)
    assert seed["wl14"] == approx(4 * seed["wl4"] / 5)
    # the text's "Vdsat11 = (1/2) Vdsat14 = 0.3" would give Vdsat14 = 0.6 V and (W/L)14 = 1.79
    assert d.wl_from_vdsat(seed["id9"], KPN, 0.6) != approx(28.64)


def test_step7_rb(seed):
    # report: I = 2.5/(KP RB^2 (W/L)4) (right) then RB = sqrt(25/(...)) = 6 kOhm (both wrong).
    # correct: RB = sqrt(2.5/(KP I (W/L)4)) = 4.95 kOhm, = (Vov11 - Vov14)/I = 0.15 V / 30.3 uA.
    assert seed["rb"] == approx(4.951e3)
    assert 6e3 != approx(seed["rb"])
    assert d.beta_multiplier_rb_seed(seed["id9"], KPN, seed["wl4"]) == approx(seed["rb"], rel=1e-9)
    assert d.beta_multiplier_rb_vov(seed["id9"], VDSAT4, 4.0) == approx(seed["rb"])
    printed_literal = math.sqrt(25 / (KPN * seed["id9"] * seed["wl4"]))
    assert printed_literal == approx(15.66e3)
    assert printed_literal != approx(6e3)
    # the report's closed form agrees with the general beta-multiplier current at our RB
    i = d.beta_multiplier_i(seed["rb"], KPN, seed["wl10"], seed["wl14"])
    assert i == approx(2.5 / (KPN * seed["rb"] ** 2 * seed["wl4"]), rel=1e-9)
    assert i == approx(seed["id9"], rel=1e-9)
    # at the printed 6 kOhm the bias would run at 20.6 uA, not 30.3 uA
    assert d.beta_multiplier_i(6e3, KPN, seed["wl10"], seed["wl14"]) == approx(20.6e-6, rel=1e-2)


def test_step7_tracking_wl8(seed):
    assert seed["wl8"] == approx(20.28)
    assert seed["wl8_ratio"] == approx(20.28)
    # and M8 at that size and Vov4 realises the step-5 Rz
    assert d.rz_triode(KPN, seed["wl8"], VDSAT4) == approx(seed["rz"], rel=1e-9)


def _chain_current(wl15: float, wl17: float, wl18: float) -> float:
    """Standing current of the seed's start-up chain, solved forward (not through the design functions):
    three diode-connected PMOS M15, M17, M18 in series across VDD, each at |Vgs| = |VTP| + sqrt(2 I/(KP W/L)),
    body effect ignored as in the report. Bisection on I."""
    def excess(i):
        return sum(VTP + math.sqrt(2 * i / (KPP * wl)) for wl in (wl15, wl17, wl18)) - (VDD - VSS)
    lo, hi = 0.0, 1e-2
    assert excess(lo) < 0 < excess(hi)
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if excess(mid) < 0 else (lo, mid)
    return lo


def check_startup(seed):
    """The report's start-up (M15 = M16 = (W/L)9, M17 = M18 = 1/50, L = 50 um) must (1) be built by
    startup_sizing from those choices, (2) give a weak-device W/L that startup_weak_wl reproduces from the
    chain's own current and overdrive, solved forward here, (3) draw a standing current negligible against
    the bias (below 1 % of I_D9: the report's "little effect on the op amp"), (4) inject when the bias is
    off (vb1 at VDD: M16 sees |Vgs| = |Vgs15| > |VTP|, M16 mirrors M15 1:1) and (5) turn M16 off once the
    bias runs (vb1 = VDD - |Vgs12| at I_D9, M12 = M9: |Vgs16| = |Vgs15| - |Vgs12| < |VTP|)."""
    s = d.startup_sizing(seed["wl9"], 1 / 50)
    assert s["wl15"] == approx(seed["wl9"]) and s["wl16"] == approx(seed["wl9"])
    assert s["wl17"] == approx(1 / 50) and s["wl18"] == approx(1 / 50)
    i_chain = _chain_current(s["wl15"], s["wl17"], s["wl18"])
    vov17 = math.sqrt(2 * i_chain / (KPP * s["wl17"]))
    assert VTP * 3 + vov17 * 2 < VDD                       # the chain conducts at all
    assert d.startup_weak_wl(i_chain, KPP, vov17) == approx(s["wl17"], rel=1e-6)
    assert i_chain < seed["id9"] / 100, (i_chain, seed["id9"])
    vsg15 = VTP + math.sqrt(2 * i_chain / (KPP * s["wl15"]))
    i16_off = KPP / 2 * s["wl16"] * (vsg15 - VTP) ** 2   # bias off: vb1 = VDD
    assert vsg15 > VTP and i16_off == approx(i_chain, rel=1e-6)
    vsg12 = VTP + math.sqrt(2 * seed["id9"] / (KPP * seed["wl9"]))
    assert vsg15 - vsg12 < VTP
    return s, i_chain


def test_startup_seed(seed):
    s, i_chain = check_startup(seed)
    # the seed's weak chain at 3.3 V: 147 nA (0.5 % of I_D9), 0.553 V overdrive on M17/M18
    assert i_chain == approx(146.6e-9)


# each wrong start-up relation must make check_startup fail
STARTUP_FAULTS = {
    "weak W/L = I/(KP Vov^2)": ("startup_weak_wl", lambda i, kp, v: i / (kp * v * v)),
    "weak W/L = 2 I/(KP Vov)": ("startup_weak_wl", lambda i, kp, v: 2 * i / (kp * v)),
    "weak chain sized as the mirror": ("startup_sizing",
                                       lambda m, w: {"wl15": m, "wl16": m, "wl17": m, "wl18": m}),
    "injector M16 sized weak": ("startup_sizing",
                                lambda m, w: {"wl15": m, "wl16": w, "wl17": w, "wl18": w}),
}


@pytest.mark.parametrize("fault", sorted(STARTUP_FAULTS))
def test_planted_fault_fails_startup(fault, seed, monkeypatch):
    attr, wrong = STARTUP_FAULTS[fault]
    monkeypatch.setattr(d, attr, wrong)
    with pytest.raises(AssertionError):
        check_startup(seed)
