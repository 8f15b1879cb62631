"""Limits by count, never by seconds (fullrate/sim.py): every transient deck stops after its timepoint
budget (`stop after N`, N = sim.TRAN_FACTOR x tstop / maxstep) and reports the timepoints it took; a
deck that reaches its budget fails by name with the count it reached, never counts as a pass. The
planted over-budget deck is a real bench deck with its budget cut below what it needs; the same deck
with its real budget passes."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from fullrate import BUILD, ROOT, benches as B, sim, spec as S

TT = {"process": "tt", "temp": 27.0, "vdd": 1.8}
RC = """* rc {name}
V1 in 0 PULSE(0 1 1n 1n 1n 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
{stop}
tran 0.1n 100n 0 1n
{report}
echo "RESULT done 1"
.endc
.end
"""
REPORT = 'let tran_points = length(time)\necho "RESULT tran_points $&tran_points"'


def rc_job(d: Path, name: str, stop: int | None, budget: int | None, report: bool = True) -> sim.Job:
    deck = d / f"{name}.spice"
    deck.write_text(RC.format(name=name, stop=f"stop after {stop}" if stop else "", report=REPORT if report else ""))
    return sim.Job(name, deck, budget)


def test_rc_within_budget_passes(tmp_path):
    r = sim.run_one(rc_job(tmp_path, "rc_ok", 1000, 1000))
    assert r.ok, r.error
    assert 100 <= r.values["tran_points"] < 1000       # 100 ns at 1 ns maximum step: at least 100 points


def test_rc_over_budget_fails_with_its_count(tmp_path):
    r = sim.run_one(rc_job(tmp_path, "rc_tight", 50, 50))
    assert not r.ok and r.name == "rc_tight"
    assert r.error == "timepoint budget reached: 50 of 50 timepoints"
    assert r.values.get("done") == 1.0      # the script went on after the stop: RESULT done alone would pass


@pytest.mark.parametrize("stop, budget, report, why", [
    (None, None, True, "transient without its timepoint budget"),      # no stop, no budget
    (None, 1000, True, "transient without its timepoint budget"),      # the job's budget not in the deck
    (1000, 2000, True, "transient without its timepoint budget"),      # deck and job disagree
    (1000, 1000, False, "no 'RESULT tran_points'"),                    # points not reported
])
def test_unbounded_or_unreported_transient_fails(tmp_path, stop, budget, report, why):
    r = sim.run_one(rc_job(tmp_path, "rc_bad", stop, budget, report))
    assert not r.ok and why in r.error, r.error


def test_budget_derivation():
    assert sim.tran_budget(100e-9, 1e-9) == sim.TRAN_FACTOR * 100
    assert B.budget("step") == sim.tran_budget(B.STEP_TEND, B.STEP_MAXSTEP)
    assert B.budget("loopgain") is None


@pytest.fixture(scope="module")
def netlist_b(fresh_netlists):
    return S.load(), fresh_netlists["b"]


def step_job(spec, netlist, out: Path) -> sim.Job:
    jobs = B.build_jobs(spec, "b", netlist, [TT], out, None, ["step"])
    assert [j.name for j in jobs] == ["opamp_b tt_27C_1p80V step"]
    return jobs[0]


def test_planted_over_budget_bench_deck_fails_by_name(netlist_b, monkeypatch):
    """The real step bench of opamp_b at tt, once with its real budget (passes, and needs well under it),
    once with the factor cut to 0.5 (the deck needs about 1.0 x tstop / maxstep): it fails by name with
    the count it reached, and its figures are failed rows, not values."""
    spec, nl = netlist_b
    out = BUILD / "tests" / "budget"
    real = step_job(spec, nl, out / "real")
    r = sim.run_all([real], quiet=True)[real.name]
    assert r.ok, r.error
    assert r.values["tran_points"] < real.budget / 2, (r.values["tran_points"], real.budget)
    assert {row["figure"]: row["ok"] for row in B.collect(spec, "b", {real.name: r})}["slew"]

    monkeypatch.setattr(sim, "TRAN_FACTOR", 0.5)
    cut = step_job(spec, nl, out / "cut")
    assert cut.budget == sim.tran_budget(B.STEP_TEND, B.STEP_MAXSTEP) < r.values["tran_points"]
    assert f"stop after {cut.budget}\n" in cut.deck.read_text()
    rc = sim.run_all([cut], quiet=True)[cut.name]
    assert not rc.ok and rc.name == "opamp_b tt_27C_1p80V step"
    assert rc.error == f"timepoint budget reached: {cut.budget} of {cut.budget} timepoints"
    rows = {row["figure"]: row for row in B.collect(spec, "b", {cut.name: rc})}
    for fig in ("slew", "settle"):
        assert not rows[fig]["ok"] and rows[fig]["value"] is None
        assert "timepoint budget reached" in rows[fig]["error"]


# ------------------------------------------------------------------ static: every transient has its budget
def unbounded_transients(text: str) -> list[str]:
    """Problems of one deck template: a `tran` without `stop after` before it in .control, or without
    its timepoint count reported after it."""
    bad = []
    for m in re.finditer(r"(?m)^tran\s", text):
        ctl = text.rfind("\n.control\n", 0, m.start())
        if ctl < 0 or not re.search(r"(?m)^stop after \S+", text[ctl:m.start()]):
            bad.append("tran without 'stop after' before it")
        if not text[m.start():].split("\n", 3)[1:3] == ["let tran_points = length(time)",
                                                         'echo "RESULT tran_points $&tran_points"']:
            bad.append("tran without its timepoint count after it")
    return bad


TEMPLATES = sorted((ROOT / "benches").glob("*.spice.j2")) + [ROOT / "tests" / "cases" / "th_ron.spice.j2"]


def test_every_transient_template_is_bounded():
    found = {p.name: unbounded_transients(p.read_text()) for p in TEMPLATES}
    assert sum("tran " in p.read_text() for p in TEMPLATES) >= 9
    assert not any(found.values()), {k: v for k, v in found.items() if v}


def test_planted_unbounded_template_is_caught():
    text = (ROOT / "benches" / "step.spice.j2").read_text()
    assert unbounded_transients(re.sub(r"(?m)^stop after .*\n", "", text))
    assert unbounded_transients(text.replace('echo "RESULT tran_points $&tran_points"\n', ""))


def test_every_deck_template_states_its_counts():
    decks = [p for p in TEMPLATES if ".control" in p.read_text()]
    assert len(decks) >= 25
    assert not [p.name for p in decks if "{{ counts }}" not in p.read_text()]
    assert re.fullmatch(r"\.options itl1=\d+ itl2=\d+ itl4=\d+ gminsteps=\d+ srcsteps=\d+", sim.COUNTS)


# ------------------------------------------------------------------ no seconds anywhere
WALL = re.compile("time" + r"out *=|" + "time" + "out_scale")


def wall_clock_limits(files) -> list[str]:
    return [f"{p.name}:{i}" for p in files for i, ln in enumerate(p.read_text().splitlines(), 1)
            if WALL.search(ln)]


def test_no_wall_clock_limit_in_code_or_tests():
    files = sorted((ROOT / "fullrate").glob("*.py")) + sorted((ROOT / "tests").glob("*.py"))
    assert len(files) > 40
    assert wall_clock_limits(files) == []


def test_planted_wall_clock_limit_is_caught(tmp_path):
    p = tmp_path / "planted.py"
    p.write_text("import subprocess\nsubprocess.run(['magic'], " + "time" + "out=900)\n")
    assert wall_clock_limits([p]) == ["planted.py:2"]
