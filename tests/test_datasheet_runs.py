"""The datasheet built from a real short-form run (tests/cases/datasheet_short/: the study outputs a
`make check` wrote, copied as they were): every block that run measured has its section filled, each
stated condition is the one in the decks the code renders, the headline counts the list of figures not
yet met, red rows come one line per (block, row), and the comparison says so when no candidate meets a
row. Each check is also shown to fail on a planted fault."""
import copy
import json
import re
import shutil
import tempfile
from pathlib import Path

import pytest
import yaml

from fullrate import REPORTS, benches, flip, flow, provenance, sampler, trackhold as th
from fullrate import datasheet as ds
from fullrate.spec import corner_key, corner_name, load, short_corners

CASE = Path(__file__).resolve().parent / "cases" / "datasheet_short"
TT = {"process": "tt", "temp": 27.0, "vdd": 1.8}
# what the short form does not run (make run does): said as such, not a hole of this datasheet
SHORT_ABSENT = ("flip-around hold SNDR: no run", "hold-path error budget: no run")


@pytest.fixture(scope="module")
def spec():
    return load()


@pytest.fixture(autouse=True)
def fast_provenance(monkeypatch, tmp_path):
    monkeypatch.setattr(provenance, "block", lambda spec: "> provenance: test")
    # decks and study files of these tests go to tmp_path, never into a build/ a run left
    monkeypatch.setattr(th, "THDIR", tmp_path / "th")
    monkeypatch.setattr(sampler, "SDIR", tmp_path / "sampler")
    monkeypatch.setattr(flip, "FDIR", tmp_path / "flip")


def case_copy(tmp_path) -> Path:
    d = Path(tempfile.mkdtemp(dir=tmp_path)) / "case"
    shutil.copytree(CASE, d)
    return d


def build(tmp_path, spec, case: Path, **kw) -> str:
    args = dict(figdir=case / "check" / "figures", out=tmp_path / "out" / "datasheet.md", post_dir=tmp_path / "nopost",
                th_study=case / "th" / "study.json", sampler_dir=case / "sampler", flip_dir=tmp_path / "noflip" / "flip",
                sizes_path=case / "sizes.json", unmet_path=REPORTS / "unmet.yaml",
                signoff_path=REPORTS / "signoff.yaml", plots=False)
    args.update(kw)
    return ds.build(spec, **args)


def holes(text: str) -> list[str]:
    return [h for h in ds.holes(text) if not any(a in h for a in SHORT_ABSENT)]


def section(text, title):
    m = re.search(rf"^## {re.escape(title)}.*?(?=^## |\Z)", text, re.S | re.M)
    assert m, title
    return m.group(0)


# ------------------------------------------------------------------------------------ 1. complete
def test_short_run_datasheet_has_no_hole(tmp_path, spec):
    text = build(tmp_path, spec, case_copy(tmp_path))
    assert holes(text) == []
    for b in ds.OPAMPS + ["th_bootstrap", "th_tgate"]:
        assert "| figure | unit | min | typ | max |" in section(text, b), b
    assert "| switch | min | typ | max |" in section(text, "Front end")
    assert "| block | figure | corners | worst |" in section(text, "Differential bottom-plate sampler")
    # the short form's absences are said as such, not hidden
    assert "no run under build/flip" in section(text, "Hold paths compared")


@pytest.mark.parametrize("planted, says", [
    ("th/study.json", "No results for th_bootstrap alone"),
    ("sampler/study.json", "sampler/study.json` is missing"),
    ("check/figures/opamp_c.csv", "No results for opamp_c"),
    ("check/figures/th_tgate.csv", "th_tgate.csv` missing"),
])
def test_a_removed_study_is_a_hole(tmp_path, spec, planted, says):
    case = case_copy(tmp_path)
    (case / planted).unlink()
    h = holes(build(tmp_path, spec, case))
    assert h and any(says in x for x in h), h


