"""Layout flow on the 5-transistor OTA fixture: the clean layout passes DRC (Magic, KLayout), LVS and
the guard-ring check, and each planted layout fault is caught by the check that should catch it."""
import json
import shutil
from pathlib import Path

import pytest

from fullrate import BUILD, ROOT
from fullrate import verify

CASES = ROOT / "tests" / "cases"
NET = CASES / "ota5t.spice"
PLACE = CASES / "ota5t.place.yaml"
WORK = BUILD / "tests" / "layout_faults"



@pytest.fixture(scope="module")
def clean():
    st = verify.build_cell("ota5t", NET, PLACE, out=WORK / "clean", pex=False)
    return st


@pytest.fixture(scope="module")
def info(clean):
    return json.loads((Path(clean["dir"]) / "layout.json").read_text())


def test_clean_passes_everything(clean):
    assert clean["drc_magic"]["count"] == 0, clean["drc_magic"]
    assert clean["drc_klayout"]["count"] == 0, clean["drc_klayout"]
    assert clean["lvs"]["match_uniquely"] and not clean["lvs"]["property_errors"], clean["lvs"]
    assert clean["lvs"]["ok"] and clean["guardring"]["ok"] and clean["lef"]["ok"]
    assert clean["lvs"]["dummies_removed"] == 6  # the pair's and the mirror's end dummies
    assert clean["ok"]


def _faulty(clean, info, name, ops):
    return verify.plant_fault(Path(clean["dir"]), WORK / name, "ota5t", ops)


def test_gate_short_fails_lvs(clean, info):
    # M1's gate (inp) shorted to its source (tail)
    d = _faulty(clean, info, "gate_short", verify.fault_ops(info, "short", "inp", "tail"))
    r = verify.lvs(d, "ota5t", NET)
    assert not r["ok"] and not r["match_uniquely"], r
    assert verify.drc_magic(d, "ota5t")["ok"]  # the short itself is DRC-clean: only LVS can see it


def test_net_short_fails_lvs(clean, info):
    d = _faulty(clean, info, "net_short", verify.fault_ops(info, "short", "out", "d1"))
    assert not verify.lvs(d, "ota5t", NET)["ok"]


def test_net_open_fails_lvs(clean, info):
    d = _faulty(clean, info, "net_open", verify.fault_ops(info, "open", "out"))
    r = verify.lvs(d, "ota5t", NET)
    assert not r["ok"] and not r["match_uniquely"], r


def test_missized_device_fails_lvs_on_properties():
    # M1 drawn 25 % wider in the layout only; the schematic is untouched
    st = verify.build_cell("ota5t", NET, PLACE, out=WORK / "missized", pex=False,
                           overrides={"XM1": {"w": 10.0}})
    r = st["lvs"]
    assert r["property_errors"] and not r["ok"], r
    assert st["drc_magic"]["ok"]  # a legal layout: only the property comparison catches it


def test_spacing_cut_fails_drc_in_both_decks(clean, info):
    d = _faulty(clean, info, "spacing", verify.fault_ops(info, "spacing", "inp", "inn"))
    m, k = verify.drc_magic(d, "ota5t"), verify.drc_klayout(d, "ota5t")
    assert m["count"] > 0 and any("Metal2 spacing" in w for w in m["rules"]), m
    assert k["count"] > 0 and "m2.2" in k["rules"], k
    assert verify.lvs(d, "ota5t", NET)["ok"]  # the shape touches only its own net


def test_floating_metal_fails_klayout_drc(clean, info):
    # a metal2 island that touches no net: Magic's DRC and LVS accept it, the kit's floating_met check not
    d = _faulty(clean, info, "floating", verify.fault_ops(info, "floating"))
    k = verify.drc_klayout(d, "ota5t")
    assert k["count"] > 0 and not k["ok"], k
    assert verify.drc_magic(d, "ota5t")["ok"]
