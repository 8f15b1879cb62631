"""Track-and-hold layout: th_tgate (the cheaper cell) built from its rendered netlist is DRC-clean on
both decks, LVS-clean with properties and guard-ringed; cutting the hold capacitor's top-plate stub
(vhold) fails LVS, and the generator refuses a MIM unit above the kit's maximum."""
import json
import shutil
from pathlib import Path

import pytest

from fullrate import BUILD, layout, verify
from fullrate import trackhold as th
from fullrate.spec import load

WORK = BUILD / "tests" / "th_layout"



@pytest.fixture(scope="module")
def netlist():
    p = th.size_switches(load())["tgate"]
    return th.render_cell("tgate", p, WORK / "th_tgate.spice")


@pytest.fixture(scope="module")
def clean(netlist):
    return verify.build_cell("th_tgate", netlist, out=WORK / "clean", pex=False)


def test_th_tgate_clean(clean):
    assert clean["drc_magic"]["count"] == 0, clean["drc_magic"]
    assert clean["drc_klayout"]["count"] == 0, clean["drc_klayout"]
    assert clean["lvs"]["match_uniquely"] and not clean["lvs"]["property_errors"], clean["lvs"]
    assert clean["guardring"]["ok"] and set(clean["guardring"]["groups"]) == {"nsw", "psw"}
    assert clean["lef"]["ok"] and clean["ok"]


def test_hold_cap_top_plate_open_fails_lvs(clean, netlist):
    info = json.loads((Path(clean["dir"]) / "layout.json").read_text())
    assert len(info["routes"]["vhold"]["bridges"]) == 1  # Ch's top plate (c1) is the only MIM pin on vhold
    d = verify.plant_fault(Path(clean["dir"]), WORK / "cap_open", "th_tgate",
                           verify.fault_ops(info, "cap_open", "vhold"))
    r = verify.lvs(d, "th_tgate", netlist)
    assert not r["ok"] and not r["match_uniquely"], r
    assert verify.drc_magic(d, "th_tgate")["ok"]  # a legal layout: only LVS sees the floating plate


def test_mim_unit_above_kit_maximum_refused():
    dev = layout.Device("Xch0", "sky130_fd_pr__cap_mim_m3_1", ["vhold", "vss"], {"w": 31.0, "l": 31.0})
    with pytest.raises(ValueError, match="maximum"):
        layout.unit_type_for(dev, 1)


@pytest.mark.slow
def test_frontend_tgate_assembly_lvs_and_open_feedback():
    """The assembled front end (th_tgate + op-amp as subcells) is DRC- and hierarchically LVS-clean;
    cutting the metal4 wire that feeds out back to the op-amp's inn makes the hierarchical LVS fail."""
    from fullrate import flow
    flow.design(load())      # the op-amp netlist the front end instantiates (build/netlists), as `make` writes it
    st = verify.build_frontend("tgate", out=WORK / "fe", pex=False)
    assert st["drc_magic"]["count"] == 0 and st["drc_klayout"]["count"] == 0, st
    assert st["lvs"]["ok"], st["lvs"]
    assert {"th_tgate", "opamp_b", "frontend_tgate"} <= set(st["lvs"]["cells_compared"])
    top = Path(st["top_dir"])
    info = json.loads((top / "layout.json").read_text())
    w = info["routes"]["out"]["tracks"][0]  # Xop's pins in order inp, inn, out: the first "out" wire is inn's
    xm, ym = (w[0] + w[2]) / 2, (w[1] + w[3]) / 2
    ops = f"box values {verify._box((xm, ym - 0.4, xm + 0.4, ym + 0.4))}\nerase metal4"
    d = verify.plant_fault(top, WORK / "fe_open", "frontend_tgate", ops)
    r = verify.lvs_hier(d, "frontend_tgate", Path(st["netlists"]["frontend"]), ["opamp_b", "th_tgate"])
    assert not r["ok"], r
