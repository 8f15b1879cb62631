"""The second measurement of every op-amp table row (fullrate/crosscheck.py, issue 26).

The table's benches and the cross-check decks run once for opamp_b (the central block, from the current
spec: conftest `fresh_netlists`) at tt/27 C/1.8 V with the 64-sample offset Monte Carlo, in a module
fixture (about 30 s on 2 cores). Every check must pass there; then each planted fault of its kind is put
into a copy of the results (a factor 2 in a measurement, a swapped edge, a swapped sign, a maximum for a
minimum) and the check of that row must fail. The step bench with its slower/later-edge choice swapped
in the deck itself runs as one more deck and must fail the edge checks. The post-processing functions
are also held to synthetic waveforms with known answers.
"""
import copy
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from fullrate import benches as B
from fullrate import check, sim
from fullrate import crosscheck as X
from fullrate import spec as S
from fullrate.netlist import render

TT = {"process": "tt", "temp": 27.0, "vdd": 1.8}
CN = S.corner_name(TT)
ROWS = ["dc_gain", "gbw", "pm", "out_range", "slew", "settle", "offset_sigma", "i_amp"]


@pytest.fixture(scope="module")
def run(tmp_path_factory, fresh_netlists):
    if not shutil.which(sim.NGSPICE):
        pytest.fail("tool missing: ngspice")
    spec = S.load()
    d = tmp_path_factory.mktemp("xc")
    nl = fresh_netlists["b"]
    n = spec["montecarlo"]["samples"]
    jobs = B.build_jobs(spec, "b", nl, [TT], d / "decks", n, ["loopgain", "outrange", "step", "op", "offset"])
    jobs += X.build_jobs(spec, "b", nl, [TT], d / "xc", n)
    # the planted swap in the deck: the step bench reporting the faster edge's slew and the earlier settling
    swapped = d / "swapped" / "step.spice"
    sim.prepare_dir(swapped.parent)
    text = render("benches/step.spice.j2", **B._ctx(spec, "b", nl, TT, "swapped"))
    bad = text.replace("if slew_fall < slew_rise", "if slew_fall > slew_rise").replace(
        "if settle_fall > settle_rise", "if settle_fall < settle_rise")
    assert bad.count("\n") == text.count("\n") and bad != text
    swapped.write_text(bad)
    jobs.append(sim.Job("swapped step", swapped, budget=B.budget("step"), label="swapped step"))
    res = sim.run_all(jobs, quiet=True)
    assert all(r.ok for r in res.values()), [(k, r.error) for k, r in res.items() if not r.ok]
    return {"spec": spec, "res": res, "dir": d / "xc"}


def rows_of(run, res=None, **plant):
    """Cross-check rows from (a copy of) the results; plant: {deck suffix: {key: new value or callable}}."""
    res = copy.deepcopy(res or run["res"])
    for suffix, kv in plant.items():
        name = next(k for k in res if k.endswith(suffix))
        vals = res[name].values
        orig = dict(vals)           # every planted value from the original results (a swap is a swap)
        for k, v in kv.items():
            vals[k] = v(orig) if callable(v) else v
    meas = B.collect(run["spec"], "b", {k: v for k, v in res.items() if k.startswith("opamp_b ")})
    return {(r["row"], r["check"]): r for r in X.collect(run["spec"], "b", res, meas, run["dir"])}


def failing(rows):
    return sorted(k for k, r in rows.items() if not r["pass"])


def test_every_row_has_its_second_figure_inside_its_band(run):
    rows = rows_of(run)
    assert {r for r, _c in rows} == set(ROWS) | {"gain_margin"}
    assert set(rows) == set(X.BANDS)
    assert failing(rows) == [], {k: (rows[k]["first"], rows[k]["second"], rows[k]["diff"]) for k in failing(rows)}
    for r in rows.values():
        assert r["first"] is not None and r["second"] is not None and r["corner"] == CN


