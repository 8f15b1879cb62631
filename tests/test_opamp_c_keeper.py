"""(c)'s slew keeper (design-log 22): the relation D.indirect_slew_sink, the sizing that carries it
(fullrate/sizing.py size_c, spec design.c.k_slew) and the cell lines it adds. Each check is shown to fail
on a planted fault."""
import copy
import math
import re

import pytest
from pytest import approx

from fullrate import design as D
from fullrate import devices, netlist, sizing
from fullrate import spec as S


def check_slew_sink_numbers():
    # Cc 0.5 pF, CL 2 pF, I_out 250 uA: SR = 250u / 2.5p = 100 V/us, Icc = 0.5p * 100 V/us = 50 uA;
    # M5 sinks 40 uA at the end of the slew -> 10 uA more are needed at nc
    assert D.indirect_slew_sink(0.5e-12, 2e-12, 250e-6, 40e-6) == approx(10e-6)
    # no keeper needed when M5 already sinks more than Cc SR
    assert D.indirect_slew_sink(0.5e-12, 2e-12, 250e-6, 60e-6) == approx(-10e-6)
    # Icc = Cc I_out/(CL + Cc) rises with Cc (more of the output current goes through Cc)
    assert D.indirect_slew_sink(1e-12, 2e-12, 300e-6, 0.0) == approx(100e-6)


def test_slew_sink_numbers():
    check_slew_sink_numbers()


SINK_FAULTS = {
    "Cc current from CL alone": lambda cc, cl, i_out, i_sink: cc * i_out / cl - i_sink,
    "sign of the sink": lambda cc, cl, i_out, i_sink: cc * i_out / (cl + cc) + i_sink,
    "slew from Cc alone (internal)": lambda cc, cl, i_out, i_sink: i_out - i_sink,
}


@pytest.mark.parametrize("fault", sorted(SINK_FAULTS))
def test_slew_sink_planted_fault(fault, monkeypatch):
    monkeypatch.setattr(D, "indirect_slew_sink", SINK_FAULTS[fault])
    with pytest.raises(AssertionError):
        check_slew_sink_numbers()


@pytest.fixture(scope="module")
def sized():
    s = S.load()
    dev = devices.characterise(s, only_tt=True, quiet=True)
    return s, dev, sizing.size_opamp(s, dev, "c")


def check_keeper(s, sz):
    dv, h = sz["devices"], sz["hand"]
    dc = s["design"]["c"]
    i1, cc, cl, i_out = h["i_d1"], h["c_cc"], s["load"]["cl"], h["i_out"]
    ix = dc["k_slew"] * D.indirect_slew_sink(cc, cl, i_out, i1)
    assert ix > 0 and h["c_ix"] == approx(ix)
    r = ix / h["i_unit"]
    # exact-ratio copies at the length of their reference: MKN of MB1 (vbn), MKP of MB4 (vbp)
    assert dv["MKN"]["l"] == dv["MB1"]["l"] and dv["MKP"]["l"] == dv["MB4"]["l"]
    assert dv["MKN"]["w"] == approx(r * dv["MB1"]["w"], abs=0.01 * dv["MKN"]["nf"] + 1e-9)
    assert dv["MKP"]["w"] == approx(r * dv["MB4"]["w"], abs=0.01 * dv["MKP"]["nf"] + 1e-9)
    # M5C carries i1 + Ix, M4C i1 at the same current density (same Vgs: n4s = nc)
    assert dv["M5C"]["w"] / dv["M4C"]["w"] == approx((i1 + ix) / i1, rel=0.02)


def test_keeper_sizing(sized):
    s, _, sz = sized
    check_keeper(s, sz)


def test_keeper_sizing_planted_faults(sized, monkeypatch):
    s, dev, sz = sized
    # a keeper at the wrong ratio (MKP twice MKN's current) is caught
    bad = copy.deepcopy(sz)
    bad["devices"]["MKP"]["w"] *= 2
    with pytest.raises(AssertionError):
        check_keeper(s, bad)
    # M4C at M5C's width (the mirror's Vds no longer matched) is caught
    bad = copy.deepcopy(sz)
    bad["devices"]["M4C"] = dict(bad["devices"]["M5C"])
    with pytest.raises(AssertionError):
        check_keeper(s, bad)
    # a relation that asks for no keeper gives no MKN/MKP, and the check fails
    monkeypatch.setattr(D, "indirect_slew_sink", lambda cc, cl, i_out, i_sink: -1.0)
    sz0 = sizing.size_opamp(s, dev, "c")
    assert "MKN" not in sz0["devices"] and "MKP" not in sz0["devices"]
    with pytest.raises((AssertionError, KeyError)):
        check_keeper(s, sz0)


