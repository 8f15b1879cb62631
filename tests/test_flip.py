"""Flip-around hold: the cell holds only kit devices and makes its clock phases from one pin, the phase
gate fails a row just past each order and passes just inside, the spec's timing keys are checked, the
post-layout adapter maps ports by name, and (slow) the bench reaches the switch's own figure with a fast
op-amp model and the measured phases catch a planted late load phase."""
import copy
import json
from pathlib import Path

import pytest

from fullrate import ROOT, flip, sim
from fullrate.netlist import render

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def spec_sizes():
    from fullrate import spec
    s = spec.load()
    return s, flip.sizes(s)


def test_cell_only_kit_devices(spec_sizes, tmp_path):
    s, sz = spec_sizes
    op = tmp_path / "opamp_x.spice"
    op.write_text(".subckt opamp_x inp inn out vdd vss\nXm out inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends opamp_x\n")
    nl = flip.netlists(s, "opamp_x", op, tmp_path)
    for k in ("th", "frontend"):
        text = nl[k].read_text()
        assert "sky130_fd_pr__cap_mim_m3_1" in text
        assert flip.ideal_elements(text) == [], k
    # the switches and the MIM between a and x are all there: x held at vref by S4 in track (not by the
    # op-amp), the op-amp a follower of vin in track (S9, S2), its inputs on vref from the sampling edge
    # (S10, S8 on the NOR of clke and clkb), inn joined to x in hold (S5, only once S8 is open: its gate is
    # the NOR of not-clkb and S8's gate delayed by two inverters), the flip gate S3, the load gate S7 on
    # the delayed load phase and the load precharge S6 on the input switch's phase
    th_text = nl["th"].read_text()
    for dev in ("Xmsw a g vin", "Xch0 x a", "Xs4 x clke vref", "Xs2 inn clke opo", "Xs9n vin clke inp",
                "Xs9p vin ckne inp", "Xs10 inp ckne vref", "Xs8 inn nov vref", "Xno1n nov clke vss",
                "Xno2n nov clkb vss", "Xs5 x s5g inn", "Xn5n1 s5g ckbn vss", "Xn5n2 s5g novd vss",
                "Xnd1n novb nov vss", "Xnd2n novd novb vss", "Xs3n a clkb opo", "Xs3p a ckbn opo",
                "Xs7n opo clkl out", "Xs7p opo ckln out", "Xs6n vin ck1 out", "Xs6p vin ck6n out",
                "Xmpp pg ck1 vdd", "Xmnp1 pg ck1 b", "Xmi1n ckn ck1 vss", "Xmb b clkb vss",
                # the clock generator: clke from clk via the NOR with hold, ck1 four inverters later, hold
                # and load phases each ANDed with their RC-delayed copy (res_high_po into a MIM unit)
                "Xcknana ck_na ck_b vss", "Xcknanb ck_na clkb vss", "Xcka2n clke ck_a1 vss",
                "Xcka6n ck1 ck_a5 vss", "Xcknbna ck_nb clk vss", "Xcknbnb ck_nb ck1 vss",
                "XR1 ck_nbn ck_r1 vss sky130_fd_pr__res_high_po", "XC1 ck_r1 vss sky130_fd_pr__cap_mim_m3_1",
                "Xckbhnb ck_h ck_r1b vss", "Xckb4n clkb ckbn vss",
                "XR2 ckbn ck_r2 vss sky130_fd_pr__res_high_po", "XC2 ck_r2 vss sky130_fd_pr__cap_mim_m3_1",
                "Xckr2 ck_r2 clkb vdd", "Xckllnb ck_l ck_r2b vss", "Xckl3n clkl ckln vss"):
        assert dev in th_text, dev
    # one clock pin: clke, clkb, ck1, clkl are the cell's own nets
    assert ".subckt th_flip vin inp inn opo out vref clk vdd vss" in th_text
    # the gates at the vref node are low-Vth NMOS (a transmission gate there barely conducts at 1.62 V, -40 C)
    for g in ("Xs4", "Xs2", "Xs5", "Xs8", "Xs10"):
        assert any(l.startswith(g + " ") and "nfet_01v8_lvt" in l for l in th_text.splitlines()), g
    fe = nl["frontend"].read_text()
    assert "Xop inp inn opo vdd vss opamp_x" in fe and "Xth vin inp inn opo out vref clk vdd vss th_flip" in fe
    assert ".subckt frontend_flip vin out vref clk vdd vss" in fe


