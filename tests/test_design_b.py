"""design.b, (b)'s own keys over design.ab (issue 15, design-log 31-33): they reach (b)'s sizing alone. Runs the
sizing (tt device data and the M8/RB calibration decks, from their hash-keyed caches under build/)."""
import copy

import pytest

from fullrate import spec as S


@pytest.fixture(scope="module")
def sp():
    return S.load()


def test_design_b_keys_size_b_alone(sp):
    """design.b's l_rz and w_finger_input (design-log 31, 32) reach (b)'s sizing only: M8 and its tracking
    diode MB6 at l_rz (same L: Vov8 = Vov(MB6)), the pair's fingers no wider than w_finger_input in fours;
    (a)'s devices do not move with design.b. Planted faults: a negative l_rz, a zero finger width."""
    from fullrate import devices, sizing
    db = S.design_for(sp, "b")
    assert "l_rz" in db and "w_finger_input" in db      # the committed spec carries them
    dev = devices.characterise(sp, only_tt=True, quiet=True)
    b = sizing.size_opamp(sp, dev, "b")["devices"]
    assert b["M8"]["l"] == b["MB6"]["l"] == db["l_rz"]
    m1 = b["M1"]
    assert m1["nf"] % 4 == 0 and m1["w"] / m1["nf"] <= db["w_finger_input"] + 1e-9
    assert m1["w"] / m1["nf"] > sizing.FINGER_MAX        # wider than the default: the key acts
    raw = {k: v for k, v in sp.items() if not k.startswith("_")}
    nob = copy.deepcopy(raw)
    nob["design"].pop("b", None)
    S.validate(nob)
    assert sizing.size_opamp(nob, dev, "a")["devices"] == sizing.size_opamp(sp, dev, "a")["devices"]
    for over, msg in (({"l_rz": -0.5}, "design.l_rz"), ({"w_finger_input": 0}, "design.w_finger_input")):
        bad = copy.deepcopy(raw)
        bad["design"]["b"] = over
        with pytest.raises(S.SpecError) as e:
            S.validate(bad)
        assert msg in str(e.value)