def keeper_lines(text: str) -> dict:
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^X(MK[NP]) (\S+ \S+ \S+ \S+)", text, re.M)}


def render_c(s, sz, path):
    netlist.render("cells/opamp_c.spice.j2", path, dev=sz["devices"], nmos=s["design"]["nmos"],
                   pmos=s["design"]["pmos"], title="c", spec_hash="test", seed=s["seed"])
    return path.read_text()


def test_cell_has_keeper_nets(sized, tmp_path):
    s, _, sz = sized
    text = render_c(s, sz, tmp_path / "c.spice")
    k = keeper_lines(text)
    assert k["MKP"] == ["n5", "vbp", "vdd", "vdd"] and k["MKN"] == ["nc", "vbn", "vss", "vss"]
    # planted fault: without design.c.k_slew the cell has no keeper lines
    s2 = copy.deepcopy(s)
    s2["design"]["c"].pop("k_slew")
    dev = devices.characterise(s, only_tt=True, quiet=True)
    sz2 = sizing.size_opamp(s2, dev, "c")
    text2 = render_c(s2, sz2, tmp_path / "c0.spice")
    assert keeper_lines(text2) == {}


def test_spec_rejects_bad_keeper_keys():
    raw = {k: v for k, v in S.load().items() if not k.startswith("_")}
    for key, val in (("k_slew", -0.4), ("l_bias_mirror", 0), ("power_budget", "x"), ("l_bias_nmos", -2.0),
                     ("l_bias_nmos", "long")):
        bad = copy.deepcopy(raw)
        bad["design"]["c"][key] = val
        with pytest.raises(S.SpecError) as e:
            S.validate(bad)
        assert f"design.c.{key}" in str(e.value)


# ------------------------------------------------------------------ the relation against simulation
# The rising 0.5 V step of the unity-gain buffer (as benches/step.spice.j2: vcm_bench -/+ 0.25 V, 2 pF) at
# sf/-40 C/1.62 V, the corner where (c) settled slowest (design-log 20): the current Cc carries while the
# output slews (Cc x max dV/dt) is held against the relation's Cc I_out/(CL + Cc) (hand currents, tt: the
# ratio only, since every current scales with the bias unit), and the cascode's least current during the
# slew against the keeper's Ix at that corner.
_DECK = """* keeper check: rising step, unity gain, {cl} F
{lib}
{counts}
.temp -40
.include {netlist}
.option reltol=1e-5 vntol=1e-7 abstol=1e-13
vdd vdd 0 1.62
vss vss 0 0
vin inp 0 pwl(0 {lo} 5n {lo} 5.05n {hi})
xdut inp out out vdd vss opamp_c
cl out 0 {cl}
.control
stop after {budget}
save v(out) @m.xdut.xm5c.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[id]
tran 20p 40n 0 20p
let tran_points = length(time)
echo "RESULT tran_points $&tran_points"
let i5c = @m.xdut.xm5c.msky130_fd_pr__nfet_01v8[id]
let i5 = @m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran t10 when v(out)={v10} rise=1
meas tran t90 when v(out)={v90} rise=1
let srmax = 0.4/(t90 - t10)
meas tran i5c_min min i5c from=6n to=30n
meas tran i5c_q find i5c at=4n
meas tran i5_q find i5 at=4n
echo "RESULT srmax $&srmax"
echo "RESULT i5c_min $&i5c_min"
echo "RESULT i5c_q $&i5c_q"
echo "RESULT i5_q $&i5_q"
echo "RESULT done 1"
.endc
.end
"""


