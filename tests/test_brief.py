"""The spec tied to the user's brief: every row of the brief's table (and the hold path's SNDR sentence)
is in spec/frontend.yaml with `brief:` equal to the brief's figure and its direction, each limit equal
or stricter; the corner list, the short form and the bench conditions as the brief states them. The
brief is read from `$FULLRATE_SHARED/reference/brief.txt` (default: the repository's sibling shared/)
and parsed here; no figure of it is copied into this file. Each planted spec below must fail."""
import copy
import math

import pytest
import yaml

from fullrate import brief, spec


@pytest.fixture(scope="module")
def text():
    try:
        return brief.read()
    except brief.BriefError as e:          # a missing brief is a failure, never a skip
        pytest.fail(str(e), pytrace=False)


@pytest.fixture(scope="module")
def project():
    return spec.load()


def test_brief_is_found():
    """The brief beside the clone (or at $FULLRATE_SHARED): a missing one fails here with its one line."""
    try:
        brief.read()
    except brief.BriefError as e:
        pytest.fail(str(e), pytrace=False)


def test_brief_table_parsed_whole(text):
    rows = brief.table(text)
    assert set(rows) == set(spec.REQUIRED_ROWS)
    for rid, r in rows.items():
        assert r["unit"] == spec.REQUIRED_ROWS[rid], rid
        assert r["direction"] in ("min", "max") and r["figure"] > 0


def test_project_spec_agrees_with_the_brief(text, project):
    assert brief.compare(project, text) == []
    rows = brief.table(text)
    for rid, r in rows.items():       # the same, spelled out: figure, direction, limit never eased
        row = project["table"][rid]
        assert math.isclose(row["brief"], r["figure"]) and row["direction"] == r["direction"], rid
        assert brief.stricter_or_equal(r["direction"], row["limit"], r["figure"]), rid


def test_spec_short_form_rule_is_the_briefs(text):
    assert spec.SHORT_EXTREMES >= brief.short_form(text)["extremes"]


def test_missing_brief_is_one_line(tmp_path, monkeypatch):
    monkeypatch.setenv("FULLRATE_SHARED", str(tmp_path / "nowhere"))
    with pytest.raises(brief.BriefError) as e:
        brief.read()
    msg = str(e.value)
    assert "\n" not in msg and "brief.txt" in msg and "FULLRATE_SHARED" in msg


def test_a_brief_changed_on_one_row_disagrees(text, project):
    """The comparison reads the brief: the same spec against a brief with a moved figure or sign fails."""
    moved = text.replace("DC gain >= 60 dB", "DC gain >= 65 dB")
    assert moved != text
    assert any(p.startswith("table.dc_gain.brief") for p in brief.compare(project, moved))
    flipped = text.replace("settling of a 0.5 V step <= 20 ns", "settling of a 0.5 V step >= 20 ns")
    assert flipped != text
    assert any(p.startswith("table.settle.direction") for p in brief.compare(project, flipped))
    with pytest.raises(brief.BriefError, match="names 0 table rows"):
        brief.table(text.replace("GBW >= 100 MHz", "bandwidth >= 100 MHz"))


def _row(s, rid, **kw):
    s["table"][rid].update(kw)


def _drop_row(s, rid):
    del s["table"][rid]