def test_the_flow_writes_the_switch_only_study(tmp_path, spec, monkeypatch):
    """The real path, at one corner: flow.switch_only (what make check and make run call) writes the
    study the th_* sections read and their per-corner table; without it the section is a hole."""
    study = th.THDIR / "study.json"
    assert not study.exists()
    assert flow.switch_only(spec, [TT], "test (one corner)", tmp_path / "run") == 0
    d = json.loads(study.read_text())
    assert d["_label"] == "test (one corner)" and {"bootstrap|tt_27C_1p80V", "tgate|tt_27C_1p80V"} <= set(d)
    assert "SWITCH-ONLY CASE" in (tmp_path / "run" / "figures" / "th_bootstrap.md").read_text()
    case = case_copy(tmp_path)
    text = build(tmp_path, spec, case, th_study=study)
    assert not [h for h in holes(text) if "th_" in h.split(":")[0]]
    assert "written by test (one corner)" in section(text, "th_tgate")


def test_the_sampler_study_writes_its_files(tmp_path, spec, monkeypatch):
    """sampler.study (the flow's entry) leaves study.json and ktc.json from the results it has, no
    new simulation: its parts are replaced here by the recorded ones."""
    rec = json.loads((CASE / "sampler" / "study.json").read_text())
    res = {tuple(k.split("|")): v for k, v in rec["fft"].items()}
    cm = {tuple(k.split("|")): v for k, v in rec["cm"].items()}
    ktc = json.loads((CASE / "sampler" / "ktc.json").read_text())
    monkeypatch.setattr(sampler, "size_sampler", lambda spec: rec["sizes"])
    monkeypatch.setattr(sampler, "run_study", lambda *a, **k: res)
    monkeypatch.setattr(sampler, "cm_study", lambda *a, **k: cm)
    monkeypatch.setattr(sampler, "ktc_static", lambda spec, sizes, s: next(k for k in ktc if k["switch"] == s))
    sampler.study(spec, [TT], None, "test label")
    d = json.loads((tmp_path / "sampler" / "study.json").read_text())
    assert d["label"] == "test label" and d["fft"].keys() == rec["fft"].keys()
    assert json.loads((tmp_path / "sampler" / "ktc.json").read_text()) == ktc
    assert not (tmp_path / "sampler" / "post.json").exists()      # no post-layout in this call
    # make run's call (post-layout at the short corners): the layout status and post-layout FFT too
    post = {("bootstrap", "tt_27C_1p80V"): {"sndr": 70.1, "pre": 71.7, "ok": True, "error": "", "seconds": 9}}
    monkeypatch.setattr(sampler, "layout_cells", lambda spec, sizes: {"bootstrap": {"ok": True, "cell": "sampler_diff_bs"}})
    monkeypatch.setattr(sampler, "post_study", lambda spec, sizes, corners, lay: post)
    monkeypatch.setattr(sampler, "report_text", lambda *a, **k: "report\n")
    sampler.study(spec, [TT], [TT], "run label")
    pj = json.loads((tmp_path / "sampler" / "post.json").read_text())
    assert pj["layout"]["bootstrap"]["ok"] and pj["post"]["bootstrap|tt_27C_1p80V"]["sndr"] == 70.1
    assert json.loads((tmp_path / "sampler" / "study.json").read_text())["label"] == "run label"


# ---------------------------------------------------------------------------------- 2. conditions
def _num(pattern, text, what):
    m = re.search(pattern, text)
    assert m, f"{what}: not stated ({pattern})"
    return [float(x) for x in m.groups()]


def rendered_decks(spec, tmp_path, sized) -> dict:
    """The decks the code renders for these benches (no simulation): op-amp step and offset Monte Carlo
    at tt for each topology, the hold-path FFT deck of each switch."""
    nl = tmp_path / "nl.spice"
    nl.write_text(".subckt x a b\n.ends\n")
    out = {}
    for t in "abc":
        jobs = benches.build_jobs(spec, t, nl, [TT], tmp_path / "decks", spec["montecarlo"]["short_samples"],
                                  benches=["step", "offset"])
        out[t] = {Path(j.deck).stem: Path(j.deck).read_text() for j in jobs}
    _, sizes = sized
    for sw in th.SWITCHES:
        j, _ = th.fft_job(spec, sizes, sw, TT, tag="cond")
        out[sw] = Path(j.deck).read_text()
    # the differential sampler, with the sizes its recorded study ran at
    ssz = json.loads((CASE / "sampler" / "study.json").read_text())["sizes"]
    j, _ = sampler.fft_job(spec, ssz, "bootstrap", TT, tag="cond")
    k, _ = sampler.cm_job(spec, ssz, "bootstrap", TT, spec["montecarlo"]["short_samples"], tag="cond")
    out["sampler"] = (Path(j.deck).read_text(), Path(k.deck).read_text())
    out["flip"] = Path(flip.fft_job(spec, TT, nl, tag="cond", vref=spec["design"]["vcm"]).deck).read_text()
    return out


