"""The op-amp benches: loop gain against the open-loop cross-check, a planted Cc fault caught by the
phase margin, a failing deck reported as FAIL rows naming it, and a reproducible Monte Carlo.

All decks at tt/27 C/1.8 V on the opamp_b the current spec generates (conftest `fresh_netlists`: flow.design
into a fresh folder); they run once, in parallel, in a module fixture (~20 s on 2 cores).

Loop gain (Tian, loop closed) against the open loop (1 MH / 1 F break): both see the same amplifier and the
same 2 pF load. The one circuit difference is that in the loop `out` also drives M1's gate (inn), which the
open loop holds at AC ground. The tolerances follow from that difference (see `crosscheck_bounds`).
"""
import json
import math
import re
import shutil
from pathlib import Path

import pytest

from fullrate import benches as B
from fullrate import devices, sim, sizing
from fullrate import spec as S

TT = {"process": "tt", "temp": 27.0, "vdd": 1.8}
CN = S.corner_name(TT)
L_BREAK = 1e6          # H, benches/openloop.spice.j2
F_DC = 1.0             # Hz, where both decks read the DC gain
LUMP_PM = 1.0          # deg, allowance for lumping every non-dominant pole and zero into one pole
LUMP_GBW = 0.01        # relative, the same allowance on the crossing


def cut_cc(src: Path, out: Path, factor: int = 3) -> Path:
    """The planted fault: Cc cut to 1/factor, by the faults module's own edit (m when whole, else w)."""
    from fullrate.faults import scale_cc
    text, _how = scale_cc(src.read_text(), 1 / factor)
    assert text != src.read_text()
    out.write_text(text)
    return out


def _jobs(spec, netlist, outdir, benches, tag, mc=None):
    js = B.build_jobs(spec, "b", netlist, [TT], outdir, mc, benches)
    return {tag: js}


@pytest.fixture(scope="module")
def case(fresh_netlists):
    return fresh_netlists["b"]


@pytest.fixture(scope="module")
def runs(tmp_path_factory, case):
    if not shutil.which(sim.NGSPICE):
        pytest.fail("tool missing: ngspice")
    CASE = case
    spec = S.load()
    d = tmp_path_factory.mktemp("benches")
    fault = cut_cc(CASE, d / "opamp_b_cc_third.spice")
    broken = d / "opamp_b_missing.spice"
    broken.write_text(CASE.read_text().replace(".subckt opamp_b ", ".subckt opamp_zz ").replace(".ends opamp_b", ".ends opamp_zz"))
    spec_other = dict(spec, seed=spec["seed"] + 1000)
    groups = {}
    groups.update(_jobs(spec, CASE, d / "good", ["loopgain"], "good"))              # + openloop at tt
    groups.update(_jobs(spec, fault, d / "fault", ["loopgain"], "fault"))
    groups.update(_jobs(spec, broken, d / "broken", ["loopgain", "op"], "broken"))
    groups.update(_jobs(spec, CASE, d / "mc1", [], "mc1", mc=6))
    groups.update(_jobs(spec, CASE, d / "mc2", [], "mc2", mc=6))
    groups.update(_jobs(spec_other, CASE, d / "mc3", [], "mc3", mc=6))
    # job names repeat across groups: make them unique for the runner, keep the bench names for collect
    flat = []
    for tag, js in groups.items():
        for j in js:
            flat.append(sim.Job(name=f"{tag}|{j.name}", deck=j.deck, budget=j.budget, label=f"{tag} {j.label}"))
    res = sim.run_all(flat, quiet=True)
    out = {}
    for tag in groups:
        sub = {k.split("|", 1)[1]: v for k, v in res.items() if k.startswith(tag + "|")}
        out[tag] = (sub, B.collect(spec, "b", sub))
    return out


def _val(rows, fig):
    r = [x for x in rows if x["figure"] == fig]
    assert len(r) == 1, fig
    return r[0]