def test_delays_sized_from_spec(spec_sizes):
    """R1/R2 follow the spec's hold_delay/load_delay through K_RC x R x C (the model equation of
    res_high_po at 0.35 um; C = one MIM unit plus the measured wiring C_WIRE): doubling load_delay doubles
    R2's resistance."""
    from fullrate import sizing
    s, sz = spec_sizes
    q = sz["q"]
    fk = flip.flip_keys(s)

    def ohms(l):
        return sizing.RES_HEAD / (flip.R_W + 0.1558) + sizing.RES_RSH * (l + 0.247) / flip.R_W
    for i, key in ((1, "hold_delay"), (2, "load_delay")):
        c = 2.06e-15 * q[f"c{i}_w"] ** 2 + flip.C_WIRE
        assert flip.K_RC * ohms(q[f"r{i}_l"]) * c == pytest.approx(fk[key], rel=0.01), key
    t = copy.deepcopy(s)
    t["switches"]["flip"]["load_delay"] = 2 * fk["load_delay"]
    q2 = flip.size_clkgen(t)
    assert ohms(q2["r2_l"]) == pytest.approx(2 * ohms(q["r2_l"]), rel=0.01)


def test_ideal_element_is_caught(spec_sizes, tmp_path):
    """Planted fault: an ideal capacitor and a VCVS inside the block are reported."""
    s, sz = spec_sizes
    text = render("cells/th_flip.spice.j2", p=sz["p"], f=sz["f"], q=sz["q"])
    bad = text.replace(".ends th_flip", "Cpar x vss 10f\nEfix out 0 a 0 1\n.ends th_flip")
    assert flip.ideal_elements(bad) == ["Cpar x vss 10f", "Efix out 0 a 0 1"]


def test_netlist_deterministic(spec_sizes, tmp_path):
    s, _ = spec_sizes
    op = ROOT / "tests" / "cases" / "flip_pex_ports.spice"
    a = flip.netlists(s, "frontend_flip", op, tmp_path / "a")
    b = flip.netlists(s, "frontend_flip", op, tmp_path / "b")
    assert a["th"].read_bytes() == b["th"].read_bytes()


def _tt_phases():
    d = json.loads((CASES / "flip_phases_tt.json").read_text())
    d.pop("note")
    return d


def test_phase_gate_just_past_and_just_inside(spec_sizes):
    """Every ordered pair of the phase gate: the later event gap_min - 1 ps after the earlier one fails the
    check naming that pair, gap_min + 1 ps passes; the measured tt phases pass; a phase that never switched
    (no crossing) fails."""
    s, _ = spec_sizes
    g = flip.flip_keys(s)["gap_min"]
    base = _tt_phases()
    assert flip.phase_check(base, g)["ok"]
    fixed = {"read", "read_prev"}       # set by the bench timing: move the other event of the pair
    for a, b, why in flip.PHASE_ORDER:
        for delta, want_ok in ((g - 1e-12, False), (g + 1e-12, True)):
            t = dict(base)
            if b in fixed:
                t[a] = t[b] - delta
            else:
                t[b] = t[a] + delta
            r = flip.phase_check(t, g)
            hit = [v for v in r["violations"] if v.endswith(why)]
            assert bool(hit) != want_ok, (a, b, delta, r["violations"])
    for k in ("clkl_r", "ck1_f"):
        t = dict(base)
        t[k] = None
        r = flip.phase_check(t, g)
        assert not r["ok"] and any("not measured" in v for v in r["violations"]), k


def test_phase_gate_fails_the_row(spec_sizes):
    """A corner whose SNDR passes but whose phases are out of order is a FAIL row naming the order; the
    same corner in order passes; the SNDR alone still fails a row just below the limit."""
    s, _ = spec_sizes
    lim = s["table"]["sndr"]["limit"]
    good = {"ok": True, "sndr_a": lim + 5.0, "phase_ok": True, "phase_violations": []}
    bad = dict(good, phase_ok=False, phase_violations=["ck1_f 10 ps after clke_f (>= 50): bottom-plate edge"])
    low = dict(good, sndr_a=lim - 0.01)
    edge = dict(good, sndr_a=lim + 0.01)
    rows = {r["corner"]: r for r in flip.table_rows(s, {"g": good, "b": bad, "l": low, "e": edge}, "th_flip")}
    assert rows["g"]["pass"] and rows["e"]["pass"]
    assert not rows["b"]["pass"] and "PHASE ORDER" in rows["b"]["error"]
    assert not rows["l"]["pass"]


