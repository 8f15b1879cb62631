"""Flip-around hold: the cell holds only kit devices, the sampling order is bottom-plate first, the
post-layout adapter maps ports by name, and (slow) the bench reaches the switch's own figure with a fast
op-amp model."""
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
    # the NOR of not-clkb and S8's gate), the flip gate S3, the load gate
    # S7 and the load precharge S6
    th_text = nl["th"].read_text()
    for dev in ("Xmsw a g vin", "Xch0 x a", "Xs4 x clke vref", "Xs2 inn clke opo", "Xs9n vin clke inp",
                "Xs9p vin ckne inp", "Xs10 inp ckne vref", "Xs8 inn nov vref", "Xno1n nov clke vss",
                "Xno2n nov clkb vss", "Xs5 x s5g inn", "Xn5n1 s5g ckbn vss", "Xn5n2 s5g nov vss", "Xs3n a clkb opo", "Xs3p a ckbn opo",
                "Xs7n opo clkb out", "Xs7p opo ckbn out", "Xs6n vin clk out", "Xs6p vin ckn out"):
        assert dev in th_text, dev
    # the gates at the vref node are low-Vth NMOS (a transmission gate there barely conducts at 1.62 V, -40 C)
    for g in ("Xs4", "Xs2", "Xs5", "Xs8", "Xs10"):
        assert any(l.startswith(g + " ") and "nfet_01v8_lvt" in l for l in th_text.splitlines()), g
    fe = nl["frontend"].read_text()
    assert "Xop inp inn opo vdd vss opamp_x" in fe and "Xth vin inp inn opo out vref clk clke clkb vdd vss th_flip" in fe


def test_ideal_element_is_caught(spec_sizes, tmp_path):
    """Planted fault: an ideal capacitor and a VCVS inside the block are reported."""
    s, sz = spec_sizes
    text = render("cells/th_flip.spice.j2", p=sz["p"], f=sz["f"])
    bad = text.replace(".ends th_flip", "Cpar x vss 10f\nEfix out 0 a 0 1\n.ends th_flip")
    assert flip.ideal_elements(bad) == ["Cpar x vss 10f", "Efix out 0 a 0 1"]


def test_netlist_deterministic(spec_sizes, tmp_path):
    s, _ = spec_sizes
    op = ROOT / "tests" / "cases" / "flip_pex_ports.spice"
    a = flip.netlists(s, "frontend_flip", op, tmp_path / "a")
    b = flip.netlists(s, "frontend_flip", op, tmp_path / "b")
    assert a["th"].read_bytes() == b["th"].read_bytes()


def test_clock_order_bottom_plate_first(spec_sizes):
    s, _ = spec_sizes
    c = flip.clock_order(s)
    assert c["ok"] and c["clke_fall"] < c["clk_fall"] < c["clkb_rise"]
    # planted faults: no advance (top-plate sampling), and the reset opening after the switch
    assert not flip.clock_order(s, adv=0.0)["ok"]
    assert not flip.clock_order(s, adv=-0.4e-9)["ok"]


def test_post_adapter_maps_by_name(tmp_path):
    ad = flip.post_adapter(CASES / "flip_pex_ports.spice", tmp_path / "ad.spice").read_text()
    assert ".subckt flip_post vin out vref clk clke clkb vdd vss" in ad
    assert "Xpex vdd vss clk clkb clke vref vin out frontend_flip" in ad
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
    assert s["switches"]["flip"]["vref"] == pytest.approx(0.70)
    t = copy.deepcopy(s)
    for k in [k for k in t if k.startswith("_")]:
        t.pop(k)
    del t["switches"]["flip"]
    spec.validate(t)                      # optional: the brief's two switches suffice
    t["switches"]["bogus"] = {"name": "x"}
    with pytest.raises(spec.SpecError):
        spec.validate(t)


def _x_at_edge_deck(s, c, fe, tag):
    """The flipfft deck (noiseless) plus v(x) 50 ps before clke starts to fall, every period."""
    from fullrate import trackhold as th
    j = flip.fft_job(s, c, fe, tag=tag, probe=False)
    T, clk, _, _ = th._timing(s, c["vdd"], complement=False)
    t_edge = clk["td"] + clk["tr"] + clk["pw"] - flip.ADV - 50e-12
    lines = []
    for k in range(s["hold"]["npts"]):
        lines += [f"meas tran x{k} find v(xdut.xth.x) at={(th.N_LEAD + k) * T + t_edge:.10g}",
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