def deck_conditions(decks: dict) -> dict:
    """Each condition read back from the deck text itself."""
    c = {}
    for t in "abc":
        step, off = decks[t]["step"], decks[t]["offset_mc"]
        pwl = re.search(r"^vin inp 0 pwl\(([^)]*)\)", step, re.M).group(1).split()
        lo, hi = float(pwl[1]), float(pwl[5])
        c[t] = {"vcm": (lo + hi) / 2, "lo": lo, "hi": hi, "cl": float(re.search(r"^cl out 0 (\S+)", step, re.M).group(1)),
                "vcm_offset": float(re.search(r"^vin inp 0 (\S+)$", off, re.M).group(1)),
                "mc": int(re.search(r"Monte Carlo, (\d+) samples", off).group(1))}
    d = decks["flip"]
    vo, va, fin = (float(x) for x in re.search(r"^Vsig ins 0 SIN\((\S+) (\S+) (\S+)", d, re.M).groups())
    p = [float(x) for x in re.search(r"^Vclk clk 0 PULSE\(([^)]*)\)", d, re.M).group(1).split()]
    assert not re.search(r"^V\S* clk[eb] ", d, re.M)     # one clock pin: the cell makes its phases (issue 24)
    t0 = float(re.search(r"^meas tran oa_0 find v\(out\) at=(\S+)", d, re.M).group(1))
    c["flip"] = {"vcm": vo, "vpp": 2 * va, "fin": fin, "period": p[6], "pw": p[5],
                 "t_sample": t0 % p[6], "cl": float(re.search(r"^Cload out 0 (\S+)", d, re.M).group(1))}
    d, cm = decks["sampler"]
    vo, va, fin = (float(x) for x in re.search(r"^Vsp insp 0 SIN\((\S+) (\S+) (\S+)", d, re.M).groups())
    p = [float(x) for x in re.search(r"^Vclk clk 0 PULSE\(([^)]*)\)", d, re.M).group(1).split()]
    t0 = float(re.search(r"^meas tran s0 find \S+ at=(\S+)", d, re.M).group(1))
    c["sampler"] = {"vcm": vo, "vpp": 4 * va, "fin": fin, "period": p[6], "pw": p[5], "tr": p[3],
                    "t_read": p[6] - t0 % p[6], "mc": int(re.search(r"RESULT mc_samples (\d+)", cm).group(1))}
    for sw in th.SWITCHES:
        d = decks[sw]
        vo, va, fin = (float(x) for x in re.search(r"^Vsig ins 0 SIN\((\S+) (\S+) (\S+)", d, re.M).groups())
        p = [float(x) for x in re.search(r"^Vclk clk 0 PULSE\(([^)]*)\)", d, re.M).group(1).split()]
        t0 = float(re.search(r"^meas tran s0 find v\(\S+\) at=(\S+)", d, re.M).group(1))
        c[sw] = {"vcm": vo, "vpp": 2 * va, "fin": fin, "period": p[6], "pw": p[5], "tr": p[3],
                 "t_sample": t0 % p[6], "npts": len(re.findall(r"^meas tran s\d+ find", d, re.M))}
    return c


