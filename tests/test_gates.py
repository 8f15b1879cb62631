"""Every judged figure held at its edge (issue 22, item 1): for each row, each side (min and max rows) and
each kind of judgement, a value just past the limit FAILS and one just inside PASSES, through the code
that `make check` and `make run` use: the decks' RESULT text -> benches.collect -> check.table_rows ->
check.finish (the 45-corner table), the Monte Carlo's collect -> judge_rows -> table_rows, the hold path's
rows (check.hold_rows, postlayout.hold_post_rows), the flip-around hold's (flip.table_rows), the sampler's
(sampler.table_rows), the kT/C band (trackhold.ktc_verdict), the list of figures not yet met
(unmet.compare through check.finish) and the spec's numeric bounds (spec.validate).

Limits and directions are read from spec/frontend.yaml; only the distance from the limit (EDGE) is
written here. The tools' gates (DRC, LVS, guard rings) are in tests/test_gates_tools.py."""
import copy
import math

import pytest

from fullrate import benches, check, flip, montecarlo as M, postlayout, sampler as sd, sim, spec as S, unmet
from fullrate import trackhold as th

CORNER = "tt_27C_1p80V"
TT = {"process": "tt", "temp": 27.0, "vdd": 1.8}
# how far from the limit "just past" and "just inside" lie, in the row's unit
EDGE = {"dc_gain": 0.01, "gbw": 0.01, "pm": 0.01, "out_range": 0.001, "slew": 0.01, "settle": 0.01,
        "offset_sigma": 0.01, "i_amp": 0.01, "area": 0.00001, "sndr": 0.01, "sd_sndr": 0.01,
        "sd_cm_rej": 0.01, "sd_overstress": 0.001}
SIDES = ("past", "inside")


@pytest.fixture(scope="module")
def sp():
    return S.load()


# each test holds its rows against an empty list of its own, no block signed (conftest.own_list)
pytestmark = pytest.mark.usefixtures("own_list")


def edge(row: dict, d: float, side: str) -> float:
    """limit -/+ d just past a min/max row's limit, +/- d just inside it."""
    worse = -1.0 if row["direction"] == "min" else 1.0
    return row["limit"] + (worse if side == "past" else -worse) * d


def easy(row: dict) -> float:
    """A value far inside the limit (20 %)."""
    return row["limit"] * (1.2 if row["direction"] == "min" else 0.8)


def results(text: dict[str, str]) -> dict:
    """{deck name: sim.Result} from each deck's printed text, read by the flow's own parser."""
    return {n: sim.Result(n, True, sim.parse_results(t + "\nRESULT done 1\n")) for n, t in text.items()}


def _e(v: float) -> str:
    return f"{v:.6e}"          # as ngspice prints a RESULT


# ------------------------------------------------------------------------------------------------
# the 45-corner table (make check, make run): RESULT lines -> collect -> table_rows -> finish
# ------------------------------------------------------------------------------------------------
# bench -> the table's figures it prints (benches.FIGURES; offset_sigma comes from the offset Monte Carlo)
DECKS: dict[str, list[str]] = {}
for _f in check.OPAMP_ROWS:
    if _f in benches.FIGURES:
        DECKS.setdefault(benches.FIGURES[_f][0], []).append(_f)


def opamp_decks(spec: dict, values: dict, offset_scale: float = 1.0, n_cross: str = "1") -> dict:
    """The decks of one corner of topology a, printing `values` (figure -> value), the offset Monte
    Carlo printing montecarlo.samples samples of +/- offset_scale mV, the loop gain n_cross 0 dB crossings."""
    text = {}
    for bench, figs in DECKS.items():
        t = "\n".join(f"RESULT {benches.FIGURES[f][1]} {_e(values[f])}" for f in figs)
        if bench == "loopgain" and n_cross:
            t += f"\nRESULT n_cross {n_cross}"
        text[benches.job_name("a", CORNER, bench)] = t
    n = spec["montecarlo"]["samples"]
    text[benches.job_name("a", CORNER, benches.MC_BENCH)] = f"RESULT mc_samples {n}\n" + "\n".join(
        f"RESULT os_{i} {_e(offset_scale * (1 if i % 2 else -1))}" for i in range(n))
    return results(text)


