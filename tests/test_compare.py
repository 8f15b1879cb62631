"""Run-to-run comparison (fullrate/compare.py).

(1) the short form run twice with the same seed (the opamp_b the current spec generates, conftest
`fresh_netlists`; tt only, loopgain + offset benches, 8 Monte Carlo samples) gives records that compare clean;
(2) the planted fault, Cc cut to a third, is reported with the figures it moved (gbw up, pm down, pm from
PASS to FAIL) and nothing else: figures Cc cannot reach (offset sigma, dc gain) stay put;
(3) provenance differences, tolerance edges and bad input, on hand-written records (no simulator).
The three simulated records run in one module fixture (~4 decks each).
"""
import csv
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

from fullrate import check, compare as C, sim
from fullrate import spec as S

TT = {"process": "tt", "temp": 27.0, "vdd": 1.8}
BENCHES = ["loopgain", "offset"]
MC = 8


def cut_cc(src: Path, out: Path, factor: int = 3) -> Path:
    """The planted fault: Cc cut to 1/factor, by the faults module's own edit (m when whole, else w)."""
    from fullrate.faults import scale_cc
    text, _how = scale_cc(src.read_text(), 1 / factor)
    assert text != src.read_text()
    out.write_text(text)
    return out


def _measure(spec, netlist: Path, outdir: Path, label: str) -> Path:
    """The short form's path for one topology: check.measure -> check.write_tables (opamp_b.csv)."""
    rows, meas, failed = check.measure(spec, {"b": netlist}, {"b": 0.01}, [TT], MC, outdir, label, BENCHES)
    assert not failed, failed
    check.write_tables(spec, "opamp_b", rows["opamp_b"], meas["opamp_b"], outdir / "figures", label)
    return outdir / "figures" / "opamp_b.csv"


@pytest.fixture(scope="module")
def records(tmp_path_factory, fresh_netlists):
    if not shutil.which(sim.NGSPICE):
        pytest.fail("tool missing: ngspice")
    CASE = fresh_netlists["b"]
    spec = S.load()
    d = tmp_path_factory.mktemp("compare")
    runs = d / "build" / "runs"
    fault = cut_cc(CASE, d / "opamp_b_cc_third.spice")
    todo = {"first": CASE, "second": CASE, "cc_third": fault}
    with ThreadPoolExecutor(max_workers=3) as ex:
        futs = {k: ex.submit(_measure, spec, nl, d / k, k) for k, nl in todo.items()}
        csvs = {k: f.result() for k, f in futs.items()}
    # save_record writes under check.BUILD/runs: point it at this test's folder (one at a time)
    old = check.BUILD
    check.BUILD = runs.parent
    try:
        return {k: check.save_record(spec, [p], k) for k, p in csvs.items()}
    finally:
        check.BUILD = old


def test_same_inputs_compare_clean(records, capsys):
    a, b = C.load(records["first"]), C.load(records["second"])
    assert len(a.rows) > 5 and a.prov is not None
    vals = [r["value"] for r in a.rows.values() if r["figure"] in ("gbw", "pm", "offset_sigma")]
    assert len(vals) == 3 and all(v is not None for v in vals), "the benches measured nothing"
    d = C.compare(a, b)
    assert d.clean, C.report(d)
    # and exactly equal, not merely within tolerance
    assert all(a.rows[k]["value"] == b.rows[k]["value"] for k in a.rows)
    # the command line: the last two records of a runs folder, exit 0, "no difference"
    assert C.main([str(records["first"]), str(records["second"])]) == 0
    assert "no difference" in capsys.readouterr().out


def test_changed_cc_is_reported_with_the_figures_it_moved(records, capsys):
    a, b = C.load(records["first"]), C.load(records["cc_third"])
    d = C.compare(a, b)
    moved = {k[2]: (va, vb) for k, _, va, vb, _ in d.moved}
    assert {"gbw", "pm"} <= set(moved), C.report(d)
    # the direction Cc sets: GBW ~ gm1/Cc rises, the phase margin falls (below the limit: PASS -> FAIL)
    assert moved["gbw"][1] > moved["gbw"][0] and moved["pm"][1] < moved["pm"][0], moved
    flipped = {k[2]: (pa, pb) for k, pa, pb, *_ in d.flipped}
    assert "pm" in flipped and flipped["pm"][1] != flipped["pm"][0], C.report(d)
    # Cc does not reach the DC gain or the mismatch offset: a compare that flags everything would fail here
    assert "dc_gain" not in moved and "offset_sigma" not in moved, C.report(d)
    assert all(k[:2] == ("opamp_b", "tt_27C_1p80V") for k, *_ in d.moved)
    assert not d.only_a and not d.only_b
    assert C.main([str(records["first"]), str(records["cc_third"])]) == 0
    out = capsys.readouterr().out
    assert re.search(r"opamp_b\s+tt_27C_1p80V\s+pm\s", out), out


# ---- hand-written records: provenance, tolerances, bad input ---------------------------------------

HEAD = ["block", "corner", "figure", "unit", "value", "limit", "brief", "direction", "margin", "pass", "deck"]
PROV = {"git": "aaaaaaaaaaaa", "dirty": False, "spec_hash": "1111", "seed": 1, "corners": "5x3x3",
        "ngspice": "ngspice-45", "magic": "8.3.629", "netgen": "Netgen 1.5.321", "klayout": "KLayout 0.30.8",
        "openvaf": "OpenVAF", "open_pdks (sky130A)": "3e0e31dc"}