def crosscheck_bounds(case: Path, ol: dict) -> dict:
    """Bounds on loop gain - open loop, from the circuit difference (the load M1's gate puts on `out`).

    Extra load: at most M1's whole gate capacitance Cgg1 = W1 cgg(L1) (tt device data), with no credit for
    the tail following inn (an upper bound). Lumped model of the open loop as measured: a dominant pole far
    below fT and one non-dominant pole p2 giving its phase margin, fT/p2 = tan(90 - PM_ol). p2 is an
    output pole, p2 ~ 1/C_out, so the loop's p2' >= p2 CL/(CL + Cgg1). Hence
      PM:  0 >= PM_lg - PM_ol >= -(atan(x (1 + r)) - atan(x)),   x = fT/p2, r = Cgg1/CL
      GBW: 1 >= fT'/fT >= g,  |T| = 1 with p2': g sqrt(1 + (g x (1 + r))^2) = sqrt(1 + x^2)
    The lower bounds are already conservative (all of Cgg1; the lower fT' that eases the phase is ignored);
    LUMP_PM / LUMP_GBW go on the side the lumped model puts at zero. DC: the open loop's only difference at 1 Hz is the break
    inductor (2 pi 1 Hz 1 MH = 6.3 MOhm) across `out`, whose resistance is at most 1/(I_out (lambda6 +
    lambda7)) with lambda taken 2x the device data: |dc_gain_diff| <= 20 log10(1 + r_out / Z_L)."""
    spec = S.load()
    sz = json.loads((case.parent / "sizes.json").read_text())["b"]
    dv, h = sz["devices"], sz["hand"]
    dev = devices.characterise(spec, only_tt=True, quiet=True)
    p1 = sizing.devdata(dev, "p", float(dv["M1"]["l"]))
    cgg1 = dv["M1"]["w"] * dv["M1"]["m"] * p1["cgg_per_um"]
    cl = spec["load"]["cl"]
    r = cgg1 / cl
    x = math.tan(math.radians(90.0 - ol["pm"]))
    dpm = math.degrees(math.atan(x * (1 + r)) - math.atan(x))
    # crossing with p2' = p2/(1 + r): g sqrt(1 + (g x (1 + r))^2) = sqrt(1 + x^2)
    lo, hi = 0.0, 1.0
    for _ in range(100):
        g = (lo + hi) / 2
        lo, hi = (g, hi) if g * math.sqrt(1 + (g * x * (1 + r)) ** 2) < math.sqrt(1 + x * x) else (lo, g)
    lam = 2 * (sizing.devdata(dev, "n", float(dv["M6"]["l"]))["lambda"]
               + sizing.devdata(dev, "p", float(dv["M7"]["l"]))["lambda"])
    r_out = 1.0 / (h["i_out"] * lam)
    ddc = 20 * math.log10(1 + r_out / (2 * math.pi * F_DC * L_BREAK))
    # The loop also feeds `out` forward through M1's gate-source capacitance into the tail (in the open
    # loop inn is at AC ground, so that path is absent): a lead whose relative size at the crossing is at
    # most w_T Cgs1/gm1. The (a)/(b) sizing with the pair's n-well on VDD runs M1 at fT ~ 1.7 x GBW, so
    # this term is no longer small (measured +2.2 % against the old +1 % lumped allowance).
    cgs1 = dv["M1"]["w"] * dv["M1"]["m"] * p1["cgs_per_um"]
    ff = 2 * math.pi * ol["gbw"] * 1e6 * cgs1 / h["gm1"]
    # the same lead turns the phase at the crossing by at most atan(ff), either way once the loading shifts
    # the crossing: it widens both PM bounds (measured -5.0 deg against -4.0 from the loading alone)
    dff = math.degrees(math.atan(ff))
    return {"cgg1": cgg1, "r": r, "pm_lo": -dpm - dff, "pm_hi": LUMP_PM + dff,
            "gbw_lo": lo - 1, "gbw_hi": LUMP_GBW + ff, "ff": ff, "dc": ddc}


