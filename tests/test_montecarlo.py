"""Monte Carlo over the table (issue 15): the judgement (3-sigma value per row, the offset row on the upper
end of its 95 % interval, a missing sample is a FAIL), the corner plan (tt plus each row's worst corner of a
45-corner table), the decks (seeded per sample, one RESULT key per sample), and the new design keys of the
spec (issue 15) with their one-line errors. No simulation here; the decks' equality with the loopgain, step
and offset benches at zero mismatch was checked by running them (reports/design-log.md, issue 15)."""
import copy
import csv
import re

import pytest

from fullrate import montecarlo as M, spec as S
from fullrate.netlist import render


@pytest.fixture(scope="module")
def sp():
    return S.load()


def _data(vals: dict, n: int = 64) -> dict:
    out = {}
    for k in ("dc_gain", "gbw", "pm", "slew", "settle", "offset"):
        v = vals.get(k, 1.0)
        out[k] = list(v) if isinstance(v, list) else [v + 0.01 * ((i % 7) - 3) for i in range(n)]
    out["n_cross"] = list(vals.get("n_cross", [1.0] * n))     # one 0 dB crossing per sample
    return {("tt_27C_1p80V", "mm"): out, "_failed": []}


def test_three_sigma_judgement(sp):
    # gain mean 61 dB, sigma ~0.4 dB: 61 - 3 x 0.4 < 60 -> FAIL although every sample passes
    gains = [61.0 + (0.55 if i % 2 else -0.55) for i in range(64)]
    rows = M.judge_rows(sp, "a", _data({"dc_gain": gains, "gbw": 130.0, "pm": 70.0, "slew": 80.0,
                                        "settle": 12.0, "offset": [0.5 * ((i % 5) - 2) for i in range(64)]}), {})
    by = {r["figure"]: r for r in rows}
    assert min(gains) > 60 and not by["dc_gain"]["pass"]
    assert by["dc_gain"]["three_sigma"] == pytest.approx(by["dc_gain"]["mean"] - 3 * by["dc_gain"]["sigma"])
    assert by["gbw"]["pass"] and by["pm"]["pass"] and by["slew"]["pass"]
    # settle is a max row: mean + 3 sigma
    assert by["settle"]["three_sigma"] == pytest.approx(by["settle"]["mean"] + 3 * by["settle"]["sigma"])
    assert by["settle"]["pass"]


def test_offset_row_uses_upper_95_bound(sp):
    # sample sigma ~1.8 mV (< 2 mV limit) but the chi-square upper end at n = 64 is ~2.2 mV -> FAIL
    xs = [1.8 * (1 if i % 2 else -1) for i in range(64)]
    rows = M.judge_rows(sp, "b", _data({"offset": xs}), {})
    off = next(r for r in rows if r["figure"] == M.OFFSET_ROW)
    assert off["sigma"] < 2.0 < off["sigma_hi95"]
    assert not off["pass"]


def test_missing_sample_fails_the_row(sp):
    pms = [70.0] * 63 + [None]
    rows = M.judge_rows(sp, "a", _data({"pm": pms}), {})
    pm = next(r for r in rows if r["figure"] == "pm")
    assert not pm["pass"] and "1 of 64 samples missing" in pm["error"]


def test_worst_corners_and_plan(sp, tmp_path):
    p = tmp_path / "opamp_a.csv"
    with open(p, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["block", "corner", "figure", "unit", "value", "limit", "brief", "direction", "margin", "pass", "deck"])
        w.writerow(["opamp_a", "fs_125C_1p62V", "dc_gain", "dB", "60.5", 60, 60, "min", "0.5", "PASS", ""])
        w.writerow(["opamp_a", "tt_27C_1p80V", "dc_gain", "dB", "64", 60, 60, "min", "4", "PASS", ""])
        w.writerow(["opamp_a", "sf_m40C_1p62V", "gbw", "MHz", "", 100, 100, "min", "", "FAIL", ""])
        w.writerow(["opamp_a", "sf_m40C_1p62V", "settle", "ns", "18", 20, 20, "max", "2", "PASS", ""])
        w.writerow(["opamp_a", "tt_27C_1p80V", "area", "mm2", "0.01", 0.015, 0.015, "max", "0.005", "PASS", ""])
    worst = M.worst_corners(sp, p)
    assert worst == {"dc_gain": "fs_125C_1p62V", "gbw": "sf_m40C_1p62V", "settle": "sf_m40C_1p62V"}
    todo = M.plan(sp, worst)
    names = [(M.corner_name(c), s) for c, s in todo]
    assert names[:2] == [("tt_27C_1p80V", "mm"), ("tt_27C_1p80V", "mc")]
    assert names[2:] == [("fs_125C_1p62V", "mm"), ("sf_m40C_1p62V", "mm")]


@pytest.mark.parametrize("bench,keys", [("mc_loopgain", ["offset", "dc_gain", "gbw", "pm"]),
                                        ("mc_step", ["slew", "settle"])])
def test_deck_seeds_and_keys(sp, bench, keys):
    from fullrate import benches
    c = {"process": "tt", "temp": 27.0, "vdd": 1.8}
    ctx = benches._ctx(sp, "b", "x.spice", c, "t")
    ctx.update(lib=".lib m tt_mm", k0=16, n=3, mc=True)
    text = render(f"benches/{bench}.spice.j2", None, **ctx)
    assert re.findall(r"(?m)^setseed (\d+)$", text) == [str(sp["seed"] + 1 + k) for k in (16, 17, 18)]
    assert text.count("mc_source") == 3
    for k in (16, 17, 18):
        for key in keys:
            assert f'RESULT {key}_{k} ' in text
    # zero mismatch: no reseeding at all
    ctx.update(mc=False)
    assert "setseed" not in render(f"benches/{bench}.spice.j2", None, **ctx)


