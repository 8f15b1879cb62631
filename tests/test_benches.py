"""The op-amp benches: loop gain against the open-loop cross-check, a planted Cc fault caught by the
phase margin, a failing deck reported as FAIL rows naming it, and a reproducible Monte Carlo.

All decks at tt/27 C/1.8 V on tests/cases/opamp_b_cc3.spice (a frozen opamp_b with Cc = 3 x 0.6 pF so that
its phase margin is above 60 deg); they run once, in parallel, in a module fixture (~15 s on 2 cores).
"""
import math
import re
import shutil
from pathlib import Path

import pytest

from fullrate import benches as B
from fullrate import sim
from fullrate import spec as S

CASES = Path(__file__).resolve().parent / "cases"
CASE = CASES / "opamp_b_cc3.spice"
TT = {"process": "tt", "temp": 27.0, "vdd": 1.8}
CN = S.corner_name(TT)

# loop gain (Tian) against the inductor-broken open loop: both see the same amplifier, but the open loop
# has inn at AC ground (no M1 gate load or feedthrough on the output), so GBW differs by several percent
GBW_TOL = 0.15        # relative
PM_TOL = 5.0          # deg
DC_TOL = 0.5          # dB


def cut_cc(src: Path, out: Path, factor: int = 3) -> Path:
    """The planted fault: Cc cut to 1/factor (m divided when it can be, else w)."""
    text = src.read_text()
    line = re.search(r"(?im)^XCC\s.*$", text).group(0)
    m = int(re.search(r"\bm=(\d+)", line).group(1))
    if m % factor == 0:
        new = re.sub(r"\bm=\d+", f"m={m // factor}", line)
    else:
        w = float(re.search(r"\bw=([\d.eE+-]+)", line).group(1))
        new = re.sub(r"\bw=[\d.eE+-]+", f"w={w / factor:.4g}", line)
    assert new != line
    out.write_text(text.replace(line, new))
    return out


def _jobs(spec, netlist, outdir, benches, tag, mc=None):
    js = B.build_jobs(spec, "b", netlist, [TT], outdir, mc, benches)
    return {tag: js}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if not shutil.which(sim.NGSPICE):
        pytest.skip("tool missing: ngspice")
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
            flat.append(sim.Job(name=f"{tag}|{j.name}", deck=j.deck, timeout=j.timeout, label=f"{tag} {j.label}"))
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


def test_loopgain_sane_and_matches_openloop(runs):
    _, rows = runs["good"]
    for fig in ("dc_gain", "gbw", "pm", "ol_dc_gain", "ol_gbw", "ol_pm"):
        assert _val(rows, fig)["ok"], _val(rows, fig)
    gbw, pm, a0 = (_val(rows, f)["value"] for f in ("gbw", "pm", "dc_gain"))
    assert 20 < gbw < 1000 and 30 < pm < 110 and 40 < a0 < 120
    assert abs(_val(rows, "gbw_diff")["value"]) < GBW_TOL * gbw
    assert abs(_val(rows, "pm_diff")["value"]) < PM_TOL
    assert abs(_val(rows, "dc_gain_diff")["value"]) < DC_TOL


def test_cc_cut_to_a_third_lowers_pm_below_60(runs):
    good = _val(runs["good"][1], "pm")["value"]
    fault = _val(runs["fault"][1], "pm")["value"]
    assert good >= 60, "the case netlist must start above the limit for the fault test to mean anything"
    assert fault < 60
    assert _val(runs["fault"][1], "pm")["deck"] == f"opamp_b {CN} loopgain"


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


def test_without_startup_copy(tmp_path):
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
    if not shutil.which(sim.NGSPICE):
        pytest.skip("tool missing: ngspice")
    from fullrate import check
    spec = S.load()
    out = {}
    for tag, nl in (("double", CASES / "loop_double_crossing.spice"), ("single", CASE)):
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