def stated_conditions(text: str) -> dict:
    """Each condition as the datasheet states it."""
    c = {}
    for t in "abc":
        s = section(text, f"opamp_{t}")
        vcm, = _num(r"bench common mode ([\d.]+) V", s, f"opamp_{t} common mode")
        lo, hi = _num(r"step ([\d.]+) -> ([\d.]+) V", s, f"opamp_{t} step")
        cl, = _num(r"([\d.]+) pF load", s, f"opamp_{t} load")
        mc, = _num(r"\(n = (\d+),", s, f"opamp_{t} Monte Carlo samples")
        c[t] = {"vcm": vcm, "lo": lo, "hi": hi, "cl": cl * 1e-12, "vcm_offset": vcm, "mc": int(mc)}
    for sw in th.SWITCHES:
        s = section(text, f"th_{sw}")
        fs, vpp, cyc, npts, fin = _num(r"([\d.]+) MS/s, ([\d.]+) Vpp tone at (\d+)/(\d+) fs = ([\d.]+) MHz", s, sw)
        vcm, = _num(r"common mode ([\d.]+) V", s, sw)
        period, pw, tr = _num(r"period ([\d.]+) ns, clk high \(track\) ([\d.]+) ns plus ([\d.]+) ns edges", s, sw)
        ts, = _num(r"each sample read ([\d.]+) ns into its period", s, sw)
        c[sw] = {"vcm": vcm, "vpp": vpp, "fin": fin * 1e6, "period": period * 1e-9, "pw": pw * 1e-9, "tr": tr * 1e-9,
                 "t_sample": ts * 1e-9, "npts": int(npts), "fs": fs * 1e6, "cycles": cyc}
    s = section(text, "Hold paths compared")
    vpp, cyc, npts, fs, vcm, cl = _num(r"flip-around hold\*\* \(as its decks ran\): ([\d.]+) Vpp tone at (\d+)/(\d+) fs, "
                                      r"([\d.]+) MS/s, common mode ([\d.]+) V, ([\d.]+) pF load", s, "flip tone")
    period, pw = _num(r"one clock pin \(period ([\d.]+) ns, clk high \(track\) ([\d.]+) ns\)", s, "flip clock")
    ts, = _num(r"the row's sample \(a\) read at the op-amp output ([\d.]+) ns", s, "flip read instant")
    c["flip"] = {"vcm": vcm, "vpp": vpp, "fin": cyc / npts * fs * 1e6, "period": period * 1e-9, "pw": pw * 1e-9,
                 "t_sample": ts * 1e-9, "cl": cl * 1e-12}
    s = section(text, "Differential bottom-plate sampler")
    vpp, = _num(r"([\d.]+) Vpp differential tone", s, "sampler amplitude")
    fin, = _num(r"fs = ([\d.]+) MHz", s, "sampler tone")
    vcm, = _num(r"common mode ([\d.]+) V", s, "sampler common mode")
    period, pw, tr = _num(r"clock period ([\d.]+) ns, clk high \(track\) ([\d.]+) ns plus ([\d.]+) ns edges", s, "sampler clock")
    tread, = _num(r"read ([\d.]+) ns before each rising clock edge", s, "sampler read time")
    mc, = _num(r"(\d+) mismatch samples a corner", s, "sampler Monte Carlo samples")
    c["sampler"] = {"vcm": vcm, "vpp": vpp, "fin": fin * 1e6, "period": period * 1e-9, "pw": pw * 1e-9, "tr": tr * 1e-9,
                    "t_read": tread * 1e-9, "mc": int(mc)}
    return c


def mismatches(stated: dict, decks: dict) -> list[str]:
    out = []
    for blk, d in decks.items():
        for k, v in d.items():
            s = stated[blk][k]
            if abs(s - v) > 0.006 * max(abs(v), 1e-30) + (0.005 if k in ("vcm", "lo", "hi", "vcm_offset", "vpp") else 0):
                out.append(f"{blk} {k}: datasheet {s}, deck {v}")
    for sw in th.SWITCHES:     # the tone sits where the stated fs and bin put it
        s = stated[sw]
        if abs(s["cycles"] / s["npts"] * s["fs"] - decks[sw]["fin"]) > 1.0:
            out.append(f"{sw} fin from the stated fs and bin")
    return out


def test_stated_conditions_are_the_rendered_decks(tmp_path, spec, sized, monkeypatch):
    decks = deck_conditions(rendered_decks(spec, tmp_path, sized))
    # the three topologies' bench common modes differ (0.58 / 0.56 / 0.57 V): the test reads each one
    assert len({decks[t]["vcm"] for t in "abc"}) == 3
    text = build(tmp_path, spec, case_copy(tmp_path))
    assert mismatches(stated_conditions(text), decks) == []
    # planted: the datasheet states the hold path's common mode for the op-amp benches (its old text)
    monkeypatch.setattr(benches, "bench_vcm", lambda spec, topo=None: float(spec["design"]["vcm"]))
    bad = mismatches(stated_conditions(build(tmp_path, spec, case_copy(tmp_path))), decks)
    assert any(x.startswith("opamp_b vcm") or x.startswith("b vcm") for x in bad), bad