def easy_values(spec: dict) -> dict:
    """Every figure the benches print, far inside its limit."""
    return {f: easy(spec["table"][f]) for f in check.OPAMP_ROWS if f not in ("offset_sigma", "area")}


def table(spec: dict, values: dict, area: float, offset_scale: float = 1.0) -> tuple[list, dict]:
    rows = check.table_rows(spec, "opamp_a", benches.collect(spec, "a", opamp_decks(spec, values, offset_scale)), area)
    return rows, {r["figure"]: r for r in rows}


def offset_scale_for(spec: dict, target: float) -> float:
    """The sample scale at which the offset row's judged figure is `target`, whichever figure of the
    samples the table judges (sigma or an end of its interval: each is proportional to the scale)."""
    vals = easy_values(spec)
    _, by = table(spec, vals, easy(spec["table"]["area"]), 1.0)
    return target / by["offset_sigma"]["value"]


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("figure", check.OPAMP_ROWS)
def test_opamp_table_row_at_its_edge(sp, figure, side):
    row = sp["table"][figure]
    vals = easy_values(sp)
    area = easy(sp["table"]["area"])
    scale = offset_scale_for(sp, easy(sp["table"]["offset_sigma"]))
    v = edge(row, EDGE[figure], side)
    if figure == "area":
        area = v
    elif figure == "offset_sigma":
        scale = offset_scale_for(sp, v)
    else:
        vals[figure] = v
    rows, by = table(sp, vals, area, scale)
    assert set(by) == set(check.OPAMP_ROWS)
    assert by[figure]["value"] == pytest.approx(v, abs=EDGE[figure] / 100)
    assert by[figure]["pass"] is (side == "inside"), by[figure]
    assert all(r["pass"] for r in rows if r["figure"] != figure)
    # the exit status of make check: a miss not on the list of figures not yet met fails it
    assert check.finish(sp, rows, [], "edge", 0.0) == (1 if side == "past" else 0)


@pytest.mark.parametrize("n_cross,passes", [("1", True), ("2", False), ("", False)],
                         ids=["one_crossing", "two_crossings", "not_counted"])
def test_opamp_pm_row_needs_one_crossing(sp, n_cross, passes):
    """The PM just inside its limit passes only when the loop crosses 0 dB once; two crossings, or a
    count the deck did not print, fail it by name."""
    vals = easy_values(sp)
    vals["pm"] = edge(sp["table"]["pm"], EDGE["pm"], "inside")
    rows = check.table_rows(sp, "opamp_a", benches.collect(sp, "a", opamp_decks(sp, vals, n_cross=n_cross)),
                            easy(sp["table"]["area"]))
    pm = next(r for r in rows if r["figure"] == "pm")
    assert pm["pass"] is passes, pm
    if not passes:
        assert "crosses 0 dB 2 times" in pm["error"] if n_cross else "crossing count missing" in pm["error"]


def test_opamp_row_just_past_fails_a_signed_off_block_even_when_listed(sp, monkeypatch):
    """A listed miss keeps CI green only for a block in design; a signed-off block fails at 0.01 dB."""
    vals = easy_values(sp)
    vals["dc_gain"] = edge(sp["table"]["dc_gain"], EDGE["dc_gain"], "past")
    rows, _ = table(sp, vals, easy(sp["table"]["area"]), offset_scale_for(sp, 1.0))
    unmet.write(rows)
    assert check.finish(sp, rows, [], "edge", 0.0) == 0
    monkeypatch.setattr(check, "signoff_blocks", lambda: ["opamp_a"])
    assert check.finish(sp, rows, [], "edge", 0.0) == 1