def test_factor_two_in_a_measurement_fails_its_row(run):
    cases = {
        "loopgain": ({"gbw": lambda v: 2 * v["gbw"]}, {("gbw", "break"), ("gbw", "pz")}),
        "op": ({"i_amp": lambda v: 2 * v["i_amp"]}, {("i_amp", "quiet tran")}),
        "step": ({"slew_rise": lambda v: 2 * v["slew_rise"]}, {("slew", "rise")}),
        "outrange": ({"out_lo": lambda v: 2 * v["out_lo"]}, {("out_range", "out_lo")}),
        "offset_mc": ({f"os_{k}": (lambda k: lambda v: 2 * v[f"os_{k}"])(k) for k in range(64)},
                      {("offset_sigma", "samples"), ("offset_sigma", "pelgrom")}),
    }
    for deck, (plant, want) in cases.items():
        got = set(failing(rows_of(run, **{f"{CN} {deck}": plant})))
        assert want <= got, (deck, got)
    # and a factor 2 (6 dB) in the DC gain, and a settling time doubled
    assert ("dc_gain", "break") in failing(rows_of(run, **{f"{CN} loopgain": {"dc_gain": lambda v: v["dc_gain"] + 6.02}}))
    assert ("settle", "rise") in failing(rows_of(run, **{f"{CN} step": {"settle_rise": lambda v: 2 * v["settle_rise"]}}))


def test_swapped_edge_fails(run):
    swap = {"slew_rise": lambda v: v["slew_fall"], "slew_fall": lambda v: v["slew_rise"],
            "settle_rise": lambda v: v["settle_fall"], "settle_fall": lambda v: v["settle_rise"]}
    got = failing(rows_of(run, **{f"{CN} step": swap}))
    assert {("slew", "rise"), ("slew", "fall"), ("settle", "rise"), ("settle", "fall")} <= set(got)
    lo_hi = {"out_lo": lambda v: v["out_hi"], "out_hi": lambda v: v["out_lo"]}
    assert {("out_range", "out_lo"), ("out_range", "out_hi")} <= set(failing(rows_of(run, **{f"{CN} outrange": lo_hi})))


def test_swapped_sign_fails(run):
    neg = {f"os_{k}": (lambda k: lambda v: -v[f"os_{k}"])(k) for k in range(64)}
    assert ("offset_sigma", "samples") in failing(rows_of(run, **{f"{CN} offset_mc": neg}))
    # the phase margin read with the sign of the phase swapped (180 - 2 x 180 + pm ... = pm - 180 + ...)
    assert ("pm", "break") in failing(rows_of(run, **{f"{CN} loopgain": {"pm": lambda v: 180 - v["pm"]}}))


def test_max_for_min_fails(run):
    """The reported slew must be the smaller (slower) edge and the settling the later edge: the step bench
    reporting the other edge fails, whether planted in its results or in its deck."""
    rows = rows_of(run)
    assert rows[("slew", "slower edge")]["pass"] and rows[("settle", "later edge")]["pass"]
    mx = {"slew": lambda v: max(v["slew_rise"], v["slew_fall"]), "settle": lambda v: min(v["settle_rise"], v["settle_fall"])}
    got = failing(rows_of(run, **{f"{CN} step": mx}))
    assert ("slew", "slower edge") in got and ("settle", "later edge") in got
    # the deck with its choice swapped (a fixture deck): its RESULT slew / settle in place of the bench's
    sw = run["res"]["swapped step"]
    res = copy.deepcopy(run["res"])
    res[f"opamp_b {CN} step"] = sw
    got = failing(rows_of(run, res))
    assert ("slew", "slower edge") in got and ("settle", "later edge") in got
    assert sw.values["slew"] == max(sw.values["slew_rise"], sw.values["slew_fall"])


def test_a_failed_cross_check_deck_fails_its_rows(run):
    res = copy.deepcopy(run["res"])
    name = X.job_name("b", CN, "xc_current")
    res[name] = sim.Result(name, False, {}, "planted")
    rows = rows_of(run, res)
    assert ("i_amp", "quiet tran") in failing(rows) and ("offset_sigma", "pelgrom") in failing(rows)
    assert rows[("i_amp", "quiet tran")]["error"].startswith("deck failed")


def test_a_difference_outside_its_band_fails_the_run_named(run, own_list, capsys):
    good = X.check_rows(list(rows_of(run).values()))
    assert all(r["pass"] for r in good) and {r["block"] for r in good} == {"opamp_b-xc"}
    assert check.finish(run["spec"], good, [], "t", 0) == 0
    bad = X.check_rows(list(rows_of(run, **{f"{CN} step": {"slew_rise": lambda v: 2 * v["slew_rise"]}}).values()))
    capsys.readouterr()
    assert check.finish(run["spec"], bad, [], "t", 0) == 1
    out = capsys.readouterr().out
    assert "opamp_b-xc slew rise" in out and "new miss" in out


