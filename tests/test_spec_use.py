"""What the code uses against the spec and the brief: the bench conditions read from the RENDERED decks
(load, step, settling band, output-range criterion, sample rate, tone, FFT length and cycles), the corners
and sample counts each flow step runs, the post-layout corner / extraction pairs, and every checker's
limits and directions (a checker judges with the spec's row, never a number or sign of its own).
The expected bench conditions are parsed from the brief (fullrate/brief.py), not written here."""
import copy
import math
import re
from pathlib import Path

import pytest

from fullrate import benches, brief, check, flip, flow, montecarlo, postlayout, sampler, sim, spec, verify
from fullrate import trackhold as th

TT = {"process": "tt", "temp": 27.0, "vdd": 1.8}


@pytest.fixture(scope="module")
def bc():
    try:
        return brief.bench(brief.read())
    except brief.BriefError as e:
        pytest.fail(str(e), pytrace=False)


@pytest.fixture(scope="module")
def s():
    return spec.load()


@pytest.fixture(scope="module")
def sizes(s):
    return {"th": th.size_switches(s), "sd": sampler.size_sampler(s)}


# ---------------------------------------------------------------- bench conditions in the rendered decks
def render_decks(s: dict, sizes: dict, out) -> dict[str, str]:
    """{bench: deck text} as the flow renders them at tt (op-amp benches, the Monte Carlo step and loop
    decks, the hold-path, flip-around and sampler FFT decks)."""
    net = out / "opamp_b.spice"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text("* stand-in netlist: the decks are read, not run\n.subckt opamp_b inp inn out vdd vss\n.ends\n")
    decks = {}
    for j in benches.build_jobs(s, "b", net, [TT], out / "benches", 0, ["loopgain", "step", "outrange"]):
        decks[j.name.split()[-1]] = j.deck.read_text()
    for j in montecarlo.build_jobs(s, "b", net, [(TT, "mm")], 2, out / "mc"):
        decks[j.name.split()[4]] = j.deck.read_text()
    j, _ = th.fft_job(s, sizes["th"], "bootstrap", TT, tag="specuse", buffer="opamp_b", buffer_path=str(net))
    decks["holdfft"] = j.deck.read_text()
    decks["flipfft"] = flip.fft_job(s, TT, net, tag="specuse").deck.read_text()
    j, _ = sampler.fft_job(s, sizes["sd"], "bootstrap", TT, tag="specuse")
    decks["sampler_fft"] = j.deck.read_text()
    return decks


def _f(x: str) -> float:
    return float(x)


def _source(text: str, name: str, kind: str) -> list[float]:
    m = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+{kind}\(([^)]*)\)", text)
    assert m, f"no {kind} source {name}"
    return [_f(x) for x in m[1].split()]


def _load(text: str) -> list[float]:
    return [_f(v) for v in re.findall(r"(?im)^c(?:l|load)\s+\S+\s+0\s+(\S+)\s*$", text)]


def _close(a: float, b: float, rel: float = 1e-3) -> bool:
    return math.isclose(a, b, rel_tol=rel)