# ------------------------------------------------------------------------------------------------
# the Monte Carlo over the table (make run): sample RESULTs -> collect -> judge_rows -> table_rows
# ------------------------------------------------------------------------------------------------
def mc_rows(spec: dict, samples: dict[str, list[float]], n: int) -> list[dict]:
    """Monte Carlo rows at tt (mismatch section) from per-sample values printed as the decks print them."""
    todo = [(M.TT, "mm")]
    text = {}
    for bench, keys in M.BENCH_KEYS.items():
        for k0 in range(0, n, M.CHUNK):
            name = M.job_name("a", CORNER, "mm", bench, k0)
            text[name] = "\n".join(f"RESULT {key}_{k} {_e(samples[key][k])}" for key in keys
                                   for k in range(k0, min(n, k0 + M.CHUNK)))
    data = M.collect(spec, "a", todo, n, results(text))
    assert data["_failed"] == []
    return M.judge_rows(spec, "a", data, {})


def spread(mean: float, a: float, n: int) -> list[float]:
    return [mean + (a if i % 2 else -a) for i in range(n)]


def mc_samples(spec: dict, n: int, target: dict | None = None, offset_hi95: float | None = None) -> dict:
    """Samples of every row: mean and spread chosen so that each 3-sigma value (mean -/+ 3 sigma) is
    `target[row]` (default: far inside) and the offset sigma's 95 % upper end is `offset_hi95`."""
    out = {}
    for fig in M.ROWS:
        row = spec["table"][fig]
        want = (target or {}).get(fig, easy(row))
        a = 0.01 * row["limit"]
        s = a * math.sqrt(n / (n - 1))                   # sample sigma of +/- a about the mean
        out[fig] = spread(want + 3 * s if row["direction"] == "min" else want - 3 * s, a, n)
    out["n_cross"] = [1.0] * n                           # one 0 dB crossing per sample
    hi_unit = benches.sigma_ci(spread(0.0, 1.0, n))[3]
    out["offset"] = spread(0.0, (offset_hi95 or 0.5 * spec["table"]["offset_sigma"]["limit"]) / hi_unit, n)
    return out


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("figure", M.ROWS)
def test_mc_three_sigma_row_at_its_edge(sp, figure, side):
    n = sp["montecarlo"]["samples"]
    row = sp["table"][figure]
    v = edge(row, EDGE[figure], side)
    rows = mc_rows(sp, mc_samples(sp, n, {figure: v}), n)
    by = {r["figure"]: r for r in rows}
    assert by[figure]["three_sigma"] == pytest.approx(v, abs=EDGE[figure] / 100)
    assert by[figure]["sigma"] > 0 and by[figure]["missing"] == 0
    assert by[figure]["pass"] is (side == "inside"), by[figure]
    assert all(r["pass"] for r in rows if r["figure"] != figure)
    t = {r["figure"]: r for r in M.table_rows(sp, rows)}
    assert t[figure]["pass"] is (side == "inside") and t[figure]["value"] == by[figure]["three_sigma"]
    assert check.finish(sp, list(t.values()), [], "mc edge", 0.0) == (1 if side == "past" else 0)


@pytest.mark.parametrize("side", SIDES)
def test_mc_offset_upper_end_at_its_edge(sp, side):
    """The offset row is judged on the upper end of the 95 % interval of its sigma: just past fails
    although the sample sigma itself is well inside the limit."""
    n = sp["montecarlo"]["samples"]
    row = sp["table"][M.OFFSET_ROW]
    v = edge(row, EDGE["offset_sigma"], side)
    rows = mc_rows(sp, mc_samples(sp, n, offset_hi95=v), n)
    off = next(r for r in rows if r["figure"] == M.OFFSET_ROW)
    assert off["sigma_hi95"] == pytest.approx(v, abs=1e-4)
    assert off["sigma"] < row["limit"] - 0.1                      # the sigma alone would pass
    assert off["pass"] is (side == "inside"), off
    t = next(r for r in M.table_rows(sp, rows) if r["figure"] == M.OFFSET_ROW)
    assert t["pass"] is (side == "inside") and t["value"] == off["sigma_hi95"]
    assert check.finish(sp, M.table_rows(sp, rows), [], "mc edge", 0.0) == (1 if side == "past" else 0)


def test_mc_max_and_min_rows_both_covered(sp):
    """The 3-sigma cases above hold a min row and a max row each (the two judgements)."""
    dirs = {sp["table"][f]["direction"] for f in M.ROWS}
    assert dirs == {"min", "max"}