def _slew_run(s, sz, d):
    from fullrate import sim
    from fullrate.benches import bench_vcm
    d = sim.prepare_dir(d)
    nl = d / "opamp_c.spice"
    render_c(s, sz, nl)
    vcm = bench_vcm(s, "c")
    deck = d / "keeper.spice"
    budget = sim.tran_budget(40e-9, 20e-12)     # the deck's tran: 40 ns at a 20 ps maximum step
    deck.write_text(_DECK.format(cl=s["load"]["cl"], lib=sim.lib_line("sf"), counts=sim.COUNTS, netlist=nl.name,
                                 lo=vcm - 0.25, hi=vcm + 0.25, v10=vcm - 0.2, v90=vcm + 0.2, budget=budget))
    r = sim.run_one(sim.Job("keeper", deck, budget))
    assert r.ok, r.error
    return r.values


def check_slew_against_sim(s, sz, v):
    h = sz["hand"]
    cc, cl, i_out, i1 = h["c_cc"], s["load"]["cl"], h["i_out"], h["i_d1"]
    icc_rel = cc * i_out / (cl + cc)            # A at the hand (tt) currents
    icc_sim = cc * v["srmax"]                   # A, Cc times the 10-90 % output slope
    # the relation's Icc over M5's quiescent sink, against the simulated ratio (both scale with the unit)
    assert icc_sim / v["i5_q"] == approx(icc_rel / i1, rel=0.35)
    # the keeper holds the cascode on through the slew: its least current stays above a quarter of Ix there
    # (measured 0.39 Ix at the kept sizing, k_slew 0.4 < 1: the condition is met only in part; without the
    # keeper the cascode cuts off, below 0.02 of that Ix)
    ix_corner = h["c_ix"] * v["i5_q"] / i1
    assert v["i5c_min"] > 0.25 * ix_corner


def test_keeper_holds_cascode_in_simulation(sized, tmp_path):
    s, _, sz = sized
    v = _slew_run(s, sz, tmp_path / "k")
    check_slew_against_sim(s, sz, v)
    # planted fault: the same cell without its keeper (MKN, MKP removed, M4C = M5C as before): the cascode
    # cuts off during the slew and the check fails
    bad = copy.deepcopy(sz)
    for k in ("MKN", "MKP"):
        bad["devices"].pop(k)
    bad["devices"]["M5C"] = dict(bad["devices"]["M4C"])
    v0 = _slew_run(s, bad, tmp_path / "k0")
    assert v0["i5c_min"] < 0.2 * v["i5c_min"]
    with pytest.raises(AssertionError):
        check_slew_against_sim(s, bad, v0)


# ------------------------------------------------------------------ the beta multiplier's NMOS length
# design.c.l_bias_nmos (design-log 29): MB1/MB2 at that length with the W/L the sizing gives at design.l_bias,
# MB2 four units of MB1, and MKN (the keeper's sink) still an exact-ratio copy of MB1 at MB1's length.
def check_bias_nmos(s, sz, sz_ref):
    dv, ref = sz["devices"], sz_ref["devices"]
    lbn = float(s["design"]["c"]["l_bias_nmos"])
    assert dv["MB1"]["l"] == lbn and ref["MB1"]["l"] == float(s["design"]["l_bias"])
    assert dv["MB1"]["w"] / dv["MB1"]["l"] == approx(ref["MB1"]["w"] / ref["MB1"]["l"], rel=0.01)
    assert {k: v for k, v in dv["MB2"].items() if k != "m"} == {k: v for k, v in dv["MB1"].items() if k != "m"}
    assert dv["MB2"]["m"] == ref["MB2"]["m"] == 4
    assert dv["MKN"]["l"] == dv["MB1"]["l"]
    assert dv["MKN"]["w"] / dv["MB1"]["w"] == approx(ref["MKN"]["w"] / ref["MB1"]["w"], rel=0.03)


@pytest.fixture(scope="module")
def sized_bias_nmos(sized):
    s, dev, sz = sized
    s2 = copy.deepcopy(s)
    s2["design"]["c"]["l_bias_nmos"] = 2.0
    s0 = copy.deepcopy(s)
    s0["design"]["c"].pop("l_bias_nmos", None)
    return s2, sizing.size_opamp(s2, dev, "c"), sizing.size_opamp(s0, dev, "c")


def test_bias_nmos_length(sized_bias_nmos, tmp_path):
    s, sz, ref = sized_bias_nmos
    check_bias_nmos(s, sz, ref)
    text = render_c(s, sz, tmp_path / "c.spice")
    for name in ("MB1", "MB2", "MKN"):
        assert re.search(rf"^X{name} .* l=2 ", text, re.M), name


