"""The Verilog-A op-amp model (models/opamp.va) and its fit (fullrate/vamodel.py).

Fast: the model compiles with OpenVAF and has no event-driven constructs (a planted `transition` is caught);
a made-up measured-figures dict, fitted, compiled and run through the project's own benches (loopgain,
outrange, offset, op, noise) on the model, comes back within vamodel.TOL (the fit, the model equations and
the wrapper are all on the path; nothing is read back from the parameter dict); dropping a figure is refused.
Slow (one module fixture): the benches on the opamp_b the current spec generates (conftest
`fresh_netlists`) and on its fitted model at tt agree within the stated tolerance for gain, GBW, PM and
slew; a writer given a GBW 1.5x the measured one makes the GBW row FAIL.
"""
import cmath
import math
import shutil
from pathlib import Path

import pytest

from fullrate import sim
from fullrate import spec as S
from fullrate import vamodel as V

# a measured-figures dict in the table's units, as benches.collect gives them (values made up, plausible)
MEAS = {"dc_gain": 66.0, "gbw": 120.0, "pm": 62.0, "slew_rise": 80.0, "slew_fall": 90.0, "out_lo": 0.3,
        "out_hi": 1.4, "offset_sys": 0.2, "i_amp": 550.0, "noise_1k": 300.0, "noise_1M": 25.0,
        "noise_10M": 18.0}


def need(tool):
    if not shutil.which(tool):
        pytest.fail(f"tool missing: {tool}")


def test_model_compiles(tmp_path):
    need("openvaf")
    out = V.compile_model(tmp_path / "opamp.osdi")
    assert out.stat().st_size > 1000


def test_planted_transition_refused(tmp_path):
    assert V.not_smooth(V.VA.read_text()) == []
    bad = tmp_path / "bad.va"
    bad.write_text(V.VA.read_text().replace("I(vdd, vss) <+ iq;", "I(vdd, vss) <+ transition(iq, 0, 1n);"))
    assert V.not_smooth(bad.read_text()) == ["transition"]
    with pytest.raises(ValueError, match="not smooth"):
        V.compile_model(tmp_path / "bad.osdi", va=bad)


def _loop(p, f):
    s = 2j * math.pi * f
    return p["a0"] / ((1 + s / (2 * math.pi * p["fp1"])) * (1 + s / (2 * math.pi * p["fp2"])))


FIT_BENCHES = ["loopgain", "outrange", "offset", "op", "noise"]
# figures the fast test sends through the model: all the fit targets except the slew edges, whose bench
# value (10-90 %) sits below the limit current by design and which refine_slew corrects by step runs (the
# slow test holds them); noise_10M is fitted too (three-spot noise fit)
FIT_FIGS = ["dc_gain", "gbw", "pm", "out_lo", "out_hi", "offset_sys", "i_amp", "noise_1k", "noise_1M", "noise_10M"]


def fitted_model_figures(meas, d):
    need("openvaf")
    need(sim.NGSPICE)
    spec = S.load()
    osdi = V.compile_model(d / "opamp.osdi")
    from fullrate.benches import bench_vcm
    p = V.fit(meas, vcm=bench_vcm(spec, "b"))     # the benches' common mode, where the figures are measured
    w = V.write_wrapper("b", p, d / "opamp_b_va.spice")
    vals, errs = V.measure(spec, {"b": w}, d / "model", osdi, FIT_BENCHES)["b"]
    return p, vals, errs


def check_model_reproduces(meas, vals):
    rows = {r["figure"]: r for r in V.compare(meas, vals, FIT_FIGS)}
    bad = {f: (r["trans"], r["model"], r["err"]) for f, r in rows.items() if not r["pass"]}
    assert not bad, bad


def test_fit_reads_the_measured_dict(tmp_path):
    """MEAS -> fit -> OpenVAF -> the benches on the model -> MEAS again, within TOL."""
    p, vals, errs = fitted_model_figures(MEAS, tmp_path)
    print({f: vals.get(f) for f in FIT_FIGS})
    check_model_reproduces(MEAS, vals)
    # the two-pole solution itself: |T| = 1 and the phase margin at the GBW (a property, solved numerically)
    t = _loop(p, 120e6)
    assert abs(t) == pytest.approx(1.0, rel=1e-6)
    assert 180 + math.degrees(cmath.phase(t)) == pytest.approx(62.0, abs=1e-4)
    with pytest.raises(V.FitError, match="gbw"):
        V.fit({k: v for k, v in MEAS.items() if k != "gbw"}, vcm=0.7)


def test_fit_of_another_measurement(tmp_path):
    """Another dict (lower GBW and PM, other noise, offset, swing) comes back as well: nothing typed in."""
    other = dict(MEAS, dc_gain=72.0, gbw=60.0, pm=48.0, out_lo=0.25, out_hi=1.5, offset_sys=-0.4,
                 i_amp=400.0, noise_1k=500.0, noise_1M=30.0, noise_10M=20.0)
    _, vals, _ = fitted_model_figures(other, tmp_path)
    check_model_reproduces(other, vals)


def test_wrapper_names(tmp_path):
    w = V.write_wrapper("b", V.fit(MEAS, 0.7), tmp_path / "w.spice").read_text()
    assert ".subckt opamp_b inp inn out vdd vss" in w
    assert "\nN1 inp inn out vdd vss opamp_b_va\n" in w
    assert f".model opamp_b_va {V.MODULE} " in w


def test_compare_flags_a_miss():
    rows = {r["figure"]: r for r in V.compare({"gbw": 100.0, "pm": 60.0}, {"gbw": 120.0, "pm": 61.0},
                                              ["gbw", "pm"])}
    assert not rows["gbw"]["pass"] and rows["pm"]["pass"]


@pytest.fixture(scope="module")
def runs(tmp_path_factory, fresh_netlists):
    need("openvaf")
    need(sim.NGSPICE)
    CASE = fresh_netlists["b"]
    spec = S.load()
    d = tmp_path_factory.mktemp("vamodel")
    good = V.run(spec, {"b": CASE}, d / "good", report=d / "good.md", log=lambda s: None)
    # planted fault: the writer is handed a GBW 1.5x the measured one (transistor results reused)
    gbw = good["b"]["trans"]["gbw"]
    bad = V.run(spec, {"b": CASE}, d / "bad", report=d / "bad.md", override={"b": {"gbw": 1.5 * gbw}},
                trans={"b": good["b"]["raw"]}, log=lambda s: None)
    return good["b"], bad["b"], d


@pytest.mark.slow
def test_model_matches_transistor(runs):
    good, _, d = runs
    rows = {r["figure"]: r for r in good["rows"]}
    for f in ("dc_gain", "gbw", "pm", "slew", "slew_rise", "slew_fall"):
        assert rows[f]["pass"], (f, rows[f])
    assert "| gbw | fitted | MHz |" in (d / "good.md").read_text()


@pytest.mark.slow
def test_planted_wrong_gbw_fails(runs):
    _, bad, d = runs
    rows = {r["figure"]: r for r in bad["rows"]}
    assert not rows["gbw"]["pass"]
    assert rows["gbw"]["err"] == pytest.approx(0.5, abs=0.05)
    assert "**FAIL**" in (d / "bad.md").read_text()