# (name, change to the project spec, where it is caught: "validate" or "brief", text of the one line)
PLANTS = [
    ("brief and limit lowered together", lambda s: _row(s, "dc_gain", brief=59, limit=59), "brief", "table.dc_gain.brief"),
    ("min limit eased with a revised text", lambda s: _row(s, "gbw", limit=90, revised="hand analysis: 90 MHz"),
     "validate", "table.gbw.limit"),
    ("max limit eased with a revised text", lambda s: _row(s, "area", limit=0.02, revised="the layout needs it"),
     "validate", "table.area.limit"),
    ("added row eased below the brief's SNDR", lambda s: _row(s, "sd_sndr", limit=50, revised="differential"),
     "validate", "table.sd_sndr.limit"),
    ("flipped direction, max row", lambda s: _row(s, "settle", direction="min"), "brief", "table.settle.direction"),
    ("flipped direction, min row", lambda s: _row(s, "pm", direction="max"), "brief", "table.pm.direction"),
    ("SNDR brief figure moved", lambda s: _row(s, "sndr", brief=50, limit=54, revised="x"), "brief", "table.sndr.brief"),
    ("added row's brief figure unlike the brief's", lambda s: _row(s, "sd_sndr", brief=50, revised="x"), "brief",
     "table.sd_sndr"),
    ("brief figure on a row the brief does not give", lambda s: _row(s, "sd_cm_rej", brief=45), "brief",
     "table.sd_cm_rej.brief"),
    ("row of the brief dropped", lambda s: _drop_row(s, "sndr"), "validate", "table.sndr: missing row"),
    ("1 pF load", lambda s: s["load"].update(cl=1.0e-12), "brief", "load.cl"),
    ("0.4 Vpp", lambda s: s["hold"].update(amplitude_vpp=0.4), "brief", "hold.amplitude_vpp"),
    ("25 MS/s", lambda s: s["hold"].update(fs=2.5e7), "brief", "hold.fs"),
    ("32-point FFT", lambda s: s["hold"].update(npts=32, cycles=15), "brief", "hold.npts"),
    ("tone away from Nyquist", lambda s: s["hold"].update(cycles=29), "brief", "hold.cycles"),
    ("2 pF hold capacitor", lambda s: s["hold"].update(ch=2.0e-12), "brief", "hold.ch"),
    ("a process corner dropped", lambda s: s["corners"].update(process=["tt", "ss", "ff", "sf"]), "brief",
     "corners.process"),
    ("a temperature dropped", lambda s: s["corners"].update(temp=[-40, 27]), "validate", "is not a corner of the list"),
    ("a temperature added", lambda s: s["corners"].update(temp=[-40, 0, 27, 125]), "brief", "corners.temp"),
    ("a temperature moved", lambda s: s["corners"].update(temp=[-40, 27, 150]), "validate", "is not a corner of the list"),
    ("supply +/- 5 %", lambda s: s["corners"].update(vdd=[1.71, 1.8, 1.89]), "validate", "is not a corner of the list"),
    ("a supply added", lambda s: s["corners"].update(vdd=[1.62, 1.7, 1.8, 1.98]), "brief", "corners.vdd"),
    ("nominal supply moved", lambda s: s["supply"].update(vdd=1.75), "validate", "corners.short: no typical corner"),
    ("a single short corner", lambda s: s["corners"].update(short=[{"process": "tt", "temp": 27, "vdd": 1.8}]),
     "validate", "corners.short: 0 extreme corners"),
    ("short form without the typical corner", lambda s: s["corners"]["short"].pop(0), "validate",
     "corners.short: no typical corner"),
    ("short corner off the list", lambda s: s["corners"]["short"].append({"process": "ss", "temp": 100, "vdd": 1.62}),
     "validate", "is not a corner of the list"),
    ("a mild corner counted as extreme", lambda s: s["corners"]["short"][2].update(temp=27), "validate",
     "corners.short: 1 extreme corners"),
]


def _planted(tmp_path, change):
    raw = yaml.safe_load(spec.DEFAULT.read_text())
    s = copy.deepcopy(raw)
    change(s)
    p = tmp_path / "planted.yaml"
    p.write_text(yaml.safe_dump(s, sort_keys=False))
    return p


@pytest.mark.parametrize("name, change, where, expect", PLANTS, ids=[p[0] for p in PLANTS])
def test_planted_spec_fails(tmp_path, text, name, change, where, expect):
    p = _planted(tmp_path, change)
    if where == "validate":
        with pytest.raises(spec.SpecError) as e:
            spec.load(p)
        assert expect in str(e.value) and "\n" not in str(e.value), str(e.value)
    else:
        problems = brief.compare(spec.load(p), text)
        assert any(expect in q for q in problems), problems


def test_stricter_limit_is_allowed(tmp_path, text):
    """Just inside: a limit made stricter than the brief's figure, with its reason, passes both."""
    def stricter(s):
        _row(s, "dc_gain", limit=62, revised="margin for the extraction")
        _row(s, "settle", limit=18, revised="margin for the extraction")
    s = spec.load(_planted(tmp_path, stricter))
    assert brief.compare(s, text) == []


def test_eased_limit_refused_by_one_line_on_the_cli(tmp_path):
    import subprocess
    import sys
    from pathlib import Path
    p = _planted(tmp_path, lambda s: _row(s, "slew", limit=45, revised="hand analysis"))
    r = subprocess.run([sys.executable, "-m", "fullrate", "check-spec", str(p)], capture_output=True, text=True,
                       cwd=Path(__file__).parent.parent)
    assert r.returncode == 2 and r.stderr.strip().count("\n") == 0 and "table.slew.limit" in r.stderr, r.stderr