def check_crosscheck(rows, case):
    """Loop gain measured, open loop measured, and their differences inside crosscheck_bounds."""
    for fig in ("dc_gain", "gbw", "pm", "ol_dc_gain", "ol_gbw", "ol_pm"):
        assert _val(rows, fig)["ok"], _val(rows, fig)
    ol = {f: _val(rows, "ol_" + f)["value"] for f in ("dc_gain", "gbw", "pm")}
    b = crosscheck_bounds(case, ol)
    print(b)
    rel = _val(rows, "gbw_diff")["value"] / ol["gbw"]
    assert b["gbw_lo"] <= rel <= b["gbw_hi"], (rel, b)
    assert b["pm_lo"] <= _val(rows, "pm_diff")["value"] <= b["pm_hi"], b
    assert abs(_val(rows, "dc_gain_diff")["value"]) <= b["dc"], b
    return b


def test_loopgain_meets_table_and_matches_openloop(runs, case):
    """The generated opamp_b meets its loop-gain rows at tt, and both methods agree within the bounds."""
    _, rows = runs["good"]
    spec = S.load()
    for fig in ("dc_gain", "gbw", "pm"):
        assert _val(rows, fig)["value"] >= spec["table"][fig]["limit"], (fig, _val(rows, fig))
    check_crosscheck(rows, case)


def test_crosscheck_catches_a_changed_load(runs, case, tmp_path):
    """Planted: the open loop's figures taken from the Cc/3 fault run (a different circuit): the cross-check
    must fail, so it compares the two methods and not two copies of one number."""
    good, fault = runs["good"][1], runs["fault"][1]
    mixed = [r for r in good if not r["figure"].startswith("ol_") and not r["figure"].endswith("_diff")]
    for f in ("dc_gain", "gbw", "pm"):
        lv = _val(good, f)["value"]
        fv = _val(fault, "ol_" + f)["value"]
        mixed.append(dict(_val(fault, "ol_" + f)))
        mixed.append(dict(_val(good, f + "_diff"), value=lv - fv))
    with pytest.raises(AssertionError):
        check_crosscheck(mixed, case)


def test_cc_cut_to_a_third_is_caught(runs):
    """Cc/3: the GBW rises and the phase margin falls below the limit, by at least the lumped-model
    estimate: p2 does not rise when Cc shrinks, so PM_fault <= 90 - atan(fT_fault / p2_good)."""
    spec = S.load()
    lim = spec["table"]["pm"]["limit"]
    good, fault = runs["good"][1], runs["fault"][1]
    pm_g, pm_f = _val(good, "pm")["value"], _val(fault, "pm")["value"]
    f_g, f_f = _val(good, "gbw")["value"], _val(fault, "gbw")["value"]
    assert pm_g >= lim, "the generated netlist must start above the limit for the fault test to mean anything"
    assert f_f > f_g
    x_good = math.tan(math.radians(90 - pm_g))
    assert pm_f <= 90 - math.degrees(math.atan(x_good * f_f / f_g)), (pm_g, pm_f, f_g, f_f)
    assert pm_f < lim
    assert _val(fault, "pm")["deck"] == f"opamp_b {CN} loopgain"


def test_failed_deck_gives_fail_rows_naming_it(runs):
    sub, rows = runs["broken"]
    assert all(not r.ok for r in sub.values())
    for bench in ("loopgain", "op"):
        mine = [r for r in rows if r["deck"] == f"opamp_b {CN} {bench}"]
        assert mine, bench
        assert all(r["value"] is None and r["ok"] is False and "deck failed" in r["error"] for r in mine)
    assert {"dc_gain", "gbw", "pm", "i_amp"} <= {r["figure"] for r in rows}


def test_missing_measurement_is_a_fail_row():
    """A deck that ran but whose meas failed (key absent, or nan) gives a FAIL row, never a pass."""
    spec = S.load()
    name = B.job_name("b", CN, "loopgain")
    res = {name: sim.Result(name, True, {"dc_gain": 70.0, "gbw": float("nan"), "done": 1.0})}
    rows = {r["figure"]: r for r in B.collect(spec, "b", res)}
    assert rows["dc_gain"]["ok"] and rows["dc_gain"]["value"] == 70.0
    for fig in ("gbw", "pm", "gain_margin"):
        assert rows[fig]["ok"] is False and rows[fig]["value"] is None and rows[fig]["deck"] == name


