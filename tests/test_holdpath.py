"""Hold-path error budget: decks, case list, the added-error arithmetic, and (slow) that the iso/real
pair separates kickback from the follower's own error."""
import math

import pytest

from fullrate import holdpath as hp, sim, trackhold as th
from fullrate.netlist import render
from fullrate.spec import corner_name


@pytest.fixture(scope="module")
def setup():
    from fullrate import spec
    s = spec.load()
    return s, th.size_switches(s)


def _buf(tmp_path):
    p = tmp_path / "opamp_m.spice"
    render("benches/opamp_ideal.spice.j2", out=p, name="opamp_m", gbw=1e9, sr=1e9, a0=1e4)
    return p


def test_modes_wire_the_buffer_differently(setup, tmp_path):
    s, sz = setup
    c = {"process": "tt", "temp": 27.0, "vdd": 1.8}
    iso = hp.budget_job(s, sz, c, "iso", "opamp_m", _buf(tmp_path), 0.8, 0.7).deck.read_text()
    real = hp.budget_job(s, sz, c, "real", "opamp_m", _buf(tmp_path), 0.8, 0.7).deck.read_text()
    assert "Ecopy vcopy 0 vhold 0 1" in iso and "Xbuf vcopy out out vdd vss opamp_m" in iso
    assert "\nEcopy" not in real and "Xbuf vhold out out vdd vss opamp_m" in real
    assert not any(k in l.upper() for k in ("TRNOISE", "TRRANDOM") for l in (iso + real).splitlines() if not l.startswith("*"))
    # every read instant has its 64 samples of both nodes, inside the hold phase
    T, clk, clkb, toff = th._timing(s, 1.8, complement=False)
    for lab, dt in hp.READS:
        assert iso.count(f"meas tran h{lab}_") == s["hold"]["npts"] == iso.count(f"meas tran o{lab}_")
        assert clkb["td"] + clk["tr"] < toff - dt <= toff


def test_cases_cover_sweeps(setup):
    s, _ = setup
    cs = hp.cases(s)
    names = {corner_name(c) for c, _, _ in cs}
    assert {"tt_27C_1p80V", "sf_m40C_1p62V", "fs_125C_1p62V"} <= names
    for n in names:
        amps = {a for c, a, v in cs if corner_name(c) == n and v == s["design"]["vcm"]}
        vcms = {v for c, a, v in cs if corner_name(c) == n and a == s["hold"]["amplitude_vpp"]}
        assert amps == set(hp.AMPS) and len(vcms) == len(hp.VCM_OFFS)
    assert len(cs) == len(set((corner_name(c), a, v) for c, a, v in cs))


def test_added_error_arithmetic():
    # two equal errors: the total is 3.01 dB below each
    tot = -10 * math.log10(2 * 10 ** (-6.0))
    assert float(hp.loss(60.0, tot)) == pytest.approx(60.0, abs=0.05)
    assert hp.loss(60.0, 60.0).startswith(">")
    assert hp.loss(None, 50.0) == "-"
    # planted fault: a stage that improves the figure cannot be reported as adding error
    assert hp.loss(50.0, 55.0).startswith(">")


def test_sndr_refuses_missing_samples():
    with pytest.raises(RuntimeError):
        hp.sndr_of({"ha_0": 0.1}, "ha", 64, 31)


@pytest.mark.slow
def test_kickback_is_separated(setup, tmp_path, fresh_netlists):
    """opamp_b's input pair on the floating node must cost > 10 dB at the hold node (real against iso);
    a buffer model without input capacitance (planted: no kickback) must leave it within 0.5 dB."""
    s, sz = setup
    c = {"process": "tt", "temp": 27.0, "vdd": 1.8}
    ob = fresh_netlists["b"]        # the netlist the current spec generates, never a build/ leftover
    jobs = {(b, m): hp.budget_job(s, sz, c, m, b, p, 0.8, 0.7, reads=hp.READS[:1])
            for b, p in (("opamp_b", ob), ("opamp_m", _buf(tmp_path))) for m in ("iso", "real")}
    rr = sim.run_all(list(jobs.values()), quiet=True)
    v = {k: hp.sndr_of(rr[j.name].values, "ha", 64, 31) for k, j in jobs.items()}
    print(v)
    assert v[("opamp_b", "iso")] - v[("opamp_b", "real")] > 10
    assert abs(v[("opamp_m", "iso")] - v[("opamp_m", "real")]) < 0.5


def _budget_row(corner, i, ii, iii, hold, vpp=0.8, vcm=0.7):
    r = {"corner": corner, "vpp": vpp, "vcm": vcm, "errors": []}
    for lab, _ in hp.READS:
        r.update({f"i_{lab}": i, f"ii_{lab}": ii, f"iii_{lab}": iii, f"hold_{lab}": hold})
    return r