# ------------------------------------------------------------------------------------------------
# hold path (check.hold_rows, make check / make run; postlayout.hold_post_rows, make frontend)
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("side", SIDES)
def test_hold_path_row_at_its_edge(sp, side, monkeypatch, tmp_path):
    v = edge(sp["table"]["sndr"], EDGE["sndr"], side)
    seen = {}

    def fake_study(spec, sizes, corners, buffer=None, buffer_path=None, **k):
        seen["corners"] = corners
        return {(sw, S.corner_name(c)): {"corner": c, "ok": True, "sndr": v} for sw in th.SWITCHES for c in corners}
    monkeypatch.setattr(th, "size_switches", lambda spec: {})
    monkeypatch.setattr(th, "run_study", fake_study)
    rows, failed, _ = check.hold_rows(sp, [TT], "b", tmp_path / "opamp_b.spice")
    assert failed == [] and len(rows) == len(th.SWITCHES)
    assert all(r["pass"] is (side == "inside") and r["value"] == v for r in rows), rows
    assert check.finish(sp, rows, failed, "hold edge", 0.0) == (1 if side == "past" else 0)


@pytest.mark.parametrize("side", SIDES)
def test_hold_path_post_layout_row_at_its_edge(sp, side):
    v = edge(sp["table"]["sndr"], EDGE["sndr"], side)
    res = {(sw, CORNER, "post"): {"sndr": v, "error": "", "deck": f"post {sw}"} for sw in th.SWITCHES}
    rows, failed = postlayout.hold_post_rows(sp, res, th.SWITCHES, [TT], {sw: {"ok": True} for sw in th.SWITCHES})
    assert failed == [] and len(rows) == len(th.SWITCHES)
    assert all(r["pass"] is (side == "inside") for r in rows), rows
    assert check.finish(sp, rows, failed, "hold post edge", 0.0) == (1 if side == "past" else 0)


# ------------------------------------------------------------------------------------------------
# flip-around hold (flow.flip_check: flip.table_rows pre- and post-layout)
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("block", ["th_flip", "th_flip-post"])
def test_flip_row_at_its_edge(sp, side, block):
    v = edge(sp["table"]["sndr"], EDGE["sndr"], side)
    rows = flip.table_rows(sp, {CORNER: {"ok": True, "sndr_a": v}}, block)
    assert len(rows) == 1 and rows[0]["pass"] is (side == "inside") and rows[0]["value"] == v
    assert check.finish(sp, rows, [], "flip edge", 0.0) == (1 if side == "past" else 0)


# ------------------------------------------------------------------------------------------------
# differential sampler (flow.sampler_check: sampler.table_rows, its three rows and the post-layout SNDR)
# ------------------------------------------------------------------------------------------------
def sampler_rows(spec, sndr=None, cm=None, stress=None, post=None, phase_order=True):
    """One corner of the bootstrapped cell; every figure far inside unless given."""
    t = spec["table"]
    stress = easy(t["sd_overstress"]) if stress is None else stress
    res = {("bootstrap", CORNER): {"ok": True, "deck": "sd", "sndr": easy(t["sd_sndr"]) if sndr is None else sndr,
                                   "rel": {"xa": {"gs": stress, "gd": 0.5, "ds": 0.5, "gb": 2.5}},
                                   "phase_order": phase_order, "phases": {"t_ph1e": 1.0, "t_ph1": 2.0, "t_ph2": 3.0}}}
    cms = {("bootstrap", CORNER): {"ok": True, "deck": "cm", "n": 8,
                                   "cmrr": easy(t["sd_cm_rej"]) if cm is None else cm}}
    posts = {("bootstrap", CORNER): {"sndr": post, "deck": "post"}} if post is not None else None
    return sd.table_rows(spec, res, cms, posts)


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("figure", ["sd_sndr", "sd_cm_rej", "sd_overstress", "sd_sndr_post"])
def test_sampler_row_at_its_edge(sp, figure, side):
    row = sp["table"]["sd_sndr" if figure == "sd_sndr_post" else figure]
    v = edge(row, EDGE["sd_sndr" if figure == "sd_sndr_post" else figure], side)
    key = {"sd_sndr": "sndr", "sd_cm_rej": "cm", "sd_overstress": "stress", "sd_sndr_post": "post"}[figure]
    rows = sampler_rows(sp, **{key: v})
    by = {r["figure"]: r for r in rows}
    assert by[figure]["value"] == v and by[figure]["pass"] is (side == "inside"), by[figure]
    assert all(r["pass"] for r in rows if r["figure"] != figure)
    assert check.finish(sp, rows, [], "sampler edge", 0.0) == (1 if side == "past" else 0)


