"""Differential bottom-plate sampler: cell contents, determinism, spec rows, and the checks of its study
(phase order, common-mode step rejection, kT/C static case, rows against the table), each shown to fail
on a planted fault."""
import math
import re
from pathlib import Path

import pytest
import yaml

from fullrate import sampler as sd
from fullrate import sim, spec
from fullrate import trackhold as th

TT = {"process": "tt", "temp": 27.0, "vdd": 1.8}


@pytest.fixture(scope="module")
def sz():
    s = spec.load()
    return s, sd.size_sampler(s)


def _subckt_lines(text, cell):
    body = text.split(f".subckt {cell}", 1)[1].split(f".ends {cell}", 1)[0]
    return [ln for ln in body.splitlines()[1:] if ln.strip() and not ln.startswith("*")]


@pytest.mark.parametrize("sw", sd.SWITCHES)
def test_cell_kit_devices_only_and_deterministic(sz, sw, tmp_path):
    s, p = sz
    a = sd.render_cell(sw, p, tmp_path / "a.spice").read_text()
    b = sd.render_cell(sw, p, tmp_path / "b.spice").read_text()
    assert a == b
    lines = _subckt_lines(a, sd.CELL[sw])
    assert lines and all(ln.startswith("X") for ln in lines), "an element other than a kit device in the cell"
    assert all(re.search(r"sky130_fd_pr__(nfet_01v8|nfet_01v8_lvt|pfet_01v8_lvt|cap_mim_m3_1)\b", ln) for ln in lines)
    # the two halves are the same devices with the side letter exchanged
    side = lambda c: sorted(re.sub(r"\b(\w*?)" + c + r"\b", r"\1#", ln) for ln in lines
                            if not ln.startswith("Xck") and re.match(r"X\w+" + c + " ", ln))
    assert side("p") == side("n") and len(side("p")) >= 4
    # clock logic: one clock in, no ideal delay or switch, phases made by the NOR pair and inverters
    ck = [ln for ln in lines if ln.startswith("Xck")]
    assert len(ck) == 22 and "clk" in " ".join(ck)


def test_hold_caps_are_1pF_and_bottom_plate_switch_at_vcm(sz, tmp_path):
    s, p = sz
    dev = th.characterize()
    c = p["ch_m"] * dev["mim_ca"] * (p["ch_w"] + dev["mim_dw"]) ** 2
    assert c == pytest.approx(s["hold"]["ch"], rel=0.01)
    text = sd.render_cell("bootstrap", p, tmp_path / "c.spice").read_text()
    assert re.search(r"^Xms2p outp ph1e vcm vss ", text, re.M)
    assert re.search(r"^Xms2n outn ph1e vcm vss ", text, re.M)


def test_spec_rows_of_the_sampler_block():
    s = spec.load()
    for rid in sd.BLOCK_ROWS:
        assert s["table"][rid]["blocks"] == ["sampler"]
    assert s["table"]["sd_sndr"]["limit"] == 54 and s["table"]["sd_sndr"]["brief"] == 54


def test_added_row_without_reason_rejected(tmp_path):
    d = yaml.safe_load(spec.DEFAULT.read_text())
    del d["table"]["sd_cm_rej"]["revised"]
    f = tmp_path / "s.yaml"
    f.write_text(yaml.safe_dump(d))
    with pytest.raises(spec.SpecError, match="sd_cm_rej.revised"):
        spec.load(f)
    d["table"]["sd_cm_rej"]["revised"] = "x"
    d["table"]["sd_bogus"] = dict(d["table"]["sd_cm_rej"])
    f.write_text(yaml.safe_dump(d))
    with pytest.raises(spec.SpecError, match="sd_bogus: unknown row"):
        spec.load(f)