def deck_problems(decks: dict[str, str], bc: dict) -> list[str]:
    """Every bench condition of a rendered deck that differs from the brief's, one line each."""
    out = []
    for k in ("loopgain", "step", "outrange", "mc_loopgain", "mc_step", "holdfft", "flipfft"):
        loads = _load(decks[k])
        if len(loads) != 1 or not _close(loads[0], bc["cl"]):
            out.append(f"{k}: load {loads} F, the brief's {bc['cl']:g} F")
    for k in ("step", "mc_step"):
        pwl = _source(decks[k], "vin", "pwl")
        levels = pwl[1::2]
        step = max(levels) - min(levels)
        if not _close(step, bc["step"]):
            out.append(f"{k}: step {step:g} V, the brief's {bc['step']:g} V")
        band = _f(re.search(r"(?m)^let band = (\S+)", decks[k])[1])
        if not _close(band / step, bc["settle_band"]):
            out.append(f"{k}: settling band {band / step:g} of the step, the brief's {bc['settle_band']:g}")
    m = re.search(r"(?m)^let half = gpk\s*\*\s*(\S+)$|^let half = gpk\s*/\s*(\S+)$", decks["outrange"])
    frac = None if not m else (_f(m[1]) if m[1] else 1 / _f(m[2]))
    if frac is None or not _close(frac, bc["outrange_fraction"]):
        out.append(f"outrange: range where the gain stays above {frac} of its peak, the brief's {bc['outrange_fraction']:g}")
    for k, sig, per_side, reads in (("holdfft", "Vsig", 2, r"meas tran s\d+ find"),
                                    ("flipfft", "Vsig", 2, r"meas tran oa_\d+ find"),
                                    ("sampler_fft", "Vsp", 4, r"meas tran s\d+ find vdo")):
        t = decks[k]
        period = _source(t, "Vclk", "PULSE")[-1]
        _vo, amp, fin = _source(t, sig, "SIN")[:3]
        n = len(re.findall(rf"(?m)^{reads}", t))
        if not _close(1 / period, bc["fs"]):
            out.append(f"{k}: {1 / period:g} S/s, the brief's {bc['fs']:g}")
        if not _close(per_side * amp, bc["vpp"]):
            out.append(f"{k}: {per_side * amp:g} Vpp, the brief's {bc['vpp']:g}")
        if n != bc["npts"]:
            out.append(f"{k}: {n} FFT points, the brief's {bc['npts']}")
        if not _close(fin * period * n, bc["cycles"], 1e-6) if n else True:
            out.append(f"{k}: tone at {fin * period * max(n, 1):g} cycles of the record, near-Nyquist is {bc['cycles']}")
    return out


def test_rendered_decks_hold_the_briefs_bench_conditions(s, sizes, bc, tmp_path):
    assert deck_problems(render_decks(s, sizes, tmp_path), bc) == []


def _spec_with(s, **hold):
    p = copy.deepcopy(s)
    for k, v in hold.items():
        if k == "cl":
            p["load"]["cl"] = v
        else:
            p["hold"][k] = v
    return p


@pytest.mark.parametrize("name, plant, expect", [
    ("1 pF load", lambda s, mp: _spec_with(s, cl=1e-12), "load"),
    ("25 MS/s", lambda s, mp: _spec_with(s, fs=2.5e7), "S/s"),
    ("0.4 Vpp", lambda s, mp: _spec_with(s, amplitude_vpp=0.4), "Vpp"),
    ("32-point FFT", lambda s, mp: _spec_with(s, npts=32, cycles=15), "FFT points"),
    ("tone at 29 cycles", lambda s, mp: _spec_with(s, cycles=29), "near-Nyquist"),
    ("0.4 V step in the bench code", lambda s, mp: (mp.setattr(benches, "STEP", 0.4), s)[1], "step 0.4 V"),
    ("1 % band in the bench code", lambda s, mp: (mp.setattr(benches, "SETTLE_TOL", 1e-2), s)[1], "settling band"),
])
def test_planted_bench_condition_fails(s, sizes, bc, tmp_path, monkeypatch, name, plant, expect):
    p = plant(s, monkeypatch)
    probs = deck_problems(render_decks(p, sizes, tmp_path), bc)
    assert any(expect in q for q in probs), probs


def test_planted_output_range_criterion_fails(s, sizes, bc, tmp_path):
    d = render_decks(s, sizes, tmp_path)
    assert "let half = gpk/2" in d["outrange"]
    d["outrange"] = d["outrange"].replace("let half = gpk/2", "let half = gpk/3")
    assert any("outrange" in q for q in deck_problems(d, bc))


# ---------------------------------------------------------------- corners and sample counts of each step
def _brief_corners() -> list[tuple]:
    c = brief.corners(brief.read())
    return [(p, t, v) for p in c["process"] for t in c["temp"] for v in c["vdd"]]


def _keys(cs):
    return [(c["process"], float(c["temp"]), round(float(c["vdd"]), 6)) for c in cs]