@pytest.mark.parametrize("order", [False, None], ids=["wrong_order", "not_measured"])
def test_sampler_phase_order_fails_its_row(sp, order):
    """Clock phases out of order (or not measured) fail the SNDR row although the FFT met the limit;
    the right order with the same figures passes."""
    assert all(r["pass"] for r in sampler_rows(sp, phase_order=True))
    rows = sampler_rows(sp, phase_order=order)
    by = {r["figure"]: r for r in rows}
    assert by["sd_sndr"]["value"] >= sp["table"]["sd_sndr"]["limit"]
    assert not by["sd_sndr"]["pass"] and "phase" in by["sd_sndr"]["error"]
    assert check.finish(sp, rows, [], "sampler phases", 0.0) == 1


# ------------------------------------------------------------------------------------------------
# the list of figures not yet met: a new miss and a stale entry, each at the edge of its row
# ------------------------------------------------------------------------------------------------
def _one_row(spec, v):
    return flip.table_rows(spec, {CORNER: {"ok": True, "sndr_a": v}}, "th_flip")


def test_list_new_miss_just_past_fails(sp):
    row = sp["table"]["sndr"]
    unmet.write(_one_row(sp, edge(row, EDGE["sndr"], "inside")))         # nothing listed
    assert unmet.load() == []
    rows = _one_row(sp, edge(row, EDGE["sndr"], "past"))
    assert unmet.compare(rows, unmet.load())[0] == rows
    assert check.finish(sp, rows, [], "list", 0.0) == 1
    unmet.write(rows)                                                     # listed: a known miss
    assert check.finish(sp, rows, [], "list", 0.0) == 0


def test_list_stale_entry_just_inside_fails(sp):
    row = sp["table"]["sndr"]
    unmet.write(_one_row(sp, edge(row, EDGE["sndr"], "past")))            # listed at this corner
    rows = _one_row(sp, edge(row, EDGE["sndr"], "inside"))                # and now met by 0.01 dB
    assert unmet.compare(rows, unmet.load())[1] == [("th_flip", "sndr", CORNER)]
    assert check.finish(sp, rows, [], "list", 0.0) == 1


# ------------------------------------------------------------------------------------------------
# kT/C band (trackhold.ktc_verdict: the hold path's and the sampler's static kT/C checks)
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("band", ["noise", "ktc"])
@pytest.mark.parametrize("end", [-1, 1], ids=["low", "high"])
@pytest.mark.parametrize("side", SIDES)
def test_ktc_band_at_its_edge(band, end, side):
    tol = th.KTC_TOL_NOISE if band == "noise" else th.KTC_TOL_KTC
    ratio = 1 + end * (tol + (1e-3 if side == "past" else -1e-3))
    std = 50e-6
    ref = std / ratio
    v_noise, v_ktc = (ref, std) if band == "noise" else (std, ref)      # the other ratio is 1
    r = th.ktc_verdict(std, v_noise, v_ktc)
    assert r[f"ratio_{band}"] == pytest.approx(ratio)
    assert r["verdict"] == ("PASS" if side == "inside" else "FAIL"), r


# ------------------------------------------------------------------------------------------------
# the spec's numeric bounds (spec.validate): a value just outside each bound is refused, one just
# inside accepted
# ------------------------------------------------------------------------------------------------
def _set(d, path, v):
    *head, last = path
    for k in head:
        d = d[k]
    d[last] = v