def test_a_changed_bench_common_mode_is_caught(tmp_path, spec, sized):
    """Planted: the spec the datasheet is written from says another common mode for opamp_b than the one
    its decks were rendered with."""
    decks = deck_conditions(rendered_decks(spec, tmp_path, sized))
    other = copy.deepcopy(spec)
    other["design"]["b"]["vcm_bench"] = 0.60
    bad = mismatches(stated_conditions(build(tmp_path, other, case_copy(tmp_path))), decks)
    assert bad and all(x.startswith("b ") for x in bad), bad


def test_corners_in_the_spec_order(tmp_path, spec):
    text = build(tmp_path, spec, case_copy(tmp_path))
    lists = re.findall(r"(?i)corners run: \d+ \(([a-z0-9_, ]+)\)", text)
    assert len(lists) >= 4
    for x in lists:
        names = x.split(", ")
        assert names == sorted(names, key=corner_key) and names[0] == "tt_27C_1p80V", names
    short = [corner_name(c) for c in spec["corners"]["short"]]
    assert f"the short form runs {', '.join(sorted(short, key=corner_key))}" in text
    # planted: the old alphabetical order is not the spec's
    assert sorted(short) != sorted(short, key=corner_key)


# ------------------------------------------------------------------------------------ 3. headline
def unmet_file(tmp_path, entries) -> Path:
    p = tmp_path / "unmet.yaml"
    p.write_text(yaml.safe_dump({"rows": entries}))
    return p


ENTRY = {"block": "opamp_c-mc", "row": "offset_sigma", "name": "offset_sigma", "unit": "mV", "limit": 2, "brief": 2,
         "direction": "max", "worst": 2.309, "worst_corner": "sf_m40C_1p62V", "failing": "5/5", "corners": []}


def test_headline_counts_the_list(tmp_path, spec):
    entries = [ENTRY, {**ENTRY, "block": "th_bootstrap", "row": "sndr", "unit": "dB", "limit": 54, "brief": 54,
                       "direction": "min", "worst": 22.5, "failing": "45/45", "out_of_reach": {"analysis": "a reason", "best": 22.5,
                       "attempts": [{"change": "x", "figure": 22.0, "log": "nowhere"}]}},
               {"block": "th33_bootstrap", "row": "sndr", "name": "3.3 V thick-oxide option", "kind": "not built",
                "unit": "dB", "limit": 54, "brief": 54, "direction": "min", "worst": None, "worst_corner": None,
                "failing": "45/45"}]
    text = build(tmp_path, spec, case_copy(tmp_path), unmet_path=unmet_file(tmp_path, entries))
    head = section(text, "Headline")
    assert text.index("## Headline") < text.index("## Comparison")
    assert "**3 entries in" in head and "2 rows not met, 1 items not built" in head
    assert "**Not built**: th33_bootstrap `sndr` (3.3 V thick-oxide option)" in head
    assert "out-of-reach record incomplete" in head and "shown out of reach" not in head   # one attempt, no log
    # signed-off blocks from reports/signoff.yaml, each linked to a heading that exists
    signed = yaml.safe_load((REPORTS / "signoff.yaml").read_text())["blocks"]
    for b in signed:
        assert f"[**{b}**](#" in head
    anchors = {ds.slug(x[3:]) for x in text.splitlines() if x.startswith("## ")}
    links = re.findall(r"\]\(#([^)]+)\)", head)
    assert links and all(a in anchors for a in links), set(links) - anchors
    assert "[opamp_c-mc](#opamp_c-" in head and "[th_bootstrap](#front-end" in head
    assert "Signed off but listed" not in head
    # a signed-off block with a row on the list is called out, not shown as plainly signed off
    both = section(build(tmp_path, spec, case_copy(tmp_path), unmet_path=unmet_file(tmp_path, entries + [
        {**ENTRY, "block": f"{signed[0]}-post"}])), "Headline")
    assert f"**Signed off but listed as not met**: {signed[0]}" in both
    # planted: the same item without its kind counts as a measured row, not as not built
    entries[2].pop("kind")
    head = section(build(tmp_path, spec, case_copy(tmp_path), unmet_path=unmet_file(tmp_path, entries)), "Headline")
    assert "3 rows not met, 0 items not built" in head


def test_not_built_is_the_lists_kind():
    assert ds.not_built({"kind": "not built"})
    assert not ds.not_built({"kind": "measured"}) and not ds.not_built({}) and not ds.not_built({"status": "not built"})


