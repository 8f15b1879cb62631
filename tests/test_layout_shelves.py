"""Shelf packing of groups (`beside:` in the placement): groups side by side reach the trunks by metal4
wires; the clean result passes DRC, LVS and the guard-ring check, a cut metal4 wire fails LVS, and
the placement checks refuse overlapping groups, metal4 over a MIM cap and clashing wires."""
import json
import shutil
from pathlib import Path

import pytest

from fullrate import BUILD, ROOT, layout, verify

CASES = ROOT / "tests" / "cases"
NET = CASES / "shelf3.spice"
PLACE = CASES / "shelf3.place.yaml"
WORK = BUILD / "tests" / "layout_shelves"

TOOLS = all(shutil.which(t) for t in ("magic", "netgen", "klayout"))


@pytest.fixture(scope="module")
def clean():
    st = verify.build_cell("shelf3", NET, PLACE, out=WORK / "clean", pex=False)
    return st, json.loads((Path(st["dir"]) / "layout.json").read_text())


def _ring(info, name):
    return next(g["ring"] for g in info["groups"] if g["name"] == name)


def test_shelf_is_clean_and_side_by_side(clean):
    st, info = clean
    assert st["drc_magic"]["count"] == 0, st["drc_magic"]
    assert st["drc_klayout"]["count"] == 0, st["drc_klayout"]
    assert st["lvs"]["match_uniquely"] and not st["lvs"]["property_errors"], st["lvs"]
    assert st["guardring"]["ok"], st["guardring"]
    assert st["ok"]
    ga, gb, gc = (_ring(info, n) for n in ("ga", "gb", "gc"))
    assert ga[2] < gb[0] and gb[2] < gc[0]       # side by side, not stacked
    assert gb[1] == ga[1] and gc[1] > gb[1]      # gc lifted off its clash with gb's wires
    assert info["routes"]["c"].get("m4")         # gc reaches its trunk over ga and gb by metal4


def test_cut_metal4_wire_fails_lvs(clean):
    st, info = clean
    w = info["routes"]["c"]["m4"][0]
    xm = (w[0] + w[2]) / 2
    ops = f"box values {verify._box((xm - 0.2, w[1] - 0.05, xm + 0.2, w[3] + 0.05))}\nerase metal4"
    d = verify.plant_fault(Path(st["dir"]), WORK / "m4_cut", "shelf3", ops)
    r = verify.lvs(d, "shelf3", NET)
    assert not r["ok"], r


def _place(**groups):
    p = layout.load_placement(PLACE)
    for g in p["groups"]:
        g.update(groups.get(g["name"], {}))
    return p


def test_clash_refused_without_lift(tmp_path, monkeypatch):
    monkeypatch.setattr(layout, "LIFT_MAX", 0)
    with pytest.raises(ValueError, match="too close"):
        layout.generate("shelf3", NET, _place(), tmp_path)


def test_overlapping_groups_refused(tmp_path):
    with pytest.raises(ValueError, match="overlaps"):  # gc beside ga lands on gb
        layout.generate("shelf3", NET, _place(gc={"beside": "ga"}), tmp_path)


def test_unknown_anchor_refused(tmp_path):
    with pytest.raises(ValueError, match="not an earlier group"):
        layout.generate("shelf3", NET, _place(gb={"beside": "cap"}), tmp_path)


def test_metal4_over_mim_refused(tmp_path):
    p = layout.load_placement(PLACE)
    cap = next(g for g in p["groups"] if g["name"] == "cap")
    p["groups"] = [p["groups"][0], dict(cap, beside="ga")] + \
        [dict(g, beside="cap") if g["name"] == "gb" else g for g in p["groups"][1:3]]
    with pytest.raises(ValueError, match="MIM cap"):  # gb's wires would cross the cap group
        layout.generate("shelf3", NET, p, tmp_path)
