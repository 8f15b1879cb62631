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


def _columns(info):
    """{trunk x: [(y1, y2), ...]} from a layout.json."""
    cols: dict = {}
    for r in info["routes"].values():
        t = r.get("trunk")
        if t:
            cols.setdefault(round(t[0], 3), []).append((t[1], t[3]))
    return cols


def _shared(tmp_path, name):
    """shelf3 with placement share_trunks: true, built and checked (no extraction)."""
    import yaml
    p = layout.load_placement(PLACE)
    p["share_trunks"] = True
    f = tmp_path / "shared.place.yaml"
    f.write_text(yaml.safe_dump(p))
    st = verify.build_cell("shelf3", NET, f, out=tmp_path / name, pex=False)
    return st, json.loads((Path(st["dir"]) / "layout.json").read_text())


def test_trunks_share_columns_apart_in_y(clean, tmp_path):
    """share_trunks: nets whose trunks do not overlap in y share a column (narrower trunk band); within a
    column the trunks keep trunk_sep apart, and the cell stays DRC and LVS clean. Without the key (the
    clean fixture) every net has its own column."""
    assert all(len(v) == 1 for v in _columns(clean[1]).values())
    st, info = _shared(tmp_path, "shared")
    cols = _columns(info)
    assert any(len(v) > 1 for v in cols.values()), cols
    assert len(cols) < len(_columns(clean[1]))
    sep = layout.R["trunk_sep"] / 1000 - 1e-6
    for v in cols.values():
        v = sorted(v)
        for (a1, a2), (b1, b2) in zip(v, v[1:]):
            assert b1 - a2 >= sep, (v, sep)
    assert st["drc_magic"]["count"] == 0 and st["drc_klayout"]["count"] == 0, st
    assert st["lvs"]["match_uniquely"], st["lvs"]


def test_trunk_overlap_in_one_column_fails_lvs(tmp_path, monkeypatch):
    """Planted fault: a negative trunk_sep puts every trunk in one column, overlapping: the shorted
    nets fail LVS (so the shared layout's match is not vacuous)."""
    monkeypatch.setitem(layout.R, "trunk_sep", -layout.iu(1000.0))
    st, info = _shared(tmp_path, "short")
    assert len(_columns(info)) == 1
    assert not st["lvs"]["ok"], st["lvs"]


def test_trunk_order_puts_net_nearest(tmp_path):
    """placement trunk_order: the listed net's trunk is the one nearest the cell (largest x)."""
    p = layout.load_placement(PLACE)
    p["trunk_order"] = ["vss"]
    info = layout.generate("shelf3", NET, p, tmp_path / "gen")
    xs = {n: r["trunk"][0] for n, r in info["routes"].items() if r.get("trunk")}
    assert max(xs, key=xs.get) == "vss", xs


def test_track_nets_order():
    """placement track_order: a channel holding two or more listed nets takes them first, in the listed order;
    a channel with fewer keeps the alphabetical order (the bias rows of opamp_b are not reshuffled)."""
    place = {"track_order": ["n5", "tail", "vss", "n4"]}
    assert layout.track_nets({"n4", "n5", "tail"}, place) == ["n5", "tail", "n4"]
    assert layout.track_nets({"n4", "n5", "ncc", "vss"}, place) == ["n5", "vss", "n4", "ncc"]
    assert layout.track_nets({"vbp", "vss", "nrb"}, place) == ["nrb", "vbp", "vss"]
    assert layout.track_nets({"b", "a"}, {}) == ["a", "b"]


def _lowest_track_y(info, net):
    """y of the net's lowest metal2 track ending within group ga (ga's bottom channel)."""
    x2 = _ring(info, "ga")[2]
    return min(t[1] for t in info["routes"][net]["tracks"] if t[2] <= x2)


def test_track_order_moves_a_track_nearest_the_row(tmp_path):
    """ga's bottom channel holds a (XA's drain) and vss: alphabetically a is nearest the row (the higher
    track, the channel runs downwards); with track_order [vss, a] vss is, and the cell stays DRC and LVS
    clean."""
    import yaml
    layout.generate("shelf3", NET, layout.load_placement(PLACE), tmp_path / "base")
    base = json.loads((tmp_path / "base" / "layout.json").read_text())
    assert _lowest_track_y(base, "a") > _lowest_track_y(base, "vss")
    p = layout.load_placement(PLACE)
    p["track_order"] = ["vss", "a"]
    f = tmp_path / "ordered.place.yaml"
    f.write_text(yaml.safe_dump(p))
    st = verify.build_cell("shelf3", NET, f, out=tmp_path / "ordered", pex=False)
    info = json.loads((Path(st["dir"]) / "layout.json").read_text())
    assert _lowest_track_y(info, "a") < _lowest_track_y(info, "vss")
    assert st["drc_magic"]["count"] == 0 and st["drc_klayout"]["count"] == 0, st
    assert st["lvs"]["match_uniquely"] and not st["lvs"]["property_errors"], st["lvs"]