# ---------------------------------------------------------------------------- 4. grouped red rows
def test_red_rows_one_line_per_block_and_row(tmp_path, spec):
    text = build(tmp_path, spec, case_copy(tmp_path))
    fe = section(text, "Front end")
    red = [x for x in fe.splitlines() if x.startswith("- **FAIL**")]
    # the short form's hold path fails at its 3 corners with both switches: one line each, not one per corner
    assert len(red) == 2, red
    for sw in th.SWITCHES:
        line = next(x for x in red if f"front end ({sw}) `sndr`" in x)
        assert re.search(r": 3/3 corners fail; worst [\d.]+ dB at [a-z]{2}_\w+ against >= 54 dB \(brief >= 54\)", line)
        assert re.search(rf"per corner: `\S*/check/figures/th_{sw}-buffered.md`$", line), line
    # every red line in the datasheet is of one (block, row): no two lines name the same one
    keys = [re.match(r"- \*\*FAIL\*\* (.*?): \d+/\d+ corners", x) for x in text.splitlines() if x.startswith("- **FAIL**")]
    keys = [k.group(1) for k in keys if k]
    assert keys and len(keys) == len(set(keys)), keys


def test_red_line_counts_and_worst():
    row = lambda c, v: {"corner": c, "value": v, "margin": None if v is None else v - 54, "pass": v is not None and v >= 54,
                        "limit": 54, "brief": 54, "direction": "min"}
    rows = [row("tt_27C_1p80V", 42.6), row("sf_m40C_1p62V", 22.5), row("ff_m40C_1p98V", 60.0)]
    line, = ds.red_line("x `sndr`", rows, "dB", "f.md")
    assert line.startswith("- **FAIL** x `sndr`: 2/3 corners fail; worst 22.5 dB at sf_m40C_1p62V against >= 54 dB (brief >= 54)")
    assert line.endswith("per corner: `f.md`")
    # a corner with no value is worse than any measured one, and said so
    line, = ds.red_line("x `sndr`", rows + [row("fs_125C_1p62V", None)], "dB")
    assert "3/4 corners fail; worst no value at fs_125C_1p62V" in line and "1 corner(s) gave no value" in line
    assert ds.red_line("x", [row("tt_27C_1p80V", 60.0)], "dB") == []


# --------------------------------------------------------------------------------- 5. comparison
def test_no_switch_meets_the_row(tmp_path, spec):
    text = build(tmp_path, spec, case_copy(tmp_path))
    cmp_ = section(text, "Comparison")
    assert "Switch winner" not in cmp_ and "all leaders meet 0/" not in cmp_
    assert re.search(r"\*\*No switch meets 54 dB on every row at every corner run\*\* \(limit >= 54, brief >= 54\); "
                     r"closest: th_(bootstrap|tgate) \(", cmp_)
    assert re.search(r"\*\*The brief's SNDR row\*\* \([^)]*\): none meets 54 dB \(brief 54\) at every corner; closest: ", cmp_)


def test_the_hold_path_that_answers_the_row_is_named(tmp_path, spec):
    fl = tmp_path / "flip" / "flip"
    fl.mkdir(parents=True)
    pre = {c: {"ok": True, "sndr_a": 57.0, "opamp": "opamp_b"} for c in ("tt_27C_1p80V", "ss_125C_1p62V", "ff_m40C_1p98V")}
    (fl / "pre_short.json").write_text(json.dumps(pre))
    text = build(tmp_path, spec, case_copy(tmp_path), flip_dir=fl)
    assert "answered by frontend_flip (flip-around, opamp_b) (>= 54 dB at all 3 corners run)" in section(text, "Comparison")
    assert "answered by frontend_flip" in section(text, "Headline")
    # planted: one corner 0.1 dB short, and after extraction a corner failing: no longer an answer
    pre["ss_125C_1p62V"]["sndr_a"] = 53.9
    (fl / "pre_short.json").write_text(json.dumps(pre))
    t = section(build(tmp_path, spec, case_copy(tmp_path), flip_dir=fl), "Comparison")
    assert "answered by" not in t and "closest: frontend_flip (flip-around, opamp_b), 2/3 corners meet it, worst 53.9 dB" in t
    pre["ss_125C_1p62V"]["sndr_a"] = 57.0
    (fl / "pre_short.json").write_text(json.dumps(pre))
    (fl / "post.json").write_text(json.dumps({"layout_ok": True, "post": {"tt_27C_1p80V": {"ok": True, "sndr_a": 50.0}}}))
    t = section(build(tmp_path, spec, case_copy(tmp_path), flip_dir=fl), "Comparison")
    assert "answered by" not in t and "after extraction worst 50.0 dB at tt_27C_1p80V, 1/1 fail" in t
    # planted: extracted figures that pass on a layout that is not clean answer nothing either
    (fl / "post.json").write_text(json.dumps({"layout_ok": False, "post": {"tt_27C_1p80V": {"ok": True, "sndr_a": 56.0}}}))
    t = section(build(tmp_path, spec, case_copy(tmp_path), flip_dir=fl), "Comparison")
    assert "answered by" not in t and "0/1 fail, layout NOT CLEAN (DRC/LVS)" in t
    (fl / "post.json").write_text(json.dumps({"layout_ok": True, "post": {"tt_27C_1p80V": {"ok": True, "sndr_a": 56.0}}}))
    t = section(build(tmp_path, spec, case_copy(tmp_path), flip_dir=fl), "Comparison")
    assert "answered by frontend_flip (flip-around, opamp_b) (>= 54 dB at all 3 corners run; after extraction worst 56.0" in t


