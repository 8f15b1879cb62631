"""The list of figures not yet met: a new miss and a stale entry each fail the check; the list is
written from results; `make release` refuses while it holds a row."""
import subprocess
import sys
from pathlib import Path

import pytest

from fullrate import check, spec as specmod, unmet

ROOT = Path(__file__).parent.parent


def _row(block, fig, corner, value, limit, direction="min", unit="dB"):
    ok, m = check.judge({"limit": limit, "direction": direction}, value)
    return {"block": block, "corner": corner, "figure": fig, "name": fig, "unit": unit, "value": value,
            "limit": limit, "brief": limit, "direction": direction, "margin": m, "pass": ok,
            "deck": f"{block} {corner} x", "ran": value is not None, "error": "" if value is not None else "no value"}


@pytest.fixture
def rows():
    return [_row("th_x", "sndr", "tt_27C_1p80V", 39.0, 54), _row("th_x", "sndr", "ss_125C_1p62V", 40.8, 54),
            _row("th_x", "sndr", "ff_m40C_1p98V", 55.0, 54)]


@pytest.fixture
def listfile(tmp_path, monkeypatch):
    p = tmp_path / "unmet.yaml"
    monkeypatch.setattr(unmet, "UNMET", p)
    monkeypatch.setattr(check, "REGENERATE", False)
    return p


def test_written_list_holds_only_failing_rows_and_their_corners(rows, listfile):
    es = unmet.write(rows)
    assert len(es) == 1
    e = es[0]
    assert (e["block"], e["row"], e["worst"], e["worst_corner"]) == ("th_x", "sndr", 39.0, "tt_27C_1p80V")
    assert e["corners"] == ["tt_27C_1p80V", "ss_125C_1p62V"]      # nominal first, then process order
    assert e["failing"] == "2/3" and "margin -15" in e["reason"]
    assert unmet.load() == es


def test_matching_list_passes(rows, listfile):
    spec = specmod.load()
    unmet.write(rows)
    assert check.finish(spec, rows, [], "t", 0.0) == 0


def test_planted_new_miss_fails(rows, listfile):
    spec = specmod.load()
    unmet.write(rows)
    rows[2] = _row("th_x", "sndr", "ff_m40C_1p98V", 50.0, 54)     # a corner that passed now fails
    assert check.finish(spec, rows, [], "t", 0.0) == 1


def test_planted_stale_entry_fails(rows, listfile):
    spec = specmod.load()
    unmet.write(rows)
    rows[1] = _row("th_x", "sndr", "ss_125C_1p62V", 56.0, 54)     # a listed corner now passes
    assert check.finish(spec, rows, [], "t", 0.0) == 1


def test_missing_list_makes_every_red_row_a_new_miss(rows, listfile):
    assert not listfile.exists()
    assert check.finish(specmod.load(), rows, [], "t", 0.0) == 1


def test_cause_survives_regeneration(rows, listfile):
    unmet.write(rows)
    text = listfile.read_text().replace("reason:", "cause: kickback onto the hold node\n  reason:", 1)
    listfile.write_text(text)
    es = unmet.write(rows)
    assert es[0]["cause"] == "kickback onto the hold node"


def test_unmeasured_row_is_listed_with_its_deck(listfile):
    rs = [_row("opamp_q", "settle", "tt_27C_1p80V", None, 20, "max", "ns")]
    e = unmet.entries(rs)[0]
    assert e["worst"] is None and "opamp_q tt_27C_1p80V x" in e["reason"]
    assert "not measured" in unmet.lines([e])[0]


def test_release_refused_while_the_list_holds_a_row():
    # the committed list: release must refuse exactly when it is not empty
    listed = unmet.load()
    assert unmet.UNMET.exists(), "reports/unmet.yaml is written by make run and committed"
    p = subprocess.run([sys.executable, "-m", "fullrate", "release"], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == (1 if listed else 0)
    assert ("release blocked: %d rows not met" % len(listed) if listed else "release allowed") in p.stdout


def test_missing_list_blocks_release(listfile):
    assert not listfile.exists()
    assert not unmet.release_allowed() and "no list" in unmet.release_line([])


def test_no_colour_under_ci(monkeypatch, capsys, rows, listfile):
    monkeypatch.setenv("CI", "true")
    unmet.write(rows)
    check.finish(specmod.load(), rows, [], "t", 0.0)
    assert "\033[" not in capsys.readouterr().out


def test_corner_order_everywhere():
    names = ["ff_m40C_1p98V", "tt_125C_1p62V", "tt_27C_1p80V", "ss_125C_1p62V", "tt_m40C_1p62V"]
    assert sorted(names, key=specmod.corner_key) == ["tt_27C_1p80V", "tt_m40C_1p62V", "tt_125C_1p62V",
                                                      "ss_125C_1p62V", "ff_m40C_1p98V"]
