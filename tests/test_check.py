"""The table check: passes, fails, failed decks, lost rows and the sign-off list (planted cases)."""
import pytest

from fullrate import check, spec, unmet


@pytest.fixture(scope="module")
def s():
    return spec.load()


# each test holds its rows against its own list (empty unless written), no block signed unless it says
# so (conftest.own_list)
pytestmark = pytest.mark.usefixtures("own_list")


def measured(corner="tt_27C_1p80V", **over):
    vals = {"dc_gain": 70.0, "gbw": 120.0, "pm": 65.0, "out_range": 1.2, "slew": 80.0, "settle": 15.0,
            "offset_sigma": 1.0, "offset_sigma_hi95": 1.4, "i_amp": 500.0}
    vals.update(over)
    if "offset_sigma" in over and "offset_sigma_hi95" not in over:     # the row is judged on the upper end
        vals["offset_sigma_hi95"] = None if over["offset_sigma"] is None else 1.4 * over["offset_sigma"]
    return [{"topology": "a", "corner": corner, "figure": f, "value": v, "deck": f"opamp_a {corner} x",
             "ok": v is not None, "error": "" if v is not None else "deck failed: planted"} for f, v in vals.items()]


def test_judge_directions(s):
    assert check.judge(s["table"]["dc_gain"], 61.0) == (True, 1.0)
    assert check.judge(s["table"]["dc_gain"], 59.0)[0] is False
    assert check.judge(s["table"]["settle"], 21.0)[0] is False
    assert check.judge(s["table"]["settle"], 19.0)[0] is True
    assert check.judge(s["table"]["pm"], None) == (False, None)


def test_clean_rows_pass_and_exit_zero(s, monkeypatch):
    rows = check.table_rows(s, "opamp_a", measured(), 0.005)
    assert len(rows) == len(check.OPAMP_ROWS) and all(r["pass"] for r in rows)
    monkeypatch.setattr(check, "signoff_blocks", lambda: ["opamp_a"])
    assert check.finish(s, rows, [], "t", 0) == 0


def test_planted_pm_miss_fails_signed_block_only(s, monkeypatch):
    rows = check.table_rows(s, "opamp_a", measured(pm=45.0), 0.005)
    assert [r["figure"] for r in rows if not r["pass"]] == ["pm"]
    monkeypatch.setattr(check, "signoff_blocks", lambda: [])
    assert check.finish(s, rows, [], "t", 0) == 1          # not on the list of figures not yet met: a new miss
    unmet.write(rows)
    assert check.finish(s, rows, [], "t", 0) == 0          # in design and listed: printed red, CI stays green
    monkeypatch.setattr(check, "signoff_blocks", lambda: ["opamp_a"])
    assert check.finish(s, rows, [], "t", 0) == 1          # a signed-off block may not miss a row at all


def test_failed_deck_is_a_fail_row_and_fails_ci(s, monkeypatch):
    monkeypatch.setattr(check, "signoff_blocks", lambda: [])
    rows = check.table_rows(s, "opamp_a", measured(gbw=None), 0.005)
    bad = [r for r in rows if not r["pass"]]
    assert len(bad) == 1 and bad[0]["deck"] == "opamp_a tt_27C_1p80V x" and not bad[0]["ran"]
    assert check.finish(s, rows, ["opamp_a tt_27C_1p80V loopgain"], "t", 0) == 1


def test_lost_row_fails(s, monkeypatch):
    monkeypatch.setattr(check, "signoff_blocks", lambda: [])
    rows = [r for r in check.table_rows(s, "opamp_a", measured(), 0.005) if r["figure"] != "slew"]
    assert check.finish(s, rows, [], "t", 0) == 1


def test_mc_without_variation_is_not_a_pass(s):
    rows = check.table_rows(s, "opamp_a", measured(offset_sigma=3e-16), 0.005)
    r = next(r for r in rows if r["figure"] == "offset_sigma")
    assert not r["pass"] and "no variation" in r["error"]


def test_signed_block_post_layout_and_mc_tables_held_too(s, monkeypatch):
    """A post-layout or Monte Carlo miss of a signed-off block fails even when listed as not met."""
    monkeypatch.setattr(check, "signoff_blocks", lambda: ["opamp_a"])
    for suffix in ("-post", "-mc"):
        rows = [dict(r, block=f"opamp_a{suffix}") for r in check.table_rows(s, "opamp_a", measured(pm=45.0), 0.005)
                if r["figure"] == "pm"]
        unmet.write(rows)
        assert check.finish(s, rows, [], "t", 0) == 1
    monkeypatch.setattr(check, "signoff_blocks", lambda: ["opamp_b"])     # another block signed: listed miss passes
    assert check.finish(s, rows, [], "t", 0) == 0