ROWS = [("opamp_b", "tt", "gbw", "MHz", 100.0, 100, "PASS"),
        ("opamp_b", "tt", "pm", "deg", 62.0, 60, "PASS"),
        ("opamp_b", "tt", "dc_gain", "dB", 70.0, 60, "PASS"),
        ("opamp_b", "tt", "offset", "mV", 0.002, 5, "PASS")]


def fake(d: Path, rows=ROWS, prov=PROV) -> Path:
    d.mkdir(parents=True)
    with open(d / "figures.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(HEAD)
        for b, c, fig, u, v, lim, ok in rows:
            w.writerow([b, c, fig, u, "" if v is None else v, lim, lim, "min", "", ok, f"{b} {c}"])
    if prov is not None:
        (d / "provenance.yaml").write_text(yaml.safe_dump(prov))
    return d


def test_provenance_differences_are_reported(tmp_path, capsys):
    a = fake(tmp_path / "20260101-000000-check")
    b = fake(tmp_path / "20260102-000000-check",
             prov=dict(PROV, git="bbbbbbbbbbbb", dirty=True, spec_hash="2222", seed=2, ngspice="ngspice-46"))
    d = C.compare(C.load(a), C.load(b))
    assert {k for k, *_ in d.prov} == {"git", "dirty", "spec_hash", "seed", "ngspice"}
    assert not d.moved and not d.flipped
    # default arguments: the last two records of the runs folder, older first
    assert C.last_two(tmp_path) == (a, b)
    assert C.main([str(a), str(b)]) == 0
    out = capsys.readouterr().out
    for line in ("git: aaaaaaaaaaaa -> bbbbbbbbbbbb", "dirty: False -> True", "spec_hash: 1111 -> 2222",
                 "seed: 1 -> 2", "ngspice: ngspice-45 -> ngspice-46"):
        assert line in out, out
    # identical provenance says so
    assert C.compare(C.load(a), C.load(a)).prov == []


def test_tolerances_pass_fail_and_missing_rows(tmp_path):
    a = fake(tmp_path / "a")
    rows = [("opamp_b", "tt", "gbw", "MHz", 100.4, 100, "PASS"),    # 0.4 % < 0.5 %: not moved
            ("opamp_b", "tt", "pm", "deg", 59.0, 60, "FAIL"),       # 3 deg: moved, and PASS -> FAIL
            ("opamp_b", "tt", "dc_gain", "dB", 70.009, 60, "PASS"),  # 0.009 dB < 0.01 dB
            ("opamp_b", "tt", "offset", "mV", 0.009, 5, "PASS"),    # below the 0.01 mV floor
            ("opamp_b", "tt", "slew", "V/us", 50.0, 40, "PASS")]    # only in B
    b = fake(tmp_path / "b", rows=rows)
    d = C.compare(C.load(a), C.load(b))
    assert [k[2] for k, *_ in d.moved] == ["pm"]
    assert [k[2] for k, *_ in d.flipped] == ["pm"]
    assert d.only_b == [("opamp_b", "tt", "slew")] and d.only_a == []
    c = fake(tmp_path / "c", rows=[("opamp_b", "tt", "gbw", "MHz", 101.0, 100, "PASS"),   # 1 %: moved
                                   ("opamp_b", "tt", "pm", "deg", None, 60, "FAIL")])      # lost its value
    d = C.compare(C.load(a), C.load(c))
    assert {k[2] for k, *_ in d.moved} == {"gbw", "pm"}
    assert {k[2] for k in d.only_a} == {"dc_gain", "offset"}
    # dB rows are held to 0.01 dB (absolute): 0.011 dB moved, 0.009 dB not, on either side
    for dv, moved in ((0.011, True), (-0.011, True), (0.009, False), (-0.009, False)):
        e = fake(tmp_path / f"db{dv:+}", rows=[("opamp_b", "tt", "dc_gain", "dB", 70.0 + dv, 60, "PASS")])
        d = C.compare(C.load(a), C.load(e))
        assert ([k[2] for k, *_ in d.moved] == ["dc_gain"]) is moved, (dv, d.moved)
    assert C.TOLERANCES["dB"] == (0.01, 0.0)


def test_bad_input_is_one_line_and_exit_2(tmp_path, capsys):
    a = fake(tmp_path / "a")
    assert C.main([str(a), str(tmp_path / "nope")]) == 2
    assert "nope" in capsys.readouterr().err
    noprov = fake(tmp_path / "noprov", prov=None)
    assert C.main([str(a), str(noprov)]) == 2
    assert "provenance.yaml" in capsys.readouterr().err
    bad = tmp_path / "bad.csv"
    bad.write_text("block,corner,figure,unit,limit,pass\nopamp_b,tt,gbw,MHz,100,PASS\n")
    assert C.main([str(a), str(bad)]) == 2
    err = capsys.readouterr().err.strip()
    assert "'value'" in err and len(err.splitlines()) == 1
    assert C.main([str(a)]) == 2
    capsys.readouterr()
    # a bare CSV without provenance beside it is a valid record (e.g. reports/baseline.csv)
    assert C.main([str(a / "figures.csv"), str(a)]) == 0