def test_bias_nmos_length_planted_faults(sized_bias_nmos):
    s, sz, ref = sized_bias_nmos
    # MKN left at the old length (a copy across lengths: design-log 22) is caught
    bad = copy.deepcopy(sz)
    bad["devices"]["MKN"]["l"] = ref["devices"]["MKN"]["l"]
    with pytest.raises(AssertionError):
        check_bias_nmos(s, bad, ref)
    # MB1 lengthened at the same W (the W/L, so the bias current's relation, changed) is caught
    bad = copy.deepcopy(sz)
    bad["devices"]["MB1"]["w"] = ref["devices"]["MB1"]["w"]
    with pytest.raises(AssertionError):
        check_bias_nmos(s, bad, ref)
    # MB2 not following MB1 is caught
    bad = copy.deepcopy(sz)
    bad["devices"]["MB2"] = dict(ref["devices"]["MB2"])
    with pytest.raises(AssertionError):
        check_bias_nmos(s, bad, ref)
    # the sizing without the key leaves MB1 at design.l_bias: the check fails on it
    with pytest.raises(AssertionError):
        check_bias_nmos(s, ref, ref)


def check_pair_fingers(s, sz, ref):
    """design.c.w_finger_input (design-log 33c): M1/M2 in fours of fingers no wider than the key, wider than
    the default FINGER_MAX (the key acts), the pair's total W and L as without the key (same gm/Id, offset
    area); every other device of (c) unchanged."""
    wmax = float(s["design"]["c"]["w_finger_input"])
    m1, r1 = sz["devices"]["M1"], ref["devices"]["M1"]
    assert sz["devices"]["M2"] == m1
    assert m1["nf"] % 4 == 0 and m1["w"] / m1["nf"] <= wmax + 1e-9
    assert m1["w"] / m1["nf"] > sizing.FINGER_MAX
    assert m1["w"] == approx(r1["w"], rel=2e-3) and m1["l"] == r1["l"]
    for k, v in ref["devices"].items():
        if k not in ("M1", "M2"):
            assert sz["devices"][k] == v, k


@pytest.fixture(scope="module")
def sized_pair_fingers():
    s = S.load()
    assert "w_finger_input" in s["design"]["c"]      # the committed spec carries it
    dev = devices.characterise(s, only_tt=True, quiet=True)
    raw = {k: v for k, v in s.items() if not k.startswith("_")}
    nok = copy.deepcopy(raw)
    nok["design"]["c"].pop("w_finger_input")
    nok = S.validate(nok)
    return s, sizing.size_opamp(s, dev, "c"), sizing.size_opamp(nok, dev, "c")


def test_pair_finger_width_c(sized_pair_fingers):
    check_pair_fingers(*sized_pair_fingers)


def test_pair_finger_width_c_planted_faults(sized_pair_fingers):
    s, sz, ref = sized_pair_fingers
    # the sizing without the key (28 fingers of 4.5 um) is caught
    with pytest.raises(AssertionError):
        check_pair_fingers(s, ref, ref)
    # fingers wider than the key are caught
    bad = copy.deepcopy(sz)
    bad["devices"]["M1"]["nf"] = 8
    with pytest.raises(AssertionError):
        check_pair_fingers(s, bad, ref)
    # a finger count out of fours (the 2x2 common centroid) is caught
    bad = copy.deepcopy(sz)
    bad["devices"]["M1"]["nf"] = 18
    bad["devices"]["M2"] = bad["devices"]["M1"]
    with pytest.raises(AssertionError):
        check_pair_fingers(s, bad, ref)
    # a key that also moved another device is caught
    bad = copy.deepcopy(sz)
    bad["devices"]["M6"] = dict(bad["devices"]["M6"], nf=bad["devices"]["M6"]["nf"] * 2)
    with pytest.raises(AssertionError):
        check_pair_fingers(s, bad, ref)
    # a zero or negative finger width is refused by the spec check
    raw = {k: v for k, v in s.items() if not k.startswith("_")}
    for v in (0, -10):
        b = copy.deepcopy(raw)
        b["design"]["c"]["w_finger_input"] = v
        with pytest.raises(S.SpecError) as e:
            S.validate(b)
        assert "design.c.w_finger_input" in str(e.value)