def test_rows_judge_and_name_failures():
    """The row logic on planted measurements: a device at 2.1 V, an SNDR of 50 dB and a failed deck
    are FAIL rows and land on the list of figures not yet met; good values pass."""
    s = spec.load()
    rel_ok = {"xa": {"gs": 1.8, "gd": 1.7, "ds": 1.8, "gb": 2.6}}
    rel_bad = {"xa": {"gs": 1.8, "gd": 2.1, "ds": 1.8, "gb": 2.6}}
    res = {("bootstrap", "tt"): {"ok": True, "sndr": 60.0, "rel": rel_ok, "deck": "d1", "phase_order": True},
           ("bootstrap", "ss"): {"ok": True, "sndr": 50.0, "rel": rel_bad, "deck": "d2", "phase_order": True},
           ("tgate", "tt"): {"ok": False, "error": "timepoint budget reached: 8400 of 8400 timepoints", "deck": "d3"}}
    cm = {("bootstrap", "tt"): {"ok": True, "cmrr": 60.0, "n": 8, "deck": "c1"},
          ("bootstrap", "ss"): {"ok": True, "cmrr": 40.0, "n": 8, "deck": "c2"}}
    rows = sd.table_rows(s, res, cm)
    get = lambda c, f, b="sampler_diff_bs": next(r for r in rows if r["block"] == b and r["corner"] == c and r["figure"] == f)
    assert get("tt", "sd_sndr")["pass"] and not get("ss", "sd_sndr")["pass"]
    assert get("tt", "sd_overstress")["pass"] and not get("ss", "sd_overstress")["pass"]
    assert get("tt", "sd_cm_rej")["pass"] and not get("ss", "sd_cm_rej")["pass"]
    assert not get("tt", "sd_sndr", "sampler_diff_tg")["pass"]
    text = "\n".join(sd.summary_lines(s, rows))
    unmet = text.split("Figures not yet met")[1]
    assert "2.100 V at ss" in unmet and "50.0 dB at ss" in unmet and "8400 of 8400 timepoints" in unmet
    assert "none (added row)" in text


def test_phase_order_and_planted_swap(sz, tmp_path):
    """ph1e falls before ph1, ph2 rises after; with the logic's early and late taps exchanged the
    bottom-plate switches open last and the check FAILS."""
    s, p = sz
    bad = sd.render_faulted("bootstrap", p, "phase_swap", sd.SDIR / "fault" / "phase_swap.spice")
    jg, _ = sd.fft_job(s, p, "bootstrap", TT, tag="phase_ok", npts=2)
    jb, _ = sd.fft_job(s, p, "bootstrap", TT, tag="phase_swap", npts=2, cell_file=bad)
    rr = sim.run_all([jg, jb], quiet=True)
    assert rr[jg.name].ok and rr[jb.name].ok
    assert sd.phases_ok(rr[jg.name].values) is True
    assert sd.phases_ok(rr[jb.name].values) is False


def test_cm_rejection_nominal_and_planted_half_cap(sz):
    """Mismatch Monte Carlo (8 samples): the held differential voltage moves under a 0.1 V input CM step
    (samples differ: mismatch redrawn) by less than the limit allows; with one hold capacitor at half
    its area the rejection FAILS the row."""
    s, p = sz
    lim = s["table"]["sd_cm_rej"]["limit"]
    bad = sd.render_faulted("bootstrap", p, "ch_n_half", sd.SDIR / "fault" / "ch_n_half.spice")
    good = sd.cm_study(s, p, [TT], 8, ("bootstrap",), quiet=True, tag="t_nom")[("bootstrap", "tt_27C_1p80V")]
    fault = sd.cm_study(s, p, [TT], 8, ("bootstrap",), quiet=True, cell_files={"bootstrap": bad},
                        tag="t_half")[("bootstrap", "tt_27C_1p80V")]
    assert good["ok"] and fault["ok"]
    assert good["dvd_sigma"] > 0
    assert good["cmrr"] >= lim, good
    assert fault["cmrr"] < lim, fault