def test_flip_spec_keys_checked_and_post_corners(spec_sizes):
    """The flip's timing keys come from the spec (the code's values equal the YAML's), bad values are
    refused with the field named, and the post-layout corners are the spec's list: the short form plus
    sf/-40/1.62, ss/-40/1.62 and sf/125/1.62."""
    import yaml
    from fullrate import spec
    s, sz = spec_sizes
    raw = yaml.safe_load((ROOT / "spec" / "frontend.yaml").read_text())["switches"]["flip"]
    fk = flip.flip_keys(s)
    for k in ("vref", "track", "hold_delay", "load_delay", "gap_min"):
        assert fk[k] == pytest.approx(float(raw[k])), k
    assert sz["f"]["vref"] == pytest.approx(raw["vref"])
    assert flip.timing(s)["clk"]["pw"] == pytest.approx(raw["track"])
    names = [spec.corner_name(c) for c in flip.flip_post_corners(s)]
    assert names == [spec.corner_name(spec.check_corner(c, "x")) for c in raw["post_corners"]]
    for c in spec.short_corners(s):
        assert spec.corner_name(c) in names
    for n in ("sf_m40C_1p62V", "ss_m40C_1p62V", "sf_125C_1p62V"):
        assert n in names
    for key, val in (("track", "5ns"), ("track", 11e-9), ("vref", 2.0), ("load_delay", None), ("bogus", 1)):
        t = copy.deepcopy(s)
        if val is None:
            del t["switches"]["flip"][key]
        else:
            t["switches"]["flip"][key] = val
        with pytest.raises(spec.SpecError, match=f"switches.flip.{key}"):
            flip.flip_keys(t)
    t = copy.deepcopy(s)
    t["switches"]["flip"]["post_corners"] = [{"process": "nokit", "temp": 27, "vdd": 1.8}]
    with pytest.raises(spec.SpecError, match="post_corners"):
        flip.flip_keys(t)


def test_post_adapter_maps_by_name(tmp_path):
    ad = flip.post_adapter(CASES / "flip_pex_ports.spice", tmp_path / "ad.spice").read_text()
    assert ".subckt flip_post vin out vref clk vdd vss" in ad
    assert "Xpex vdd vss clk vref vin out frontend_flip" in ad
    # planted fault: a lost port is refused
    bad = tmp_path / "bad.spice"
    bad.write_text((CASES / "flip_pex_ports.spice").read_text().replace(" vref", ""))
    with pytest.raises(RuntimeError):
        flip.post_adapter(bad, tmp_path / "ad2.spice")


@pytest.mark.slow
def test_fast_model_reaches_switch_figure(spec_sizes):
    """With a 1 GHz, 1000 V/us op-amp model (diagnostic) the flip-around bench reads the sampled value
    (>= 65 dB, noiseless; the switch alone gives 72 dB); with a 50 MHz, 50 V/us model it must fall
    below the 54 dB limit: the bench sees the op-amp's recovery."""
    s, _ = spec_sizes
    c = {"process": "tt", "temp": 27.0, "vdd": 1.8}
    jobs = {}
    for g, sr in ((1e9, 1e9), (50e6, 50e6)):
        nm = f"opamp_ideal_{int(g / 1e6)}_{int(sr / 1e6)}"
        p = flip.FDIR / "test" / f"{nm}.spice"
        render("benches/opamp_ideal.spice.j2", out=p, name=nm, gbw=g, sr=sr, a0=1e4)
        nl = flip.netlists(s, nm, p, flip.FDIR / "test" / nm)
        jobs[g] = flip.fft_job(s, c, nl["frontend"], tag=f"test_{nm}", probe=False)
    rr = sim.run_all(list(jobs.values()), quiet=True)
    fast = flip.evaluate(s, rr[jobs[1e9].name])
    slow = flip.evaluate(s, rr[jobs[50e6].name])
    print(fast["sndr_a"], slow["sndr_a"])
    assert fast["sndr_a"] >= 65
    assert slow["sndr_a"] < s["table"]["sndr"]["limit"]