def test_full_run_uses_the_45_corners_and_the_full_sample_count(s, monkeypatch, tmp_path):
    seen = {}

    def fake_run(spec_, paths, sizes, corners, mc_samples, *a, **k):
        seen["corners"], seen["samples"] = corners, mc_samples
        return 0
    monkeypatch.setattr(check, "run", fake_run)
    monkeypatch.setattr(montecarlo, "build_jobs", lambda spec_, t, nl, todo, n, out: seen.setdefault("mc_n", []).append(n) or [])
    monkeypatch.setattr(montecarlo, "worst_corners", lambda spec_, csv: {})
    monkeypatch.setattr(montecarlo, "write", lambda *a, **k: None)
    monkeypatch.setattr(sim, "run_all", lambda jobs, **k: {})
    monkeypatch.setattr(flow, "layout_areas", lambda paths: {})
    monkeypatch.setattr(check, "finish", lambda *a, **k: 0)
    real_mc = montecarlo.run
    # the worst-corner part of the Monte Carlo, as full_run calls it (its 45-corner table faked)
    monkeypatch.setattr(montecarlo, "run", lambda spec_, paths, tables, out, n=None, **k: real_mc(
        spec_, paths, {t: tmp_path / "table.csv" for t in paths}, tmp_path, n, **k))
    flow.full_run(s, {}, {"b": tmp_path / "opamp_b.spice"})
    assert sorted(_keys(seen["corners"])) == sorted(_brief_corners()) and len(seen["corners"]) == 45
    assert seen["samples"] == s["montecarlo"]["samples"]
    assert len(seen["mc_n"]) == 2 and set(seen["mc_n"]) == {s["montecarlo"]["samples"]}    # tt, then worst corners


def test_short_form_uses_the_spec_short_corners_and_the_offset_rows_samples(s, monkeypatch):
    seen = {}

    def fake_run(spec_, paths, sizes, corners, mc_samples, *a, **k):
        seen["opamps"], seen["samples"] = corners, mc_samples
        return 0

    def fake_sampler(spec_, corners, post, label, **k):
        seen["sampler"] = corners
        return 0
    def fake_flip(spec_, corners, fe, **k):
        seen["flip"] = corners
        return {spec.corner_name(c): {"ok": True, "sndr_a": 60.0} for c in corners}
    monkeypatch.setattr(check, "run", fake_run)
    monkeypatch.setattr(flow, "sampler_check", fake_sampler)
    monkeypatch.setattr(check, "save_record", lambda *a, **k: None)
    monkeypatch.setattr(flow, "layout_areas", lambda paths: {})
    monkeypatch.setattr(flow, "switch_only", lambda *a, **k: 0)
    monkeypatch.setattr(flip, "netlists", lambda *a, **k: {"frontend": Path("frontend_flip.spice")})
    monkeypatch.setattr(flip, "run", fake_flip)
    assert flow.short_check(s, {}, {"b": Path("opamp_b.spice")}) == 0
    assert _keys(seen["opamps"]) == _keys(s["corners"]["short"]) == _keys(seen["sampler"]) == _keys(seen["flip"])
    # the offset row's Monte Carlo has one count in every run: its 95 % upper end depends on it
    assert seen["samples"] == s["montecarlo"]["samples"]
    lists = {**brief.corners(brief.read())}
    assert brief.short_problems(seen["opamps"], lists, brief.short_form(brief.read())["extremes"]) == []


def test_planted_short_form_of_one_corner_is_seen(s, monkeypatch):
    """The capture above is not blind: a flow that ran the typical corner only would give one corner."""
    one = copy.deepcopy(s)
    one["corners"]["short"] = one["corners"]["short"][:1]
    lists = brief.corners(brief.read())
    assert brief.short_problems(spec.short_corners(one), lists, 2)


# ---------------------------------------------------------------- post-layout corners and their extraction
def test_post_layout_pairs_one_rc_extraction_per_short_corner(s):
    pairs = spec.post_layout_pairs(s)
    assert _keys([c for c, _ in pairs]) == _keys(s["corners"]["short"])
    assert [x for _, x in pairs] == ["rc"] * len(s["corners"]["short"])
    assert spec.post_corners(s) == [c for c, _ in pairs]


