"""kT/C: the held source (TRRANDOM) sized from .noise gives held samples whose spread matches the .noise
integral (and kT/C) on a static case; with the source removed (planted fault) the check FAILS."""
import pytest

from fullrate import trackhold as th

pytestmark = pytest.mark.slow

def test_verdict_logic():
    assert th.ktc_verdict(60e-6, 58e-6, 64e-6)["verdict"] == "PASS"
    assert th.ktc_verdict(2e-6, 58e-6, 64e-6)["verdict"] == "FAIL"
    assert th.ktc_verdict(80e-6, 58e-6, 64e-6)["verdict"] == "FAIL"

@pytest.mark.parametrize("noise,expect", [(True, "PASS"), (False, "FAIL")], ids=["noise_on", "noise_removed"])
def test_static_ktc(sized, noise, expect):
    s, sz = sized
    r = th.ktc_static(s, sz, "bootstrap", noise=noise, n=256)
    print(r)
    assert r["verdict"] == expect, r
