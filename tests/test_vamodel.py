"""The Verilog-A op-amp model (models/opamp.va) and its fit (fullrate/vamodel.py).

Fast: the model compiles with OpenVAF and has no event-driven constructs (a planted `transition` is caught);
the fit reads every parameter from a measured-figures dict (change a figure, the parameter follows; drop
one, it refuses); the two-pole solution meets |T| = 1 and the phase margin at the GBW.
Slow (one module fixture, ~1.5 min on 8 cores): the benches on tests/cases/opamp_b_cc3.spice and on its
fitted model at tt agree within the stated tolerance for gain, GBW, PM and slew; a writer given a GBW
1.5x the measured one makes the GBW row FAIL.
"""
import cmath
import math
import shutil
from pathlib import Path

import pytest

from fullrate import sim
from fullrate import spec as S
from fullrate import vamodel as V

CASE = Path(__file__).resolve().parent / "cases" / "opamp_b_cc3.spice"

# a measured-figures dict in the table's units, as benches.collect gives them (values made up, plausible)
MEAS = {"dc_gain": 66.0, "gbw": 120.0, "pm": 62.0, "slew_rise": 80.0, "slew_fall": 90.0, "out_lo": 0.3,
        "out_hi": 1.4, "offset_sys": 0.2, "i_amp": 550.0, "noise_1k": 300.0, "noise_1M": 25.0,
        "noise_10M": 18.0}


def need(tool):
    if not shutil.which(tool):
        pytest.skip(f"tool missing: {tool}")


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


def test_fit_reads_the_measured_dict():
    p = V.fit(MEAS, vcm=0.7)
    assert p["a0"] == pytest.approx(10 ** (66 / 20))
    t = _loop(p, 120e6)
    assert abs(t) == pytest.approx(1.0, rel=1e-6)
    assert 180 + math.degrees(cmath.phase(t)) == pytest.approx(62.0, abs=1e-4)
    assert p["sr_rise"] == pytest.approx(80e6) and p["sr_fall"] == pytest.approx(90e6)
    assert (p["out_lo"], p["out_hi"], p["iq"]) == (0.3, 1.4, pytest.approx(550e-6))
    assert p["vos"] == pytest.approx(0.2e-3) and p["vzero"] == pytest.approx(0.7002)
    # the noise fit goes through all three spots
    for f, n in ((1e3, 300.0), (1e6, 25.0), (1e7, 18.0)):
        assert math.sqrt(p["en2"] + p["kf"] / f ** p["af"]) * 1e9 == pytest.approx(n, rel=1e-6)
    # another measurement, other parameters: nothing is typed in
    q = V.fit(dict(MEAS, gbw=60.0, i_amp=400.0), vcm=0.7)
    assert q["fp1"] < p["fp1"] and q["iq"] == pytest.approx(400e-6)
    assert abs(_loop(q, 60e6)) == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(V.FitError, match="gbw"):
        V.fit({k: v for k, v in MEAS.items() if k != "gbw"}, vcm=0.7)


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
def runs(tmp_path_factory):
    need("openvaf")
    need(sim.NGSPICE)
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