def test_band_edges(run):
    """Each band's edge: just inside passes, just outside fails (on the measured rows, diff moved)."""
    for key, r in rows_of(run).items():
        if r["half"] is None:
            continue
        for sign in (1, -1):
            for inside, eps in ((True, 0.999), (False, 1.001)):
                d = r["centre"] + sign * r["half"] * eps
                got = X._row("b", CN, key[0], key[1], r["first"], r["second"], d, r["centre"], "x")
                assert got["pass"] is inside, (key, sign, inside)
    ok = X._row("b", CN, "offset_sigma", "pelgrom", 1.0, 1.0, 1.49, None, "x")
    assert ok["pass"] and not X._row("b", CN, "offset_sigma", "pelgrom", 1.0, 1.0, 1.51, None, "x")["pass"]
    assert not X._row("b", CN, "offset_sigma", "pelgrom", 1.0, 1.0, 1 / 1.51, None, "x")["pass"]
    assert not X._row("b", CN, "slew", "deriv fall", 1.0, 1.0, 0.97, None, "x")["pass"]
    assert X._row("b", CN, "slew", "deriv fall", 1.0, 1.0, 0.99, None, "x")["pass"]


def test_decks_keep_the_count_rules(run):
    """Every cross-check deck states the iteration counts; each transient has its budget and reports its
    timepoints; the run covers the short-form corners only, whatever corner list it is given."""
    spec = run["spec"]
    for p in sorted(Path(run["dir"]).rglob("*.spice")):
        if p.name.startswith("opamp_"):
            continue
        t = p.read_text()
        assert sim.COUNTS in t, p
        if re.search(r"(?m)^tran ", t):
            assert re.search(r"(?m)^stop after \d+", t) and "RESULT tran_points" in t, p
    short = {S.corner_name(c) for c in S.short_corners(spec)}
    assert {S.corner_name(c) for c in X.xc_corners(spec, S.all_corners(spec))} == short


# ---------------------------------------------------------------------- post-processing, synthetic
def test_loop_figures_on_a_two_pole_response():
    f = np.logspace(0, 10, 401)
    s = 2j * np.pi * f
    a0, p1, p2 = 1000.0, 2 * np.pi * 1e5, 2 * np.pi * 2e8
    h = a0 / ((1 + s / p1) * (1 + s / p2))
    g = X.loop_figures(f, h)
    w = np.logspace(7, 9, 20001)
    mag = np.abs(a0 / ((1 + 1j * w * 2 * np.pi / p1) * (1 + 1j * w * 2 * np.pi / p2)))
    ugf = w[np.argmin(abs(mag - 1))]
    pm = 180 - np.degrees(np.arctan(ugf * 2 * np.pi / p1) + np.arctan(ugf * 2 * np.pi / p2))
    assert g["dc_gain"] == pytest.approx(60.0, abs=1e-3)
    assert g["gbw"] == pytest.approx(ugf / 1e6, rel=2e-3)
    assert g["pm"] == pytest.approx(pm, abs=0.05)
    assert math.isinf(g["gain_margin"])          # two poles never reach -180 deg


def test_scan_edge_on_a_ramp():
    t = np.arange(0, 1020e-9, 20e-12)
    ta, tb, v0, v1, sr = 20e-9, 520e-9, 0.3, 0.8, 80e6        # 80 V/us ramp, then exponential settling
    y = np.where(t < ta, v0, np.minimum(v0 + sr * (t - ta), v1 - 0.01))
    tr = ta + (v1 - 0.01 - v0) / sr
    y = np.where(t > tr, v1 - 0.01 * np.exp(-(t - tr) / 2e-9), y)
    e = X.scan_edge(t, y, ta, tb, 0.5e-3)
    assert e["slew"] == pytest.approx(80.0, rel=0.01)
    want = (tr + 2e-9 * math.log(0.01 / 0.5e-3) - ta) * 1e9
    assert e["settle"] == pytest.approx(want, abs=0.02)


def test_range_from_points_finds_half_peak_ends():
    vo = np.linspace(0, 1.8, 500)
    g = 2000 / (1 + np.exp((0.3 - vo) / 0.02)) / (1 + np.exp((vo - 1.5) / 0.02))
    lo, hi, pk = X.range_from_points(list(vo), list(g))
    assert lo == pytest.approx(0.3, abs=1e-3) and hi == pytest.approx(1.5, abs=1e-3)