@pytest.mark.parametrize("noise,expect", [(True, "PASS"), (False, "FAIL")])
def test_static_ktc(sz, noise, expect):
    """Held differential std against sqrt(2) x .noise and sqrt(2kT/C); the source removed FAILS."""
    s, p = sz
    r = sd.ktc_static(s, p, "bootstrap", noise=noise)
    assert r["verdict"] == expect, r
    assert 0.9 < r["gain"] < 1.0


def test_cm_chunks_give_the_same_samples(sz, monkeypatch):
    """The CM-step Monte Carlo split into decks of CM_CHUNK samples reproduces one deck of all of them
    (each sample seeds itself); planted: chunks that restart the seeds are caught."""
    s, p = sz
    run = lambda tag: sd.cm_study(s, p, [TT], 8, ("tgate",), quiet=True, tag=tag)[("tgate", "tt_27C_1p80V")]
    monkeypatch.setattr(sd, "CM_CHUNK", 8)
    whole = run("chunk8")
    monkeypatch.setattr(sd, "CM_CHUNK", 3)
    parts = run("chunk3")
    assert whole["ok"] and parts["ok"]
    assert parts["dvd_worst"] == whole["dvd_worst"] and parts["dvd_sigma"] == whole["dvd_sigma"]
    real = sd.cm_job
    monkeypatch.setattr(sd, "cm_job", lambda *a, first=0, **k: real(*a, first=0, **{**k, "tag": k["tag"] + f"p{first}"}))
    planted = run("chunk3p")
    assert not planted["ok"] and "missing samples" in planted["error"]


def _stub_study(monkeypatch, tmp_path):
    """sampler.study with its simulations stubbed: only where its report lands is under test."""
    from fullrate import sampler as SM
    monkeypatch.setattr(SM, "REPORTS", tmp_path / "reports")
    monkeypatch.setattr(SM, "SDIR", tmp_path / "build")
    (tmp_path / "build" / "figures").mkdir(parents=True)
    monkeypatch.setattr(SM, "size_sampler", lambda spec: {})
    monkeypatch.setattr(SM, "run_study", lambda *a, **k: {})
    monkeypatch.setattr(SM, "cm_study", lambda *a, **k: {})
    monkeypatch.setattr(SM, "ktc_static", lambda *a, **k: {"verdict": "PASS"})
    monkeypatch.setattr(SM, "table_rows", lambda *a, **k: [])
    monkeypatch.setattr(SM, "write_report", lambda *a, **k: [])
    monkeypatch.setattr(SM, "write_csv", lambda *a, **k: None)
    monkeypatch.setattr(SM, "report_text", lambda *a, **k: "report\n")
    return SM, tmp_path / "reports" / "figures" / "sampler.md"


def test_short_form_leaves_the_published_report(monkeypatch, tmp_path):
    """make check (short form) must not overwrite the full study's reports/figures/sampler.md."""
    SM, pub = _stub_study(monkeypatch, tmp_path)
    SM.study({"montecarlo": {"short_samples": 2}, "corners": {"short": []}}, [], None, "short form")
    assert not pub.exists()
    SM.study({"montecarlo": {"short_samples": 2}, "corners": {"short": []}}, [], None, "45 corners", publish=True)
    assert pub.read_text() == "report\n"


def test_planted_publish_always_is_caught(monkeypatch, tmp_path):
    SM, pub = _stub_study(monkeypatch, tmp_path)
    real = SM.study
    monkeypatch.setattr(SM, "study", lambda *a, **k: real(*a, **{**k, "publish": True}))   # planted
    SM.study({"montecarlo": {"short_samples": 2}, "corners": {"short": []}}, [], None, "short form")
    assert pub.exists()       # the first test's `not pub.exists()` would fail


def test_noise_sizing_deck_gates_the_queue(sz):
    """The .noise deck that sizes the FFT decks' kT/C source starts before queued decks (sim.Job.gates);
    its FFT deck does not."""
    s, sizes = sz
    assert sd.noise_job(s, sizes, "bootstrap", TT).gates
    assert not sd.fft_job(s, sizes, "bootstrap", TT, tag="gatecheck")[0].gates