def test_detail_points_to_the_published_copy(tmp_path, monkeypatch):
    """A red line's per-corner file: reports/figures/ when make run published the same file there."""
    run, rep = tmp_path / "full" / "figures", tmp_path / "reports" / "figures"
    run.mkdir(parents=True)
    rep.mkdir(parents=True)
    monkeypatch.setattr(ds, "REPORTS", tmp_path / "reports")
    (run / "x.md").write_text("a\n")
    assert ds.detail_file(run, "x.md").endswith("full/figures/x.md")       # not published
    (rep / "x.md").write_text("a\n")
    assert ds.detail_file(run, "x.md").endswith("reports/figures/x.md")
    (rep / "x.md").write_text("another run\n")                               # planted: a stale copy
    assert ds.detail_file(run, "x.md").endswith("full/figures/x.md")


def test_monte_carlo_sample_count_is_the_decks(tmp_path, spec):
    """The Monte Carlo over the table: the sample count the datasheet states (from the published full-run
    table, reports/figures/opamp_b-mc.csv) is the count the montecarlo decks render for the spec, chunk
    by chunk, and those decks run at the bench common mode the section states."""
    from fullrate import montecarlo
    case = case_copy(tmp_path)
    shutil.copy(REPORTS / "figures" / "opamp_b-mc.csv", case / "check" / "figures" / "opamp_b-mc.csv")
    s = section(build(tmp_path, spec, case), "opamp_b")
    n, = _num(r"Monte Carlo over the table \(`[^`]*`: (\d+) samples per corner", s, "MC samples")
    vcm, = _num(r"bench common mode ([\d.]+) V", s, "opamp_b common mode")
    nl = tmp_path / "nl.spice"
    nl.write_text(".subckt x a b\n.ends\n")
    jobs = montecarlo.build_jobs(spec, "b", nl, [(TT, "mm")], spec["montecarlo"]["samples"], tmp_path / "mc")
    steps = [Path(j.deck).read_text() for j in jobs if Path(j.deck).name.startswith("mc_step")]
    spans = [tuple(map(int, re.search(r"samples (\d+)\.\.(\d+)", t).groups())) for t in steps]
    assert sum(b - a + 1 for a, b in spans) == int(n)
    for t in steps:
        pwl = re.search(r"^vin inp 0 pwl\(([^)]*)\)", t, re.M).group(1).split()
        assert abs((float(pwl[1]) + float(pwl[5])) / 2 - vcm) < 0.005


