"""The spec describes a supply option (the brief's 3.3 V thick-oxide option) without building it: its own
supply bounds, corners and devices; a malformed option gives one line naming the field (exit 2 on the
command line); the study's own 1.8 V corners keep their bounds."""
import copy
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from fullrate import spec

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BAD = json.loads((CASES / "bad_options.json").read_text())


def brief_text() -> str:
    """The user's brief: shared/reference/brief.txt beside the clone (CI) or beside the worktrees."""
    for d in (ROOT.parent, ROOT.parent.parent):
        p = d / "shared" / "reference" / "brief.txt"
        if p.exists():
            return p.read_text()
    raise AssertionError("shared/reference/brief.txt not found beside the repository")


@pytest.fixture
def s():
    d = copy.deepcopy(spec.load())
    return {k: v for k, v in d.items() if not k.startswith("_")}     # as read from the YAML


def test_spec_describes_the_briefs_thick_oxide_option():
    brief = brief_text()
    m = re.search(r"a ([\d.]+) V thick-oxide option", brief)
    assert m, "the brief's next release names a thick-oxide option"
    vnom = float(m.group(1))
    tol = float(re.search(r"1\.8 V \+/-(\d+)%", brief).group(1)) / 100   # the brief's supply tolerance
    opts = spec.load()["supply_options"]
    o = [o for o in opts.values() if o["vdd"] == vnom]
    assert len(o) == 1, opts
    o = o[0]
    assert o["corners"]["vdd"] == pytest.approx([vnom * (1 - tol), vnom, vnom * (1 + tol)])
    assert "g5v0d10v5" in o["devices"]["nmos"] and "g5v0d10v5" in o["devices"]["pmos"]
    assert o["devices"]["l_min"] >= spec.THICK_OXIDE_L_MIN
    assert o["blocks"] == ["opamp", "th"] and list(o["views"]) == list(spec.OPTION_VIEWS)
    assert len(spec.option_corners(spec.load(), "hv33")) == 45


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_option_rejected_with_one_line(name):
    with pytest.raises(spec.SpecError) as e:
        spec.load(CASES / name)
    assert "\n" not in str(e.value)
    assert BAD[name] in str(e.value), str(e.value)


def test_cli_one_line_exit_2_on_a_bad_option():
    p = subprocess.run([sys.executable, "-m", "fullrate", "unmet", str(CASES / "bad_option_unknown_key.yaml")],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2 and p.stdout == ""
    assert p.stderr.strip().count("\n") == 0 and "supply_options.hv33.vdd_max: unknown key" in p.stderr


@pytest.mark.parametrize("vdd,ok", [(5.5, True), (5.51, False), (2.01, True), (2.0, False)])
def test_option_supply_bounds_just_inside_and_past(s, vdd, ok):
    o = s["supply_options"]["hv33"]
    o["vdd"] = vdd
    o["corners"]["vdd"] = [vdd]
    if ok:
        spec.validate(s)
    else:
        with pytest.raises(spec.SpecError, match=r"supply_options\.hv33\.vdd: .* outside the option's 2.0..5.5 V"):
            spec.validate(s)


@pytest.mark.parametrize("lmin,ok", [(0.5, True), (0.49, False)])
def test_thick_oxide_length_just_inside_and_past(s, lmin, ok):
    s["supply_options"]["hv33"]["devices"]["l_min"] = lmin
    if ok:
        spec.validate(s)
    else:
        with pytest.raises(spec.SpecError, match="devices.l_min"):
            spec.validate(s)


def test_nominal_supply_must_be_one_of_the_option_corners(s):
    s["supply_options"]["hv33"]["corners"]["vdd"] = [2.97, 3.63]
    with pytest.raises(spec.SpecError, match=r"corners\.vdd: the nominal 3.3 V is not among them"):
        spec.validate(s)


@pytest.mark.parametrize("v,ok", [(2.0, True), (2.01, False), (3.3, False)])
def test_the_studys_own_corners_keep_their_bound(s, v, ok):
    s["corners"]["vdd"] = [1.62, 1.8, v]
    if ok:
        spec.validate(s)
    else:
        with pytest.raises(spec.SpecError, match=r"corners\.vdd\[2\]\.vdd: .* outside the 1.8 V devices"):
            spec.validate(s)


def test_a_spec_without_options_still_loads(s):
    del s["supply_options"]
    spec.validate(s)
