"""Sampler layout: sampler_diff_tg (the cheaper of the two cells) built from its rendered netlist and
layout/sampler_diff_tg.yaml is DRC-clean on both decks, LVS-clean with properties and guard-ringed;
planted faults: the MIM row without its wider unit gap fails DRC in both decks, an open top plate of
one hold capacitor (outp) fails LVS, and the halves' placement is a mirror image."""
import copy
import json
from pathlib import Path

import pytest

from fullrate import BUILD, layout, verify
from fullrate import sampler as sd
from fullrate.spec import load

WORK = BUILD / "tests" / "sampler_layout"
CELL = "sampler_diff_tg"


@pytest.fixture(scope="module")
def netlist():
    s = load()
    return sd.render_cell("tgate", sd.size_sampler(s), WORK / f"{CELL}.spice")


@pytest.fixture(scope="module")
def clean(netlist):
    return verify.build_cell(CELL, netlist, out=WORK / "clean", pex=False)


def test_clean(clean):
    assert clean["drc_magic"]["count"] == 0, clean["drc_magic"]
    assert clean["drc_klayout"]["count"] == 0, clean["drc_klayout"]
    assert clean["lvs"]["match_uniquely"] and not clean["lvs"]["property_errors"], clean["lvs"]
    assert clean["guardring"]["ok"] and set(clean["guardring"]["groups"]) == {"nsw", "psw", "pvdd"}
    assert clean["lef"]["ok"] and sorted(clean["lef"]["pins"]) == sorted(sd.PINS) and clean["ok"]


def test_halves_mirrored_in_placement():
    for cell in ("sampler_diff_bs", "sampler_diff_tg"):
        place = layout.load_placement(layout.placement_path(cell))
        groups = {g["name"]: g for g in place["groups"]}
        mirror = lambda row: [e[:-1] + {"p": "n", "n": "p"}[e[-1]] for e in reversed(row)]
        checked = 0
        for g in place["groups"]:
            for ri, row in enumerate(g["rows"]):
                sides = [e for e in row if not e.startswith("Xck")]
                if not sides:
                    continue
                if g["name"].endswith("_p"):      # a half in its own group: its twin group holds the mirror
                    assert groups[g["name"][:-2] + "_n"]["rows"][ri] == mirror(sides), (cell, g["name"])
                elif not g["name"].endswith("_n"):
                    assert mirror(sides) == sides, (cell, g["name"], row)
                checked += 1
        assert checked >= 4


def test_mim_row_without_gap_fails_drc(netlist):
    place = copy.deepcopy(layout.load_placement(layout.placement_path(CELL)))
    caps = next(g for g in place["groups"] if g["name"] == "caps")
    del caps["unit_gap"]
    out = WORK / "nogap"
    out.mkdir(parents=True, exist_ok=True)
    f = out.parent / "nogap.yaml"
    import yaml
    f.write_text(yaml.safe_dump(place))
    st = verify.build_cell(CELL, netlist, place_path=f, out=out, pex=False)
    assert st["drc_magic"]["count"] > 0 and st["drc_klayout"]["count"] > 0, (st["drc_magic"], st["drc_klayout"])


def test_hold_cap_plate_open_fails_lvs(clean, netlist):
    info = json.loads((Path(clean["dir"]) / "layout.json").read_text())
    d = verify.plant_fault(Path(clean["dir"]), WORK / "cap_open", CELL, verify.fault_ops(info, "cap_open", "outp"))
    r = verify.lvs(d, CELL, netlist)
    assert not r["ok"] and not r["match_uniquely"], r
    assert verify.drc_magic(d, CELL)["ok"]