def _set_on_list(d, path, v):
    """_set, keeping the short-form corners on the corner lists (spec.validate refuses one that is not): a
    list value moves the short corners that used it; a short corner's value moves the list value it used."""
    c = d["corners"]
    if path[:2] in (("corners", "temp"), ("corners", "vdd")):
        old = c[path[1]][path[2]]
        for sc in c["short"]:
            if sc[path[1]] == old:
                sc[path[1]] = v
    elif path[:2] == ("corners", "short"):
        key = path[3]
        lst = c[key]
        lst[lst.index(c["short"][path[2]][key])] = v
    _set(d, path, v)


BOUNDS = [
    # (path, just inside, just past, field named in the error)
    (("corners", "temp", 0), -55, -55.01, "corners.temp[0]"),
    (("corners", "temp", 2), 150, 150.01, "corners.temp[2]"),
    (("corners", "vdd", 0), 1.4, 1.39, "corners.vdd[0]"),
    (("corners", "vdd", 2), 2.0, 2.01, "corners.vdd[2]"),
    (("corners", "short", 1, "temp"), 150, 150.01, "corners.short[1]"),
    (("corners", "short", 2, "vdd"), 2.0, 2.01, "corners.short[2]"),
    (("montecarlo", "samples"), 8, 7, "montecarlo.samples"),
    (("montecarlo", "short_samples"), 8, 7, "montecarlo.short_samples"),
    (("design", "l"), 0.15, 0.149, "design.l"),
    (("design", "vdsat", "input"), 0.6, 0.601, "design.vdsat.input"),
    (("design", "vdsat", "mirror"), 0.6, 0.601, "design.vdsat.mirror"),
    (("design", "vcm_bench"), 1.61, 1.62, "design.vcm_bench"),
    (("design", "c", "vcm_bench"), 1.61, 1.62, "design.c.vcm_bench"),
    (("hold", "npts"), 16, 8, "hold.npts"),
    (("hold", "cycles"), 31, 33, "hold.cycles"),
    (("hold", "ch"), 1e-18, 0.0, "hold.ch"),
    (("load", "cl"), 1e-18, 0.0, "load.cl"),
    (("seed",), 0, -1, "seed"),
]


@pytest.mark.parametrize("path,inside,past,field", BOUNDS, ids=[b[3] for b in BOUNDS])
def test_spec_numeric_bound_at_its_edge(sp, path, inside, past, field):
    raw = {k: v for k, v in sp.items() if not k.startswith("_")}
    ok = copy.deepcopy(raw)
    _set_on_list(ok, path, inside)
    if path[:2] == ("hold", "npts"):
        ok["hold"]["cycles"] = 7                   # odd, below 16/2: the npts bound alone is at stake
    S.validate(ok)
    bad = copy.deepcopy(ok)
    _set_on_list(bad, path, past) if path[:2] != ("corners", "short") else _set(bad, path, past)
    with pytest.raises(S.SpecError) as e:
        S.validate(bad)
    assert field in str(e.value) and "\n" not in str(e.value)


# ------------------------------------------------------------------------------------------------
# the judges themselves: the rows above all go through these two
# ------------------------------------------------------------------------------------------------
def test_every_table_row_has_an_edge_case(sp):
    """A row added to the table without an edge case here fails."""
    assert set(sp["table"]) <= set(EDGE), sorted(set(sp["table"]) - set(EDGE))


# ------------------------------------------------------------------------------------------------
# Monte Carlo PM: a sample whose loop crosses 0 dB more than once has no phase margin
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("n_cross,passes", [(1.0, True), (3.0, False), (None, False)],
                         ids=["one_crossing", "three_crossings", "not_counted"])
def test_mc_pm_row_needs_one_crossing_in_every_sample(sp, n_cross, passes):
    n = sp["montecarlo"]["samples"]
    s = mc_samples(sp, n)
    s["n_cross"][5] = n_cross if n_cross is not None else float("nan")     # one sample of 64
    rows = mc_rows(sp, s, n)
    pm = next(r for r in rows if r["figure"] == "pm")
    assert pm["pass"] is passes, pm
    if not passes:
        assert f"1 of {n} samples missing" in pm["error"] and "cross 0 dB more than once" in pm["error"]
    assert all(r["pass"] for r in rows if r["figure"] != "pm")