def test_a_failed_switch_only_deck_is_named(tmp_path, spec, monkeypatch, capsys):
    """A switch-only deck that fails (or its .noise sizing deck) fails the step, is named in the log and
    stays in the study as failed; the datasheet's section counts it as a failing corner, not a pass."""
    monkeypatch.setattr(th, "size_switches", lambda spec: {})
    monkeypatch.setattr(th, "write_reports", lambda *a, **k: [])
    ok = {"corner": TT, "ok": True, "sndr": 70.0, "sfdr": 72.0, "thd": -71.0, "enob": 11.3}
    monkeypatch.setattr(th, "run_study", lambda spec, sizes, corners: {
        ("bootstrap", "tt_27C_1p80V"): ok,
        ("tgate", "tt_27C_1p80V"): {"corner": TT, "ok": False, "error": "timestep too small"}})
    assert flow.switch_only(spec, [TT], "t", tmp_path) == 1
    assert "deck th_tgate_tt_27C_1p80V FAILED (timestep too small)" in capsys.readouterr().err
    text = build(tmp_path, spec, case_copy(tmp_path), th_study=th.THDIR / "study.json")
    assert "th_tgate (switch only) `sndr`: 1/1 corners fail; worst no value" in section(text, "th_tgate")
    assert "Red rows**: none" in section(text, "th_bootstrap")

    def noise_failed(spec, sizes, corners):
        raise RuntimeError("ktc_bootstrap_tt_27C_1p80V: no convergence")
    monkeypatch.setattr(th, "run_study", noise_failed)
    assert flow.switch_only(spec, [TT], "t", tmp_path) == 1
    d = json.loads((th.THDIR / "study.json").read_text())
    assert not d["bootstrap|tt_27C_1p80V"]["ok"] and "ktc_bootstrap" in d["tgate|tt_27C_1p80V"]["error"]


def test_make_check_writes_the_switch_only_study(spec, monkeypatch, tmp_path):
    """`make check` (flow.short_check) runs the switch-only study at the short corners beside its other
    stages, into its own run folder (the stages themselves replaced here: no simulation)."""
    from fullrate import check
    seen = []
    monkeypatch.setattr(check, "run", lambda *a, **k: 0)
    monkeypatch.setattr(check, "save_record", lambda *a, **k: None)
    monkeypatch.setattr(flow, "sampler_check", lambda *a, **k: 0)
    monkeypatch.setattr(flow, "layout_areas", lambda paths: {})
    monkeypatch.setattr(flow, "flip_short", lambda spec, paths: 0)
    monkeypatch.setattr(flow, "switch_only", lambda spec, corners, label, outdir: seen.append((corners, outdir)) or 0)
    assert flow.short_check(spec, {}, {}) == 0
    assert seen == [(short_corners(spec), flow.BUILD / "check")]


def test_make_run_writes_the_switch_only_study(spec, monkeypatch):
    """`make run`'s hold-path stage (flow.full_hold_path) runs the switch-only study at all 45 corners
    into build/full beside the front ends, the budget and the flip-around hold (replaced here)."""
    from fullrate import holdpath, postlayout
    from fullrate.spec import all_corners
    seen = []
    monkeypatch.setattr(postlayout, "hold_post", lambda spec: {"exit": 0})
    monkeypatch.setattr(holdpath, "main", lambda args: 0)
    monkeypatch.setattr(flow, "flip_check", lambda spec, args: 0)
    monkeypatch.setattr(flow, "switch_only", lambda spec, corners, label, outdir: seen.append((corners, outdir)) or 0)
    assert flow.full_hold_path(spec, []) == 0
    assert seen == [(all_corners(spec), flow.BUILD / "full")]


def test_flip_phase_order_fails_its_hold_path_corner(tmp_path):
    """A flip-around corner above the SNDR limit whose clock phases are out of order counts as failing in
    the datasheet's hold-path comparison (before and after layout); in order it passes."""
    import json
    from fullrate import datasheet, spec as S
    s = S.load()
    d = tmp_path / "flip"
    d.mkdir()
    pre = {"tt_27C_1p80V": {"ok": True, "sndr_a": 60.0, "phase_ok": True, "opamp": "opamp_b"},
           "ss_125C_1p62V": {"ok": True, "sndr_a": 61.0, "phase_ok": False}}
    (d / "pre_all.json").write_text(json.dumps(pre))
    (d / "post.json").write_text(json.dumps({"layout_ok": True, "post": {
        "tt_27C_1p80V": {"ok": True, "sndr_a": 59.0, "phase_ok": False}}}))
    p = [x for x in datasheet.hold_paths(s, {}, d) if x["name"].startswith("frontend_flip")][0]
    assert p["n_fail"] == 1 and p["post"][1] == 1
    pre["ss_125C_1p62V"]["phase_ok"] = True
    (d / "pre_all.json").write_text(json.dumps(pre))
    assert [x for x in datasheet.hold_paths(s, {}, d) if x["name"].startswith("frontend_flip")][0]["n_fail"] == 0