def test_spec_flip_entry_optional_and_unknown_refused():
    import copy
    from fullrate import spec
    s = spec.load()
    assert s["switches"]["flip"]["vref"] == pytest.approx(0.55)
    t = copy.deepcopy(s)
    for k in [k for k in t if k.startswith("_")]:
        t.pop(k)
    del t["switches"]["flip"]
    spec.validate(t)                      # optional: the brief's two switches suffice
    t["switches"]["bogus"] = {"name": "x"}
    with pytest.raises(spec.SpecError):
        spec.validate(t)


def _x_at_edge_deck(s, c, fe, tag):
    """The flipfft deck (noiseless) plus v(x) when the cell's clke has fallen to 90 % of VDD (S4 still on,
    the bottom-plate edge about to start), every period."""
    from fullrate import trackhold as th
    j = flip.fft_job(s, c, fe, tag=tag, probe=False)
    lines = []
    for k in range(s["hold"]["npts"]):
        lines += [f"meas tran x{k} find v(xdut.xth.x) when v(xdut.xth.clke)={0.9 * c['vdd']:.4g} fall={th.N_LEAD + k + 1}",
                  f'echo "RESULT x{k} $&x{k}"']
    text = j.deck.read_text().replace('echo "RESULT done 1"', "\n".join(lines) + '\necho "RESULT done 1"')
    j.deck.write_text(text)
    return j


@pytest.mark.slow
def test_x_held_at_vref_in_track(spec_sizes, fresh_netlists, tmp_path):
    """The bottom-plate edge samples x: with opamp_b at the cold, low-supply corner x must sit at vref
    within 30 mV over the 64 edges (measured 20 mV: S4's Ron times C dvin/dt, linear in the slope, i.e. a
    delay, not distortion). The old cell (x reset through the op-amp by a transmission gate) left it
    0.44 .. 1.24 V; planted fault: S4 never closes (0.83 V)."""
    s, sz = spec_sizes
    c = {"process": "ss", "temp": -40.0, "vdd": 1.62}
    nl = flip.netlists(s, "opamp_b", fresh_netlists["b"], tmp_path / "ok")
    bad = tmp_path / "bad" / "frontend_flip.spice"
    bad.parent.mkdir()
    text = nl["frontend"].read_text()
    assert "Xs4 x clke vref" in text
    bad.write_text(text.replace("Xs4 x clke vref", "Xs4 x vss vref"))
    jobs = {k: _x_at_edge_deck(s, c, p, f"test_x_{k}") for k, p in (("ok", nl["frontend"]), ("bad", bad))}
    rr = sim.run_all(list(jobs.values()), quiet=True)
    dev = {}
    for k, j in jobs.items():
        assert rr[j.name].ok, rr[j.name].error
        x = [rr[j.name].values[f"x{i}"] for i in range(s["hold"]["npts"])]
        dev[k] = max(abs(v - sz["f"]["vref"]) for v in x)
    print(dev)
    assert dev["ok"] < 0.030
    assert dev["bad"] > 0.050


@pytest.mark.slow
def test_phase_gate_catches_late_load(spec_sizes, fresh_netlists, tmp_path):
    """The measured phases of the real cell (opamp_b, tt, noiseless): in order; planted fault: R2 ten
    times longer (the load phase comes after the read instant, or never): the gate names the load's order."""
    s, _ = spec_sizes
    c = {"process": "tt", "temp": 27.0, "vdd": 1.8}
    nl = flip.netlists(s, "opamp_b", fresh_netlists["b"], tmp_path / "ok")
    text = nl["frontend"].read_text()
    r2 = [l for l in text.splitlines() if l.startswith("XR2 ")][0]
    l2 = float(r2.split("l=")[1])
    bad = tmp_path / "bad" / "frontend_flip.spice"
    bad.parent.mkdir()
    bad.write_text(text.replace(r2, r2.replace(f"l={r2.split('l=')[1]}", f"l={10 * l2:g}")))
    jobs = {k: flip.fft_job(s, c, p, tag=f"test_ph_{k}", probe=False) for k, p in (("ok", nl["frontend"]), ("bad", bad))}
    rr = sim.run_all(list(jobs.values()), quiet=True)
    ev = {k: flip.evaluate(s, rr[j.name]) for k, j in jobs.items()}
    print({k: (e.get("sndr_a"), e.get("phase_violations")) for k, e in ev.items()})
    assert ev["ok"]["phase_ok"] is True
    assert ev["bad"]["phase_ok"] is False
    assert any("clkl_r" in v for v in ev["bad"]["phase_violations"])