def test_new_design_keys_validated(sp):
    raw = {k: v for k, v in sp.items() if not k.startswith("_")}
    for key, val, msg in (("pair_nwell", "bulk", "design.pair_nwell"), ("vcm_bench", 1.7, "design.vcm_bench"),
                          ("nmos_stage", "nfet", "design.nmos_stage"), ("l_source", -1, "design.l_source")):
        bad = copy.deepcopy(raw)
        bad["design"][key] = val
        with pytest.raises(S.SpecError) as e:
            S.validate(bad)
        assert msg in str(e.value) and "\n" not in str(e.value)



def test_one_topology_keys_apply_to_it_alone(sp):
    """design.a replaces design.ab's keys for (a) only; (b) and (c) keep theirs (design-log 29)."""
    from fullrate.benches import bench_vcm
    raw = {k: v for k, v in sp.items() if not k.startswith("_")}
    s = copy.deepcopy(raw)
    s["design"]["a"] = {"vcm_bench": 0.55, "l_input": 1.2, "vdsat": {"input": 0.08}}
    S.validate(s)
    da, db = S.design_for(s, "a"), S.design_for(s, "b")
    assert da["l_input"] == 1.2 and da["vdsat"]["input"] == 0.08 and da["vdsat"]["tail"] == db["vdsat"]["tail"]
    assert db.get("l_input") == S.design_for(raw, "b").get("l_input") and db["vdsat"] == S.design_for(raw, "b")["vdsat"]
    assert bench_vcm(s, "a") == 0.55 and bench_vcm(s, "b") == bench_vcm(raw, "b")
    assert "a" not in S.design_for(s, "c") and "a" not in da
    # planted faults: a bad value, a key (a) cannot own, a non-mapping
    for over, msg in (({"vcm_bench": 1.7}, "design.vcm_bench"), ({"c": {}}, "design.a"), ({"l_input": -1}, "design.l_input")):
        bad = copy.deepcopy(raw)
        bad["design"]["a"] = over
        with pytest.raises(S.SpecError) as e:
            S.validate(bad)
        assert msg in str(e.value)
    bad = copy.deepcopy(raw)
    bad["design"]["b"] = 3
    with pytest.raises(S.SpecError):
        S.validate(bad)

def test_report_lists_every_row_with_limit(sp, tmp_path):
    rows = M.judge_rows(sp, "a", _data({"dc_gain": [59.0 + 0.01 * i for i in range(64)]}), {})
    M.write(sp, "a", rows, tmp_path, 64, 1.0)
    md = (tmp_path / "opamp_a-mc.md").read_text()
    with open(tmp_path / "opamp_a-mc.csv") as f:
        got = list(csv.DictReader(f))
    assert len(got) == len(rows) == 6
    gain = next(r for r in got if r["figure"] == "dc_gain")
    assert gain["pass"] == "FAIL" and float(gain["limit"]) == 60
    assert "| tt_27C_1p80V | mm | tt | dc_gain | dB |" in md and ">= 60" in md


def _table(p):
    with open(p, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["block", "corner", "figure", "unit", "value", "limit", "brief", "direction", "margin", "pass", "deck"])
        w.writerow(["opamp_a", "fs_125C_1p62V", "dc_gain", "dB", "60.5", 60, 60, "min", "0.5", "PASS", ""])
    return p


def test_tt_run_early_is_not_run_again(sp, tmp_path, monkeypatch):
    """make run runs the tt decks beside the 45 corners (run_tt); run() then submits only the worst
    corners' decks, re-runs a tt deck that failed there, and judges tt from the earlier results."""
    from fullrate import sim
    submitted = []

    def fake_run_all(jobs, quiet=False):
        submitted.append([j.name for j in jobs])
        return {j.name: sim.Result(j.name, True, {"done": 1.0}) for j in jobs}
    monkeypatch.setattr(sim, "run_all", fake_run_all)
    nl = {"a": tmp_path / "opamp_a.spice"}
    nl["a"].write_text("* netlist\n")
    tt = M.run_tt(sp, nl, tmp_path, n=16, topologies="a")
    assert all(" tt_27C_1p80V " in k for k in tt) and len(tt) == 4      # mm and mc, two benches, one chunk
    bad = sorted(tt)[0]
    tt[bad] = sim.Result(bad, False, error="planted failure")
    M.run(sp, nl, {"a": _table(tmp_path / "t.csv")}, tmp_path, n=16, topologies="a", done=tt)
    again = submitted[-1]
    assert bad in again and not any(" tt_27C_1p80V " in k for k in again if k != bad)
    assert any(" fs_125C_1p62V " in k for k in again)


def test_planted_done_ignored_is_caught(sp, tmp_path, monkeypatch):
    from fullrate import sim
    submitted = []
    monkeypatch.setattr(sim, "run_all", lambda jobs, quiet=False: submitted.append([j.name for j in jobs]) or
                        {j.name: sim.Result(j.name, True, {"done": 1.0}) for j in jobs})
    nl = {"a": tmp_path / "opamp_a.spice"}
    nl["a"].write_text("* netlist\n")
    tt = M.run_tt(sp, nl, tmp_path, n=16, topologies="a")
    M.run(sp, nl, {"a": _table(tmp_path / "t.csv")}, tmp_path, n=16, topologies="a", done=None)  # planted: dropped
    assert any(" tt_27C_1p80V " in k for k in submitted[-1])      # the tt decks ran twice: the check sees it