def test_post_check_runs_the_extracted_netlist_at_each_pair(s, monkeypatch, tmp_path):
    calls = []

    def fake_measure(spec_, netlists, areas, corners, mc_samples, outdir, label, names=None, **k):
        calls.append((label, {t: str(p) for t, p in netlists.items()}, corners))
        return {f"opamp_{t}": [] for t in netlists}, {}, []
    monkeypatch.setattr(check, "measure", fake_measure)
    monkeypatch.setattr(check, "finish", lambda *a, **k: 0)
    monkeypatch.setattr(postlayout, "REPORTS", tmp_path)
    pex = tmp_path / "opamp_b_pex.spice"
    st = {"b": {"pex": {"ok": True, "netlist": str(pex)}, "area_um2": 1.0e4, "ok": True}}
    postlayout.post_check(s, {}, {"b": tmp_path / "opamp_b.spice"}, st, ["b"])
    post = [c for c in calls if c[0] == "post-layout"]
    assert len(post) == 1 and post[0][1] == {"b": str(pex)}
    assert _keys(post[0][2]) == _keys(spec.post_corners(s))


def test_the_extraction_is_r_and_c(monkeypatch, tmp_path):
    """spec.EXTRACTION 'rc': verify_all extracts with verify.pex's defaults, which extract wire resistance
    (extresist) and coupling capacitance."""
    got = {}
    for name in ("drc_magic", "drc_klayout", "lvs", "lef_pins", "png"):
        monkeypatch.setattr(verify, name, lambda *a, **k: {"ok": True})
    from fullrate import guardring
    monkeypatch.setattr(guardring, "check_dir", lambda *a, **k: {"ok": True})
    monkeypatch.setattr(verify, "pex", lambda d, cell, **k: got.update(k) or {"ok": True})
    (tmp_path / "layout.json").write_text('{"ports": []}')
    verify.verify_all("cellx", tmp_path, tmp_path / "x.spice")
    assert got.get("resistance", True) is True
    monkeypatch.undo()
    monkeypatch.setattr(verify, "run_magic", lambda *a, **k: None)
    verify.pex(tmp_path, "cellx")
    tcl = (tmp_path / "pex" / "pex.tcl").read_text()
    for line in ("extract do resistance", "extresist all", "ext2spice extresist on", "extract do capacitance",
                 "extract do coupling"):
        assert line in tcl, line
    assert spec.EXTRACTION == "rc"


def test_flip_post_layout_runs_the_pairs(s, monkeypatch):
    seen = {}
    monkeypatch.setattr(flip, "layout_main", lambda spec_, opamp, op, corners, reuse=False: seen.update(c=corners) or 0)
    monkeypatch.setattr(flip, "default_opamp_path", lambda opamp: "x.spice")
    flip.main(["--layout"])
    # the flip-around hold's own post-layout corners (spec switches.flip.post_corners, issue 24): every
    # short-form pair of spec.post_layout_pairs and the 1.62 V corners that are thin after extraction
    assert _keys(seen["c"]) == _keys(flip.flip_post_corners(s))
    assert set(_keys(spec.post_corners(s))) <= set(_keys(seen["c"]))
    assert _keys(seen["c"]) == _keys([spec.check_corner(c, "x") for c in s["switches"]["flip"]["post_corners"]])


# ---------------------------------------------------------------- every checker judges with the spec's row
def _flip(s, rid):
    p = copy.deepcopy(s)
    p["table"][rid]["direction"] = "max" if s["table"][rid]["direction"] == "min" else "min"
    return p


def _opamp_pass(s, rid, v):
    vals = {"dc_gain": 70.0, "gbw": 120.0, "pm": 65.0, "out_range": 1.2, "slew": 80.0, "settle": 15.0,
            "offset_sigma": 1.0, "offset_sigma_hi95": 1.4, "i_amp": 500.0}
    area = 0.005
    if rid == "area":
        area = v
    elif rid == "offset_sigma":
        vals["offset_sigma_hi95"] = v
    else:
        vals[rid] = v
    meas = [{"topology": "b", "corner": "tt_27C_1p80V", "figure": f, "value": x, "deck": "d", "ok": True, "error": ""}
            for f, x in vals.items()]
    (r,) = [r for r in check.table_rows(s, "opamp_b", meas, area) if r["figure"] == rid]
    return r


