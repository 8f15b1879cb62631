"""Device characterisation: tt 27 C figures are physically sane, and a broken deck is reported by name."""
import copy
import shutil

import pytest

from fullrate import BUILD, ROOT, devices, sim


SPEC = devices.load_spec()
LS = [devices._lkey(l) for l in devices.lengths(SPEC)]
L, LB = LS[0], LS[-1]          # shortest and longest characterised length (COMPARE_L makes them differ)


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    d = devices.characterise(SPEC, force=True, only_tt=True, build=tmp_path_factory.mktemp("dev"), quiet=True)
    assert list(d) == ["tt_27"]
    return d["tt_27"]


def test_keys(tt):
    assert L != LB
    assert set(tt) == {f"{t}_L{l}" for t in "np" for l in LS}
    for l in (SPEC["design"]["l"], SPEC["design"]["l_bias"]):
        assert f"n_L{devices._lkey(l)}" in tt and f"p_L{devices._lkey(l)}" in tt


def test_thresholds(tt):
    for l in LS:
        assert 0.5 < tt[f"n_L{l}"]["vth"] < 0.8
        assert 0.3 < tt[f"p_L{l}"]["vth"] < 0.6      # lvt pfet, magnitude


def test_kp_and_square_law(tt):
    for l in LS:
        n, p = tt[f"n_L{l}"], tt[f"p_L{l}"]
        assert 50e-6 < n["kp"] < 1e-3 and 10e-6 < p["kp"] < 500e-6
        assert n["kp"] > p["kp"]
        assert n["kp"] == n["kp_vov"]["0.2"]
        # short channel and moderate inversion: apparent KP falls as Vov grows, gm/Id too
        for dv in (n, p):
            assert dv["kp_vov"]["0.1"] > dv["kp_vov"]["0.2"] > dv["kp_vov"]["0.3"]
            assert dv["gm_id"]["0.1"] > dv["gm_id"]["0.2"] > dv["gm_id"]["0.3"] > 2 / 0.3 * 0.8
            assert 0.05 < dv["vdsat"] < 0.4


def test_lambda_falls_with_length(tt):
    # lambda ~ 1/L: the sanity ceiling is lambda * L < 0.5 um/V (1 /V at 0.5 um, as first written when
    # 0.5 um was the shortest length; M6 at 0.35 um now measures 1.13 /V, within 1.43)
    for t in "np":
        short, long_ = tt[f"{t}_L{L}"], tt[f"{t}_L{LB}"]
        for k in ("lambda", "lambda_2pt"):
            assert 0 < long_[k] < short[k]
            assert short[k] * short["l"] * 1e6 < 0.5 and long_[k] * long_["l"] * 1e6 < 0.5


def test_capacitances(tt):
    for dv in tt.values():
        assert dv["cgs_per_um"] > 0 and dv["cgd_per_um"] > 0 and dv["cdb_per_um"] > 0
        assert dv["cgd_per_um"] < dv["cgs_per_um"] < dv["cgg_per_um"]
        # gate cap per um of W roughly Cox*L: 2..15 fF/um^2 times L
        area = dv["l"] * 1e6
        assert 1e-15 * area < dv["cgg_per_um"] < 15e-15 * area
    assert tt[f"n_L{LB}"]["cgs_per_um"] > tt[f"n_L{L}"]["cgs_per_um"]


def test_cache_key_follows_design():
    c = devices.corner_list(SPEC, only_tt=True)
    k0 = devices._cache_key(SPEC, c, devices.TEMPLATE)
    s2 = copy.deepcopy(SPEC)
    s2["design"]["l"] = 0.7
    assert devices._cache_key(s2, c, devices.TEMPLATE) != k0
    assert devices._cache_key(SPEC, devices.corner_list(SPEC), devices.TEMPLATE) != k0


def _planted(tmp_path, old, new):
    """A copy of the real template with one planted fault, in this worker's run folder (conftest);
    render() wants a repo-relative path."""
    d = BUILD / "devices" / "planted"
    d.mkdir(parents=True, exist_ok=True)
    text = (ROOT / devices.TEMPLATE).read_text()
    assert old in text
    p = d / f"{tmp_path.name}.spice.j2"
    p.write_text(text.replace(old, new))
    return str(p.relative_to(ROOT))


def test_wrong_vector_name_is_reported(tmp_path):
    tpl = _planted(tmp_path, '["vth", "id", "gm", "gds", "vdsat"]', '["vth", "id", "gmx", "gds", "vdsat"]')
    with pytest.raises(devices.DeviceCharError, match=r"devsweep_tt_27.*gm"):
        devices.characterise(SPEC, force=True, only_tt=True, template=tpl, build=tmp_path, quiet=True)


def test_missing_done_is_reported(tmp_path):
    tpl = _planted(tmp_path, 'echo "RESULT done 1"', 'echo "RESULT finished 1"')
    with pytest.raises(devices.DeviceCharError, match=r"deck devsweep_tt_27: .*done"):
        devices.characterise(SPEC, force=True, only_tt=True, template=tpl, build=tmp_path, quiet=True)


def test_unknown_device_is_reported(tmp_path):
    s = copy.deepcopy(SPEC)
    s["design"]["pmos"] = "sky130_fd_pr__pfet_01v8_nosuch"
    with pytest.raises(devices.DeviceCharError, match=r"deck devsweep_tt_27"):
        devices.characterise(s, force=True, only_tt=True, build=tmp_path, quiet=True)