def test_pelgrom_uses_the_kits_coefficients():
    k = X.kit_mismatch()
    assert k["sky130_fd_pr__pfet_01v8_lvt"] == pytest.approx(1.089e-2)
    assert k["sky130_fd_pr__nfet_01v8"] == pytest.approx(3.356e-3)
    dev = {n: {"model": "sky130_fd_pr__pfet_01v8_lvt" if n in ("M1", "M2") else "sky130_fd_pr__nfet_01v8",
               "w": 100.0, "l": 1.0, "m": 1.0} for n in ("M1", "M2", "M4", "M5")}
    want = 1e3 * math.sqrt(2 * (1.089e-2 / 10) ** 2 + 0.25 * 2 * (3.356e-3 / 10) ** 2)
    assert X.pelgrom({}, dev, {"M1": 2e-3, "M4": 1e-3}) == pytest.approx(want)


def test_check_run_holds_the_cross_check_rows(run, own_list, monkeypatch):
    """check.run (make check / make run) runs the cross-check beside the benches and judges its rows,
    offset rows included (the offset Monte Carlo's samples reach the cross-check), and writes its tables;
    the benches and decks are this module's (no new simulation)."""
    res, spec = run["res"], run["spec"]
    bench = {k: v for k, v in res.items() if k.startswith("opamp_b ")}

    def measure(spec_, netlists, areas, corners, mc, outdir, label, raw=None):
        raw.update(bench)
        meas = {"opamp_b": B.collect(spec_, "b", bench)}
        return {"opamp_b": check.table_rows(spec_, "opamp_b", meas["opamp_b"], 0.01)}, meas, []

    seen = {}

    def run_all(jobs, quiet=False):
        seen["jobs"] = sorted(j.name for j in jobs)
        return {j.name: res[j.name] for j in jobs}

    monkeypatch.setattr(check, "measure", measure)
    monkeypatch.setattr(check.sim, "run_all", run_all)
    monkeypatch.setattr(check, "SEEN", [])
    out = Path(run["dir"]).parent
    st = check.run(spec, {"b": out / "xc" / "opamp_b" / "opamp_b.spice"}, {}, [TT], spec["montecarlo"]["samples"],
                   out, "t", hold=False, layout_areas={"b": 0.01})
    assert seen["jobs"] and all(n.startswith("xc opamp_b ") for n in seen["jobs"])
    xc = [r for r in check.SEEN if r["block"] == "opamp_b-xc"]
    assert {r["figure"] for r in xc} == {f"{a} {b}" for a, b in X.BANDS}
    assert all(r["pass"] for r in xc), [r for r in xc if not r["pass"]]
    assert (out / "crosscheck" / "opamp_b-xc.csv").exists() and (out / "figures" / "opamp_b-xc.md").exists()
    assert st == 0


def test_datasheet_shows_both_figures_and_their_difference_at_tt(run, tmp_path):
    from fullrate import datasheet
    rows = list(rows_of(run).values())
    X.write(rows, tmp_path / "crosscheck", tmp_path / "figures", "opamp_b", "t")
    lines, bad = datasheet.xc_table("opamp_b", tmp_path / "crosscheck" / "opamp_b-xc.csv", CN)
    table = [ln for ln in lines if ln.startswith("| ") and not ln.startswith("| row")]
    assert len(table) == len(rows) and bad == []
    for r in rows:
        cells = next(ln for ln in table if ln.startswith(f"| {r['row']} | {r['check']} |")).split("|")
        assert cells[3].strip() == X._fmt(r["first"]) and cells[4].strip() == X._fmt(r["second"])
        assert cells[5].strip().startswith(X._fmt(r["diff"])) and cells[7].strip() == "PASS"
    planted = list(rows_of(run, **{f"{CN} op": {"i_amp": lambda v: 2 * v["i_amp"]}}).values())
    X.write(planted, tmp_path / "crosscheck", tmp_path / "figures", "opamp_b", "t")
    _lines, bad = datasheet.xc_table("opamp_b", tmp_path / "crosscheck" / "opamp_b-xc.csv", CN)
    assert len(bad) == 1 and "i_amp quiet tran" in bad[0] and bad[0].startswith("- **FAIL** opamp_b")
    assert "not run" in datasheet.xc_table("opamp_b", tmp_path / "none.csv", CN)[0][-1]