def _mc_pass(s, rid, v):
    """montecarlo.judge_rows on samples whose judged value (3-sigma value, offset: sigma's upper end) is v."""
    n = 24
    base = [(-1) ** k * (1 + 0.1 * (k % 3)) for k in range(n)]
    data = {k: [1.0] * n for k in montecarlo.ROWS}
    data["n_cross"] = [1.0] * n          # one 0 dB crossing per sample: the PM is defined
    data["offset"] = [0.5 * x for x in base]
    if rid == "offset_sigma":
        hi = benches.sigma_ci(base)[3]
        data["offset"] = [x * v / hi for x in base]
    else:
        m, sd = benches.sigma_ci(base)[:2]
        a = 0.01 * abs(v) / sd
        sign = -1 if s["table"][rid]["direction"] == "min" else 1
        data[rid] = [v - sign * 3 * 0.01 * abs(v) + a * (x - m) for x in base]
    rows = montecarlo.judge_rows(s, "b", {("tt_27C_1p80V", "mm"): data}, {})
    (r,) = [r for r in rows if r["figure"] == rid]
    (t,) = [t for t in montecarlo.table_rows(s, rows) if t["figure"] == rid]
    assert t["pass"] == r["pass"] and t["limit"] == s["table"][rid]["limit"]
    return {**r, "value": r["three_sigma"]}


def _flip_pass(s, rid, v):
    (r,) = flip.table_rows(s, {"tt_27C_1p80V": {"ok": True, "sndr_a": v}}, "th_flip")
    return r


def _sampler_pass(s, rid, v):
    res = {("bootstrap", "tt_27C_1p80V"): {"ok": True, "sndr": v if rid == "sd_sndr" else 60.0, "deck": "d",
                                           "phase_order": True,
                                           "rel": {"m1": {"gs": v if rid == "sd_overstress" else 1.5, "gd": 0.1, "ds": 0.1}}}}
    cm = {("bootstrap", "tt_27C_1p80V"): {"ok": True, "cmrr": v if rid == "sd_cm_rej" else 60.0, "deck": "d", "n": 4}}
    (r,) = [r for r in sampler.table_rows(s, res, cm) if r["figure"] == rid]
    return r


def _hold_pass(s, rid, v):
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(th, "size_switches", lambda spec_: {})
        mp.setattr(th, "run_study", lambda spec_, sizes, corners, **k: {
            (sw, "tt_27C_1p80V"): {"ok": True, "sndr": v} for sw in th.SWITCHES})
        rows, _f, _r = check.hold_rows(s, [TT], "b", "x.spice")
    return rows[0]


def _hold_post_pass(s, rid, v):
    res = {("bootstrap", "tt_27C_1p80V", "post"): {"sndr": v, "deck": "d", "error": ""}}
    rows, _f = postlayout.hold_post_rows(s, res, ["bootstrap"], [TT], {"bootstrap": {"ok": True}})
    return rows[0]


CHECKERS = ([("check.table_rows", _opamp_pass, r) for r in check.OPAMP_ROWS]
            + [("montecarlo.judge_rows", _mc_pass, r) for r in montecarlo.ROWS + [montecarlo.OFFSET_ROW]]
            + [("flip.table_rows", _flip_pass, "sndr"), ("check.hold_rows", _hold_pass, "sndr"),
               ("postlayout.hold_post_rows", _hold_post_pass, "sndr")]
            + [("sampler.table_rows", _sampler_pass, r) for r in sampler.BLOCK_ROWS])


@pytest.mark.parametrize("who, judge, rid", CHECKERS, ids=[f"{c[0]}:{c[2]}" for c in CHECKERS])
def test_checker_follows_the_spec_row(s, who, judge, rid):
    """Inside the limit passes, past it fails; the same values under a flipped direction or a limit
    moved past them give the opposite verdict: the checker takes both from the spec."""
    row = s["table"][rid]
    d = 0.02 * abs(row["limit"])
    inside = row["limit"] + d if row["direction"] == "min" else row["limit"] - d
    past = row["limit"] - d if row["direction"] == "min" else row["limit"] + d
    r_in, r_past = judge(s, rid, inside), judge(s, rid, past)
    assert r_in["pass"] and not r_past["pass"], who
    assert r_in["limit"] == row["limit"] and r_in["direction"] == row["direction"], who
    flipped = _flip(s, rid)
    assert not judge(flipped, rid, inside)["pass"] and judge(flipped, rid, past)["pass"], who
    moved = copy.deepcopy(s)
    moved["table"][rid]["limit"] = row["limit"] + 2 * d if row["direction"] == "min" else row["limit"] - 2 * d
    assert not judge(moved, rid, inside)["pass"], who
