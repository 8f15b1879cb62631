"""The planted-fault harness (fullrate/faults.py): its cheap simulation faults at tt on the generated
opamp_b (Cc cut to a third -> PM row, M1 mis-sized -> systematic offset), and its verdict logic: a fault
that changes nothing, or a check without a result, is NOT CAUGHT.

The layout faults' mechanisms (verify.fault_ops / plant_fault) are tested on the OTA fixture in
tests/test_layout_faults.py, the Cc cut on the frozen case in tests/test_benches.py and the bootstrap
capacitor in tests/test_trackhold.py; `make faults` runs them all on the central block.
"""
import shutil

import pytest

from fullrate import faults as F
from fullrate import sim
from fullrate import spec as S

TTN = S.corner_name(F.TT)
NET = "XM1 n4 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=81.54 l=1 nf=18 m=1\n" \
      "XCC ncc out sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15 m=1\n"


def test_copies_change_one_line_only():
    t, how = F.scale_cc(NET, 1 / 3)
    assert "w=5.71667 l=17.15 m=1" in t and "w=81.54" in t          # m=1: the width is cut
    t3, _ = F.scale_cc(NET, 3)
    assert "l=17.15 m=3" in t3
    back, how = F.scale_cc(t3, 1 / 3)                                 # m=3 -> m=1 exactly
    assert back == NET and "m 3 -> 1" in how
    w, _ = F.scale_width(NET, "XM1", 1.5)
    assert "w=122.31 l=1 nf=18" in w and "w=17.15" in w
    with pytest.raises(ValueError):
        F.scale_width(NET, "XM9", 1.5)


def _res(tag, bench, **vals):
    name = f"{tag}|opamp_b {TTN} {bench}"
    return name, sim.Result(name, True, {**vals, "done": 1.0})


def test_verdict_needs_fail_on_fault_and_pass_on_clean():
    spec = S.load()
    v = {"m1_wide": (None, None, "x")}
    same = dict([_res("clean", "offset", offset_sys=0.1), _res("m1_wide", "offset", offset_sys=0.1)])
    assert not F.judge_offset(spec, same, v)["caught"]                 # a fault that changes nothing
    both_bad = dict([_res("clean", "offset", offset_sys=5.0), _res("m1_wide", "offset", offset_sys=-20.0)])
    assert not F.judge_offset(spec, both_bad, v)["caught"]             # the clean copy must pass
    missing = dict([_res("clean", "offset", offset_sys=0.1), _res("m1_wide", "offset")])
    r = F.judge_offset(spec, missing, v)
    assert not r["caught"] and r["fault_pass"] is None                 # no figure is no catch
    good = dict([_res("clean", "offset", offset_sys=0.1), _res("m1_wide", "offset", offset_sys=-20.0)])
    assert F.judge_offset(spec, good, v)["caught"]


@pytest.fixture(scope="module")
def verdicts(tmp_path_factory):
    if not shutil.which(sim.NGSPICE):
        pytest.fail("tool missing: ngspice")
    out = tmp_path_factory.mktemp("faults")
    mp = pytest.MonkeyPatch()
    mp.setattr(F, "OUT", out)            # every copy and deck under the test's folder
    try:
        yield F.run(S.load(), ["cc_third", "m1_wide"], quiet=True)
    finally:
        mp.undo()


def test_cc_cut_fails_pm(verdicts):
    v = verdicts["cc_third"]
    print(v)
    assert v["caught"], v
    assert v["clean"] >= 60 > v["faulted"]


def test_missized_input_device_fails_offset(verdicts):
    v = verdicts["m1_wide"]
    print(v)
    assert v["caught"], v
    assert abs(v["clean"]) <= 2.0 < abs(v["faulted"])