def test_monte_carlo_same_seed_same_samples(runs):
    def samples(tag):
        sub, rows = runs[tag]
        (r,) = sub.values()
        assert r.ok, r.error
        return [r.values[f"os_{i}"] for i in range(6)], rows
    s1, rows1 = samples("mc1")
    s2, _ = samples("mc2")
    s3, _ = samples("mc3")
    assert s1 == s2                      # same seed: identical samples
    assert s1 != s3                      # another seed: other samples (the check can fail)
    assert len(set(s1)) == 6             # every sample is a new draw
    sig = _val(rows1, "offset_sigma")
    lo, hi = _val(rows1, "offset_sigma_lo95")["value"], _val(rows1, "offset_sigma_hi95")["value"]
    assert sig["ok"] and lo < sig["value"] < hi


def test_sigma_ci_chi_square():
    mean, s, lo, hi = B.sigma_ci([1.0, -1.0] * 12)
    assert mean == 0 and math.isclose(s, math.sqrt(24 / 23))
    # n = 24: sqrt(23/chi2(0.975, 23)) = 0.7776, sqrt(23/chi2(0.025, 23)) = 1.4030
    assert math.isclose(lo / s, 0.7776, rel_tol=1e-3) and math.isclose(hi / s, 1.4030, rel_tol=1e-3)


def test_without_startup_copy(tmp_path, case):
    CASE = case
    out = B.without_startup(CASE, "b", tmp_path / "nosu.spice")
    text = out.read_text()
    assert not re.search(r"(?im)^xms3\s", text) and re.search(r"(?im)^xms1\s", text)
    assert ".subckt opamp_b_nosu " in text and ".ends opamp_b_nosu" in text
    bad = tmp_path / "bad.spice"
    bad.write_text(re.sub(r"(?im)^xms3\s.*$", "", CASE.read_text()))
    with pytest.raises(ValueError):
        B.without_startup(bad, "b", tmp_path / "x.spice")


def test_pm_row_fails_when_the_loop_crosses_0db_more_than_once(tmp_path):
    """Planted: tests/cases/loop_double_crossing.spice crosses 0 dB three times (a resonant peak above
    0 dB past the first crossing). Its PM at the first crossing is large, so only the crossing count can
    fail it: the PM row must be FAIL naming the crossings; the frozen opamp_b case crosses once and passes."""
    from fullrate import check
    cases = Path(__file__).resolve().parent / "cases"
    spec = S.load()
    out = {}
    for tag, nl in (("double", cases / "loop_double_crossing.spice"), ("single", cases / "opamp_b_cc3.spice")):
        js = B.build_jobs(spec, "b", nl, [TT], tmp_path / tag, None, ["loopgain"])
        js = [j for j in js if j.name.endswith(" loopgain")]
        res = sim.run_all(js, quiet=True)
        out[tag] = B.collect(spec, "b", res)
    d = out["double"]
    assert _val(d, "n_cross")["value"] == 3
    assert _val(d, "ugf_last")["value"] > 1.5 * _val(d, "gbw")["value"]
    pm = _val(d, "pm")
    assert pm["value"] is None and pm["ok"] is False and "crosses 0 dB 3 times" in pm["error"]
    rows = {r["figure"]: r for r in check.table_rows(spec, "opamp_x", d, 0.001)}
    assert rows["pm"]["pass"] is False
    s = out["single"]
    assert _val(s, "n_cross")["value"] == 1
    assert _val(s, "pm")["ok"] and _val(s, "pm")["value"] > 60
    assert abs(_val(s, "ugf_last")["value"] - _val(s, "gbw")["value"]) < 1e-6 * _val(s, "gbw")["value"]
    rows = {r["figure"]: r for r in check.table_rows(spec, "opamp_x", s, 0.001)}
    assert rows["pm"]["pass"] is True


def test_zero_db_crossings_counts_every_crossing():
    from fullrate import design as D
    f = [1e6, 1e7, 1e8, 2e8, 3e8, 1e9]
    assert len(D.zero_db_crossings(f, [40, 20, -1, 2, -3, -20])) == 3
    assert len(D.zero_db_crossings(f, [40, 20, 3, -1, -3, -20])) == 1
