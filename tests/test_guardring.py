"""The guard-ring checker passes the generated layout and fails when a ring is opened, loses its
contacts along a side, or is asked to be tied to a supply it is not connected to."""
import json
import shutil
from pathlib import Path

import pytest

from fullrate import BUILD, ROOT, guardring, layout, verify

CASES = ROOT / "tests" / "cases"
WORK = BUILD / "tests" / "guardring"



@pytest.fixture(scope="module")
def built():
    d = WORK / "clean"
    if d.exists():
        shutil.rmtree(d)
    layout.generate("ota5t", CASES / "ota5t.spice", layout.load_placement(CASES / "ota5t.place.yaml"), d)
    return d, json.loads((d / "layout.json").read_text())


def _group(info, name):
    return next(g for g in info["groups"] if g["name"] == name)


def test_clean_layout_passes(built):
    d, info = built
    r = guardring.check_dir(d, "ota5t")
    assert r["ok"], r
    assert set(r["groups"]) == {"mirror", "pair", "tail"}


@pytest.mark.parametrize("group", ["pair", "mirror"])
def test_ring_segment_removed_fails(built, group):
    d, info = built
    g = _group(info, group)
    x1, y1, x2, y2 = g["ring"]
    ym = (y1 + y2) / 2
    tap = "nsubdiff,nsubdiffcont" if g["tap"] == "n" else "psubdiff,psubdiffcont"
    ops = f"box values {x2 - 1.0:.3f}um {ym:.3f}um {x2 + 0.2:.3f}um {ym + 1.0:.3f}um\nerase {tap},locali,viali,metal1"
    bad = verify.plant_fault(d, WORK / f"open_{group}", "ota5t", ops)
    r = guardring.check_dir(bad, "ota5t")
    assert not r["ok"]
    assert not r["groups"][group]["ok"] and "no closed" in r["groups"][group]["error"]
    others = [n for n in r["groups"] if n != group]
    assert all(r["groups"][n]["ok"] for n in others)  # the fault is pinned on the right group


def test_uncontacted_side_fails(built):
    d, info = built
    g = _group(info, "pair")
    x1, y1, x2, y2 = g["ring"]
    ops = f"box values {x1 + 1.0:.3f}um {y2 - 1.0:.3f}um {x2 - 1.0:.3f}um {y2 + 0.2:.3f}um\nerase nsubdiffcont\npaint nsubdiff"
    bad = verify.plant_fault(d, WORK / "uncontacted", "ota5t", ops)
    r = guardring.check_dir(bad, "ota5t")
    assert not r["groups"]["pair"]["ok"] and "contacted" in r["groups"]["pair"]["error"]


def test_wrong_supply_fails(built):
    d, info = built
    groups = guardring.groups_from(d / "layout.json")
    for g in groups:
        if g["name"] == "pair":
            g["net"] = "vss"  # the pair's n-ring is on vdd, not vss
    r = guardring.check_dir(d, "ota5t", groups)
    assert not r["groups"]["pair"]["ok"] and "not connected" in r["groups"]["pair"]["error"]


def test_missing_instance_fails(built):
    d, _ = built
    r = guardring.check_dir(d, "ota5t", [{"name": "x", "insts": ["nope"], "tap": "p", "net": "vss"}])
    assert not r["ok"]