def test_budget_nodes_found_in_extracted_netlist(tmp_path):
    """x and a are Xch0's plates (top plate x), the phases the gates of S3n, S4, S6n, S7n, S8, S5, whatever
    port order the unit subcells have; th_flip's ports are renamed at the top only (the R network's subnodes
    keep theirs), its internal nets probed inside the instance. Planted fault: no extracted Xch0 is refused."""
    out, nodes = flip.budget_nodes_extracted(CASES / "flip_pex_budget.spice", tmp_path / "named.spice")
    assert nodes == {"x": "xdut.xpex.fb_x", "a": "xdut.xpex.fb_a", "clkb": "xdut.xpex.fb_clkb",
                     "clke": "xdut.xpex.xxth_flip.m1_44_38406#", "ck1": "xdut.xpex.xxth_flip.m1_44_35412#",
                     "clkl": "xdut.xpex.xxth_flip.m1_5_5#", "nov": "xdut.xpex.xxth_flip.m1_6_6#",
                     "s5g": "xdut.xpex.xxth_flip.m1_1188_38406#"}
    text = out.read_text()
    assert "Xxth_flip vin inp inn opo out vref clk vdd vss fb_clkb fb_a\n+ fb_x th_flip" in text
    assert "C1 fb_x vss 0.5f" in text and "R1 fb_a xth_flip/m1_91_23084#.n1 2.0" in text
    bad = tmp_path / "bad.spice"
    bad.write_text((CASES / "flip_pex_budget.spice").read_text().replace("Xhold_Xch0_0_0", "Xhold_Xcb0_0_0"))
    with pytest.raises(RuntimeError, match="Xch0"):
        flip.budget_nodes_extracted(bad, tmp_path / "named2.spice")


def test_budget_terms_recover_planted_errors(spec_sizes):
    """Synthetic node voltages with a known error in one term at a time: the step that carries it is the
    one whose added error equals it (within 0.5 dB), the others add nothing; the terms are cumulative, so
    a swapped sign or a missing term shows."""
    import numpy as np
    s, _ = spec_sizes
    n, cyc = s["hold"]["npts"], s["hold"]["cycles"]
    k = np.arange(n)
    sig = 0.4 * np.sin(2 * np.pi * cyc * k / n + 0.3)
    err = 0.4e-3 * np.sin(3 * 2 * np.pi * cyc * k / n)       # -60 dB against the signal
    want = 20 * np.log10(0.4 / 0.4e-3)
    for term in ("sq", "a", "out"):
        v = {}
        x0 = 0.55
        q = err if term == "sq" else 0 * err
        xr = x0 + (err if term == "a" else 0 * err)
        for i in range(n):
            v[f"bsx_{i}"], v[f"bsa_{i}"] = x0, x0 + sig[i]
            for lab, _ in flip.READS:
                v[f"brx{lab}_{i}"] = xr[i]
                v[f"bra{lab}_{i}"] = xr[i] + sig[i] + q[i]
                v[f"o{lab}_{i}"] = v[f"bra{lab}_{i}"] + (err[i] if term == "out" else 0.0)
        b = flip.budget_eval(s, v)
        assert b["s"] > 200                                     # the sampled charge is exact here
        for t2 in ("sq", "a", "out"):
            got = b[f"add_{t2}_a"]
            if t2 == term:
                assert got == pytest.approx(want, abs=0.5), (term, b)
            else:
                assert got is None or got > want + 20, (term, t2, b)
    assert flip.added_db(60.0, 60.0) is None
    assert flip.added_db(57.0, 60.0) == pytest.approx(60.0, abs=0.05)
