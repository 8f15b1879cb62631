"""The layout gates at their edges (issue 22, item 1), each through the function the flow calls, on the
tools' real reports: DRC in Magic and in the kit's KLayout deck (a metal1 tail 0.01 um under the minimum
width is one error and fails; at the minimum it is clean), LVS in netgen with the kit's setup (a device
W 1.01 % off fails on properties, 0.99 % off matches: the setup's 1 % tolerance), and the guard rings (a
group whose ring is missing, or cut by a 0.01 um slit, fails; the clean layout passes)."""
import json
import re
import shutil

import pytest

from fullrate import BUILD, ROOT, guardring, layout, verify

CASES = ROOT / "tests" / "cases"
WORK = BUILD / "tests" / "gates"


@pytest.fixture(scope="module")
def drc_cells():
    """drc_zero (tail 0.14 um) and drc_one (tail 0.13 um), drawn by Magic from tests/cases/drc_edge.tcl."""
    d = WORK / "drc"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    for name, w in (("drc_zero", 0.14), ("drc_one", 0.13)):
        s = d / f"make_{name}.tcl"
        s.write_text(f"set name {name}\nset w {w}\nsource {CASES / 'drc_edge.tcl'}\nquit -noprompt\n")
        layout.run_magic(s, d, d / f"make_{name}.log")
    return d


def test_magic_drc_one_error_fails_zero_passes(drc_cells):
    zero, one = verify.drc_magic(drc_cells, "drc_zero"), verify.drc_magic(drc_cells, "drc_one")
    assert zero["ok"] and zero["count"] == 0, zero
    assert not one["ok"] and one["count"] == 1 and "met1.1" in one["rules"][0], one


def test_klayout_drc_one_error_fails_zero_passes(drc_cells):
    zero, one = verify.drc_klayout(drc_cells, "drc_zero"), verify.drc_klayout(drc_cells, "drc_one")
    assert zero["ok"] and zero["count"] == 0, zero
    assert not one["ok"] and one["count"] == 1 and one["rules"] == {"m1.1": 1}, one


@pytest.mark.parametrize("case,match", [("above_inside", True), ("above_past", False),
                                        ("below_inside", True), ("below_past", False)])
def test_lvs_width_at_netgens_tolerance(case, match):
    """The same device in both netlists, W off by 0.99 % (inside netgen's 1 %) or 1.01 % (past it),
    above and below: only the property comparison can see it, and past the tolerance it fails."""
    d = WORK / "lvs" / case
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    txt = verify.run_netgen(d, CASES / f"lvs_edge_w_{case}.spice", CASES / "lvs_edge.spice", "lvs_edge")
    assert txt is not None
    r = verify.parse_netgen(txt)
    assert r["match_uniquely"], r          # topology always matches
    assert r["ok"] is match and r["property_errors"] is (not match), r
    if not match:       # netgen names the property: w of M1
        assert re.search(r"^\s*w circuit1: \S+\s+circuit2: 10\s+\(delta=", txt, re.M), txt


def test_lvs_same_netlists_match():
    d = WORK / "lvs" / "same"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    shutil.copy(CASES / "lvs_edge.spice", d / "layout.spice")      # netgen refuses one file as both sides
    r = verify.parse_netgen(verify.run_netgen(d, d / "layout.spice", CASES / "lvs_edge.spice", "lvs_edge"))
    assert r["ok"], r


@pytest.fixture(scope="module")
def ota():
    d = WORK / "ring_clean"
    if d.exists():
        shutil.rmtree(d)
    layout.generate("ota5t", CASES / "ota5t.spice", layout.load_placement(CASES / "ota5t.place.yaml"), d)
    return d, json.loads((d / "layout.json").read_text())


def _tap(g):
    return "nsubdiff,nsubdiffcont" if g["tap"] == "n" else "psubdiff,psubdiffcont"


@pytest.mark.parametrize("group", ["pair", "mirror"])
def test_guard_ring_missing_fails(ota, group):
    d, info = ota
    assert guardring.check_dir(d, "ota5t")["ok"]
    g = next(g for g in info["groups"] if g["name"] == group)
    x1, y1, x2, y2 = g["ring"]
    ops = f"box values {x1 - 0.5:.3f}um {y1 - 0.5:.3f}um {x2 + 0.5:.3f}um {y2 + 0.5:.3f}um\nerase {_tap(g)}"
    bad = verify.plant_fault(d, WORK / f"ring_missing_{group}", "ota5t", ops)
    r = guardring.check_dir(bad, "ota5t")
    assert not r["ok"] and "no closed" in r["groups"][group]["error"], r
    assert all(v["ok"] for n, v in r["groups"].items() if n != group), r


@pytest.mark.parametrize("group", ["pair", "mirror"])
def test_guard_ring_slit_of_0p01um_fails(ota, group):
    """A ring cut across its whole band by a slit two grid units wide is open."""
    d, info = ota
    g = next(g for g in info["groups"] if g["name"] == group)
    x1, y1, x2, y2 = g["ring"]
    xm = round((x1 + x2) / 2, 2)           # through the top side (1 um deep: the ring's band, no row strip)
    ops = f"box values {xm:.3f}um {y2 - 1.0:.3f}um {xm + 0.01:.3f}um {y2 + 0.5:.3f}um\nerase {_tap(g)}"
    bad = verify.plant_fault(d, WORK / f"ring_slit_{group}", "ota5t", ops)
    r = guardring.check_dir(bad, "ota5t")
    assert not r["groups"][group]["ok"] and "no closed" in r["groups"][group]["error"], r


def test_mc_pm_fails_a_loop_that_crosses_0db_three_times(tmp_path):
    """The Monte Carlo loop-gain deck on tests/cases/loop_double_crossing.spice (its PM at the first
    crossing is large): every sample counts three crossings and the PM row FAILS naming them; the frozen
    opamp_b netlist counts one crossing in every sample and keeps every PM sample."""
    from fullrate import montecarlo as M, sim, spec as S
    sp = S.load()
    n = 2
    out = {}
    for tag, nl in (("double", CASES / "loop_double_crossing.spice"), ("single", CASES / "opamp_b_cc3.spice")):
        todo = [(M.TT, "mm")]
        jobs = [j for j in M.build_jobs(sp, "b", nl, todo, n, tmp_path / tag) if " mc_loopgain " in j.name]
        res = sim.run_all(jobs, quiet=True)
        assert all(r.ok for r in res.values()), res
        data = M.collect(sp, "b", todo, n, res)
        out[tag] = (data[(S.corner_name(M.TT), "mm")], {r["figure"]: r for r in M.judge_rows(sp, "b", data, {})})
    vals, rows = out["double"]
    assert vals["n_cross"] == [3.0] * n
    assert min(vals["pm"]) > sp["table"]["pm"]["limit"]          # only the crossing count can fail it
    assert not rows["pm"]["pass"] and "cross 0 dB more than once" in rows["pm"]["error"], rows["pm"]
    vals, rows = out["single"]
    assert vals["n_cross"] == [1.0] * n and None not in vals["pm"]
    assert "error" not in rows["pm"], rows["pm"]
