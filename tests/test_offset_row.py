"""One definition of the offset row: the upper end of the sigma's 95 % interval, in the corner table
(make check, make run, post-layout: check.table_rows) as in the Monte Carlo over the table."""
import math

import pytest

from fullrate import benches, check, montecarlo, sim, spec

TT = "tt_27C_1p80V"


@pytest.fixture(scope="module")
def s():
    return spec.load()


def samples(sigma: float, n: int = 24) -> list[float]:
    """n offsets (mV) whose sample sigma is exactly `sigma`."""
    base = [math.sin(1.7 * k + 0.3) for k in range(n)]
    mean = sum(base) / n
    sd = math.sqrt(sum((x - mean) ** 2 for x in base) / (n - 1))
    return [0.1 + (x - mean) * sigma / sd for x in base]


def offset_row(s, xs: list[float]) -> dict:
    """The offset row of the table check from an offset_mc deck's RESULT values (benches.collect)."""
    name = benches.job_name("b", TT, benches.MC_BENCH)
    vals = {"mc_samples": float(len(xs)), **{f"os_{i}": x for i, x in enumerate(xs)}}
    measured = benches.collect(s, "b", {name: sim.Result(name, True, vals)})
    rows = check.table_rows(s, "opamp_b", measured, 0.01)
    (r,) = [r for r in rows if r["figure"] == "offset_sigma"]
    return r


def test_sigma_under_the_limit_upper_end_over_it_fails(s):
    lim = s["table"]["offset_sigma"]["limit"]
    xs = samples(0.8 * lim)                    # sigma 1.6 mV: hi95 = 1.403 x 1.6 = 2.24 mV
    _, sig, _, hi = benches.sigma_ci(xs)
    assert sig < lim < hi
    r = offset_row(s, xs)
    assert not r["pass"] and math.isclose(r["value"], hi) and r["margin"] < 0


def test_upper_end_inside_the_limit_passes(s):
    lim = s["table"]["offset_sigma"]["limit"]
    xs = samples(0.7 * lim)                    # sigma 1.4 mV: hi95 1.96 mV
    _, _, _, hi = benches.sigma_ci(xs)
    assert hi < lim
    r = offset_row(s, xs)
    assert r["pass"] and math.isclose(r["value"], hi)


def test_a_sigma_without_its_upper_end_is_a_fail_row(s):
    """A bench that gives the sample sigma but no interval never passes the row on the sigma."""
    measured = [{"topology": "b", "corner": TT, "figure": "offset_sigma", "value": 1.0, "deck": "d", "ok": True,
                 "error": ""}]
    (r,) = [r for r in check.table_rows(s, "opamp_b", measured, 0.01) if r["figure"] == "offset_sigma"]
    assert not r["pass"] and "upper end" in r["error"]


def test_monte_carlo_judges_the_same_samples_alike(s):
    """montecarlo.judge_rows and the corner table give the same verdict and value for one sample set."""
    for frac in (0.8, 0.7):
        xs = samples(frac * s["table"]["offset_sigma"]["limit"])
        n = len(xs)
        data = {(TT, "mm"): {**{k: [1.0 + 0.01 * i for i in range(n)] for k in ("dc_gain", "gbw", "pm", "slew", "settle")},
                             "offset": xs}}
        mc = [r for r in montecarlo.judge_rows(s, "b", data, {}) if r["figure"] == "offset_sigma"][0]
        r = offset_row(s, xs)
        assert mc["pass"] == r["pass"] and math.isclose(mc["three_sigma"], r["value"])
