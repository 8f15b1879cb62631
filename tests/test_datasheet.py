"""The datasheet from a small synthetic figures set (no simulation): a failing row shows as FAIL, the
winner logic picks the right block, and missing results give a clear statement, not an empty table."""
import csv
import math
import re

import pytest

from fullrate import datasheet as ds
from fullrate import provenance
from fullrate.spec import load

CORNERS = ["ff_m40C_1p98V", "ss_125C_1p62V", "tt_27C_1p80V"]
# comfortable values for every row (all pass with margin)
GOOD = {"dc_gain": 70, "gbw": 150, "pm": 75, "out_range": 1.4, "slew": 90, "settle": 12, "offset_sigma": 1.0,
        "i_amp": 400, "area": 0.008}
HEADER = ["block", "corner", "figure", "unit", "value", "limit", "brief", "direction", "margin", "pass", "deck"]


@pytest.fixture(scope="module")
def spec():
    return load()


@pytest.fixture(autouse=True)
def fast_provenance(monkeypatch):
    # the tool-version probe is not what is under test here
    monkeypatch.setattr(provenance, "block", lambda spec: "> provenance: test")


def write_block(d, spec, block, values, csv_pass=None):
    """values: {figure: value or {corner: value}}; csv_pass overrides the PASS/FAIL column."""
    with open(d / f"{block}.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(HEADER)
        for fig, v in values.items():
            t = spec["table"][fig]
            for cn in (["tt_27C_1p80V"] if fig == "offset_sigma" else CORNERS):
                val = v.get(cn) if isinstance(v, dict) else v
                m = None if val is None else (val - t["limit"] if t["direction"] == "min" else t["limit"] - val)
                ok = m is not None and m >= 0
                if csv_pass is not None:
                    ok = csv_pass
                w.writerow([block, cn, fig, t["unit"], "" if val is None else val, t["limit"], t["brief"],
                            t["direction"], "" if m is None else m, "PASS" if ok else "FAIL", f"{block} {cn} x"])


def write_th(d, spec, block, sndr):
    t = spec["table"]["sndr"]
    with open(d / f"{block}.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(HEADER)
        for cn in CORNERS:
            m = sndr - t["limit"]
            w.writerow([block, cn, "sndr", "dB", sndr, t["limit"], t["brief"], "min", m, "PASS" if m >= 0 else "FAIL", "d"])


def build(tmp_path, spec, figdir):
    out = tmp_path / "out" / "datasheet.md"
    return ds.build(spec, figdir=figdir, out=out, post_dir=tmp_path / "nopost", th_study=tmp_path / "none.json",
                    sizes_path=tmp_path / "none.json", plots=False)


def section(text, title):
    m = re.search(rf"^## {re.escape(title)}.*?(?=^## |\Z)", text, re.S | re.M)
    assert m, title
    return m.group(0)


def synthetic(tmp_path, spec, c_pm_ss=75.0, b_gbw=105.0):
    d = tmp_path / "figs"
    d.mkdir(exist_ok=True)
    write_block(d, spec, "opamp_a", GOOD)
    write_block(d, spec, "opamp_b", {**GOOD, "gbw": b_gbw})           # passes, tight GBW margin
    write_block(d, spec, "opamp_c", {**GOOD, "pm": {"ff_m40C_1p98V": 75, "ss_125C_1p62V": c_pm_ss, "tt_27C_1p80V": 75}})
    write_th(d, spec, "th_bootstrap", 60.0)
    write_th(d, spec, "th_tgate", 30.0)
    return d


def test_planted_failing_row_is_fail(tmp_path, spec):
    text = build(tmp_path, spec, synthetic(tmp_path, spec, c_pm_ss=40.0))
    c = section(text, "opamp_c")
    assert "**FAIL** opamp_c `pm`: 1/3 corners fail; worst 40.0 deg at ss_125C_1p62V against >= 60 deg (brief >= 60)" in c
    assert re.search(r"\| Phase margin[^\n]*\*\*FAIL\*\* 1/3", c)
    # the same set without the plant: no red row in that section (the FAIL is not unconditional)
    clean = build(tmp_path, spec, synthetic(tmp_path, spec, c_pm_ss=75.0))
    assert "**Red rows**: none" in section(clean, "opamp_c")
    assert "FAIL" not in section(clean, "opamp_c")


def test_csv_pass_flag_cannot_hide_a_miss(tmp_path, spec):
    """A row whose CSV says PASS but whose value misses the limit is still FAIL."""
    d = synthetic(tmp_path, spec)
    write_block(d, spec, "opamp_a", {**GOOD, "settle": 35.0}, csv_pass=True)
    a = section(build(tmp_path, spec, d), "opamp_a")
    assert "**FAIL** opamp_a `settle`: 3/3 corners fail; worst 35.0 ns" in a


def test_winner_from_the_data(tmp_path, spec):
    text = build(tmp_path, spec, synthetic(tmp_path, spec, c_pm_ss=40.0))
    cmp_ = section(text, "Comparison")
    # a and b both meet every row; a has the larger tightest margin (b's GBW is 5 % above the limit)
    assert "**Op-amp winner: opamp_a**" in cmp_
    assert "**Switch winner: th_bootstrap**" in cmp_
    # make b the roomier one: the winner follows the data
    text = build(tmp_path, spec, synthetic(tmp_path, spec, c_pm_ss=40.0, b_gbw=300.0))
    d = tmp_path / "figs"
    write_block(d, spec, "opamp_a", {**GOOD, "out_range": 1.05})
    text = build(tmp_path, spec, d)
    assert "**Op-amp winner: opamp_b**" in section(text, "Comparison")


def test_winner_rule():
    row = lambda f, ok, m, lim=10.0: {"figure": f, "all_pass": ok, "margin": m, "limit": lim}
    # rows met at every corner come first, even against a bigger margin elsewhere
    w, _, why = ds.winner({"x": [row("g", True, 0.1), row("h", True, 0.1)],
                           "y": [row("g", True, 50.0), row("h", False, -0.1)]})
    assert w == "x" and "2/2" in why
    # tie on rows met: the tightest relative margin decides
    w, _, _ = ds.winner({"x": [row("g", True, 1.0), row("h", True, 9.0)],
                         "y": [row("g", True, 2.0), row("h", True, 2.0)]})
    assert w == "y"
    # a missing value is the worst margin
    w, _, _ = ds.winner({"x": [row("g", False, None)], "y": [row("g", False, -5.0)]})
    assert w == "y"
    assert ds.norm_margin(None, 1.0) == -math.inf
    # fewest failing (row, corner) pairs first: meeting two rows does not win when 42 corners fail
    w, _, why = ds.winner({"c": [{**row("pm", False, -70.0), "n_fail": 42}, row("g", True, 5.0)],
                           "b": [{**row("pm", True, 8.0), "n_fail": 0}, {**row("g", False, -1.0), "n_fail": 4}]})
    assert w == "b" and "4" in why


def test_missing_results_are_stated(tmp_path, spec):
    text = build(tmp_path, spec, tmp_path / "does_not_exist")
    assert "**No results**" in text
    for b in ds.OPAMPS:
        s = section(text, b)
        assert f"**No results for {b}**" in s
        assert "| figure | unit | min" not in s          # no silent empty table
    assert "**No front-end results**" in section(text, "Front end")
    assert "**No op-amp results**" in section(text, "Comparison")


def test_one_block_missing(tmp_path, spec):
    d = synthetic(tmp_path, spec)
    (d / "opamp_b.csv").unlink()
    (d / "th_tgate.csv").unlink()
    text = build(tmp_path, spec, d)
    assert "**No results for opamp_b**" in section(text, "opamp_b")
    assert "| figure | unit | min" in section(text, "opamp_a")
    fe = section(text, "Front end")
    assert "th_tgate.csv` missing" in fe and "**FAIL** front end (tgate): no results" in fe
    assert "Only opamp_a, opamp_c had results" in section(text, "Comparison")


MC_HEADER = ["block", "corner", "section", "why", "figure", "unit", "n", "missing", "mean", "sigma", "min", "max",
             "worst", "three_sigma", "sigma_hi95", "limit", "direction", "pass"]


def write_mc(d, block, settle_3s, offset_hi95, flag="PASS"):
    with open(d / f"{block}-mc.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(MC_HEADER)
        w.writerow([block, "sf_m40C_1p62V", "mm", "worst settle", "settle", "ns", 64, 0, 17, 1, 15, 19, 19,
                    settle_3s, "", 20, "max", flag])
        w.writerow([block, "sf_m40C_1p62V", "mm", "worst settle", "offset_sigma", "mV", 64, 0, -0.2, 1.6, -5, 5, 5,
                    "", offset_hi95, 2, "max", flag])
        w.writerow([block, "tt_27C_1p80V", "mc", "tt", "settle", "ns", 64, 0, 13, 0.1, 12.8, 13.3, 13.3,
                    25.0, "", 20, "max", "FAIL"])     # global process: shown, never judged


def test_monte_carlo_table_and_red_rows(tmp_path, spec):
    """The op-amp section shows the Monte Carlo over the table; a 3-sigma or offset-bound miss is a red
    row even where the csv's own flag says PASS; the global-process rows are not judged."""
    d = synthetic(tmp_path, spec)
    write_mc(d, "opamp_b", settle_3s=20.9, offset_hi95=2.01)          # planted: both over their limits
    b = section(build(tmp_path, spec, d), "opamp_b")
    assert "| sf_m40C_1p62V | worst settle | settle | ns | 17.0 | 1 | 19.0 | 3-sigma 20.9 | <= 20 | **FAIL** |" in b
    assert "**FAIL** opamp_b Monte Carlo `settle` (3-sigma value): 1/1 corners fail; worst 20.9 ns at sf_m40C_1p62V" in b
    assert ("**FAIL** opamp_b Monte Carlo `offset_sigma` (upper end of sigma's 95 % interval): 1/1 corners fail; "
            "worst 2.01 mV at sf_m40C_1p62V against <= 2 mV (brief <= 2)") in b and "sigma there 1.6 mV" in b
    assert "tt_27C_1p80V" not in "".join(l for l in b.splitlines() if l.startswith("- **FAIL**"))
    write_mc(d, "opamp_b", settle_3s=18.8, offset_hi95=1.95)          # the same without the plant
    clean = section(build(tmp_path, spec, d), "opamp_b")
    assert "Monte Carlo over the table" in clean and "Monte Carlo `" not in clean
    assert "**Red rows**: none" in clean


def test_monte_carlo_missing_is_stated(tmp_path, spec):
    a = section(build(tmp_path, spec, synthetic(tmp_path, spec)), "opamp_a")
    assert "Monte Carlo over the table: not run in this build" in a


def test_a_row_no_op_amp_meets_is_said(tmp_path, spec):
    """When every op-amp misses a row, the comparison says none meets it and names the closest."""
    d = synthetic(tmp_path, spec)
    for b, pm in (("opamp_a", 50.0), ("opamp_b", 55.0), ("opamp_c", 52.0)):
        write_block(d, spec, b, {**GOOD, "pm": pm})
    cmp_ = section(build(tmp_path, spec, d), "Comparison")
    assert "- `pm`: none meets >= 60 deg at every corner; closest: opamp_b, worst 55.0 deg at" in cmp_
    assert "**No op-amp meets every row at every corner run**; closest: opamp_b" in cmp_
    assert "Op-amp winner" not in cmp_
    write_block(d, spec, "opamp_b", {**GOOD, "pm": 61.0})          # one meets it: no such line, a winner
    cmp_ = section(build(tmp_path, spec, d), "Comparison")
    assert "none meets" not in cmp_ and "**Op-amp winner: opamp_b**" in cmp_