def test_datasheet_section_lists_red_rows(setup, tmp_path):
    import json
    s, _ = setup
    # nothing run: every hold-path figure is said to be unmeasured, never "none"
    text = "\n".join(hp.datasheet_section(s, {}, build=tmp_path))
    assert text.count("NOT MEASURED") == 2 and "not yet met**: none" not in text
    (tmp_path / "holdpath").mkdir()
    (tmp_path / "flip").mkdir()
    (tmp_path / "holdpath" / "budget.json").write_text(json.dumps(
        [_budget_row("tt_27C_1p80V", 72.1, 59.6, 38.9, 39.5), _budget_row("ff_m40C_1p98V", 72.0, 70.0, 60.0, 70.5)]))
    flip = {"tt_27C_1p80V": {"ok": True, "sndr_a": 28.4, "sndr_b": 23.8, "sndr_c": 17.7, "opamp": "opamp_b"},
            "ff_m40C_1p98V": {"ok": True, "sndr_a": 58.0, "sndr_b": 50.0, "sndr_c": 40.0, "opamp": "opamp_b"}}
    (tmp_path / "flip" / "pre_all.json").write_text(json.dumps(flip))
    text = "\n".join(hp.datasheet_section(s, {}, build=tmp_path))
    red = [l for l in text.splitlines() if l.startswith("- **FAIL**")]
    assert len(red) == 2, red
    # one red line per (block, row): failing corners, the worst value and corner, its measured reason
    assert any("flip-around hold (opamp_b) `sndr`: 1/2 corners fail; worst 28.4 dB at tt_27C_1p80V" in l
               and "still recovering" in l for l in red)
    assert any("buffered hold path" in l and "1/2 corners fail; worst 38.9 dB at tt_27C_1p80V" in l and "kickback" in l
               and "follower alone" not in l for l in red)
    assert "| frontend_flip (flip-around, opamp_b) | 1/2 | 28.4 | tt_27C_1p80V | 54 | 54 |" in text
    # planted fault: a passing corner made failing is counted on the same red line
    flip["ff_m40C_1p98V"]["sndr_a"] = 53.9
    (tmp_path / "flip" / "pre_all.json").write_text(json.dumps(flip))
    text = "\n".join(hp.datasheet_section(s, {}, build=tmp_path))
    red = [l for l in text.splitlines() if l.startswith("- **FAIL**")]
    assert len(red) == 2 and any("flip-around hold (opamp_b) `sndr`: 2/2 corners fail" in l for l in red)
    # a corner above the limit whose clock phases are out of order (flip.PHASE_ORDER) fails the row too
    flip["ff_m40C_1p98V"].update(sndr_a=60.0, phase_ok=False, phase_violations=["ck1_f 10 ps after clke_f (>= 50): x"])
    flip["tt_27C_1p80V"]["sndr_a"] = 60.0
    (tmp_path / "flip" / "pre_all.json").write_text(json.dumps(flip))
    text = "\n".join(hp.datasheet_section(s, {}, build=tmp_path))
    red = [l for l in text.splitlines() if l.startswith("- **FAIL**") and "flip-around" in l]
    assert len(red) == 1 and "1/2 corners fail" in red[0] and "clock phases out of order" in red[0], red
    assert "| frontend_flip (flip-around, opamp_b) | 1/2 |" in text


def test_variant_scales_only_the_pair_and_tail():
    text = ("XM3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.15 l=1 nf=7 m=6 ad=5.162 as=5.162 pd=37.92 ps=37.92\n"
            "XM1 n4 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=93.6 l=1 nf=20 m=1 ad=13.57 as=14.93 pd=99.4 ps=109.3\n"
            "XM2 n5 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=93.6 l=1 nf=20 m=1 ad=13.57 as=14.93 pd=99.4 ps=109.3\n"
            "XM4 n4 n4 vss vss sky130_fd_pr__nfet_01v8 w=19 l=1.25 nf=4 m=1\n")
    v = hp.variant(text, 0.25, 0.5, 1.5).splitlines()
    assert v[1] == "XM1 n4 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=23.4 l=0.5 nf=5 m=1 ad=3.393 as=3.732 pd=24.85 ps=27.32"
    assert v[2].startswith("XM2 n5 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=23.4 l=0.5 nf=5 ")
    assert " m=9 " in v[0] and v[3] == text.splitlines()[3]
    assert hp.variant(text) == text
    # planted fault: a netlist without the pair is refused, not silently left as built
    with pytest.raises(ValueError):
        hp.variant(text.replace("XM2 ", "XQ2 "), 0.5)
