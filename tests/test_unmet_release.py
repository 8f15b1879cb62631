"""What is not built is on the list, and only rows shown out of reach may stand at a release.

- not-built entries come from the spec (a supply option with `built: false`) and from the brief's planted
  faults that fullrate/faults.py does not plant; they survive regeneration, print like the others and do
  not confuse the new-miss / stale comparison;
- an `out_of_reach` record counts only with an analysis, the best figure reached and three attempts each
  pointing at one heading of reports/design-log.md; otherwise the entry is a plain unmet row and the
  printout says why;
- `make release` (fullrate/__main__.py release -> unmet.release_allowed) refuses while the list holds an
  entry that is not such a row, and the Makefile's `git tag` line does not run then.
"""
import copy
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fullrate import __main__ as cli, check, faults, spec as specmod, unmet

ROOT = Path(__file__).resolve().parent.parent
LOG = """# Design log
## Session 9: the offset row
### 41. Pair length 1.25 -> 1.5 um
### 42. Mirror length 1.6 -> 2.0 um
### 43. Tail at 0.12 V
### 44. Tail at 0.12 V, pair 1.5 um (not kept)
"""


def entry(block="opamp_q-mc", row="offset_sigma", worst=2.31, limit=2, direction="max", unit="mV"):
    return {"block": block, "row": row, "kind": "measured", "name": row, "unit": unit, "limit": limit,
            "brief": limit, "direction": direction, "worst": worst, "worst_corner": "sf_m40C_1p62V",
            "failing": "5/5", "corners": ["sf_m40C_1p62V"], "reason": "measured"}


def record(n=3, analysis="pair and mirror Vt mismatch set 1.8 mV of the 2.3 mV; area bound by PM", best=2.21):
    refs = ["41. Pair length", "42. Mirror length", "43. Tail at 0.12 V"]
    return {"analysis": analysis, "best": best,
            "attempts": [{"change": f"change {i}", "figure": 2.3 - 0.03 * i, "log": refs[i]} for i in range(n)]}


def oor(**kw):
    return {**entry(), "out_of_reach": record(**kw)}


@pytest.fixture
def lst(tmp_path, monkeypatch):
    """A list file and a design log of its own; the writer of a list."""
    p = tmp_path / "unmet.yaml"
    log = tmp_path / "design-log.md"
    log.write_text(LOG)
    monkeypatch.setattr(unmet, "UNMET", p)
    monkeypatch.setattr(unmet, "DESIGN_LOG", log)
    monkeypatch.setattr(check, "REGENERATE", False)

    def put(es):
        unmet._save(es, p)
        return es
    return put


def release(capsys) -> tuple[int, str]:
    """The real `make release` python step: fullrate/__main__.py release."""
    st = cli.main(["release"])
    return st, capsys.readouterr().out


# ---------------------------------------------------------------- release, both branches
def test_empty_list_allows_release(lst, capsys):
    lst([])
    st, out = release(capsys)
    assert st == 0 and "release allowed: every row met" in out


def test_only_valid_out_of_reach_rows_allow_release(lst, capsys):
    lst([oor(), {**oor(), "block": "opamp_q-post", "row": "settle"}])
    st, out = release(capsys)
    assert st == 0 and "release allowed: every row met but 2 shown out of reach" in out
    # still printed as unmet, marked out of reach, with the best figure
    rows = [ln for ln in out.splitlines() if ln.startswith("unmet ")]
    assert len(rows) == 2 and all("OUT OF REACH: best 2.21 mV, 3 attempts" in ln for ln in rows)


def test_one_plain_row_blocks_release(lst, capsys):
    lst([entry()])
    st, out = release(capsys)
    assert st == 1 and "release blocked: 1 rows not met (0 not built, 0 shown out of reach" in out


def test_one_plain_row_beside_out_of_reach_rows_blocks_release(lst, capsys):
    lst([oor(), entry(block="opamp_q-post", row="settle", worst=20.8, limit=20, unit="ns")])
    st, out = release(capsys)
    assert st == 1 and "release blocked: 2 rows not met (0 not built, 1 shown out of reach" in out


def test_not_built_entry_blocks_release(lst, capsys):
    lst([oor()] + unmet.not_built(specmod.load())[:1])
    st, out = release(capsys)
    assert st == 1 and "release blocked: 2 rows not met (1 not built, 1 shown out of reach" in out


def test_not_built_entry_cannot_be_out_of_reach(lst, capsys):
    nb = {**unmet.not_built(specmod.load())[0], "out_of_reach": record()}
    lst([nb])
    st, out = release(capsys)
    assert st == 1
    assert unmet.out_of_reach_problems(nb) == ["a not built entry cannot be out of reach"]


# ---------------------------------------------------------------- the out-of-reach record
@pytest.mark.parametrize("e,why", [
    (oor(n=2), "2 attempts recorded, 3 needed"),
    (oor(analysis=""), "no analysis"),
    ({**entry(), "out_of_reach": {k: v for k, v in record().items() if k != "analysis"}}, "no analysis"),
    ({**entry(), "out_of_reach": {k: v for k, v in record().items() if k != "best"}}, "no best figure"),
    (oor(best=2.0), "best figure 2.0 meets the limit"),             # max row: 2.0 <= 2 is met
    (oor(best=1.99), "best figure 1.99 meets the limit"),
])
def test_invalid_out_of_reach_is_a_plain_row_and_says_why(lst, capsys, e, why):
    lst([e])
    st, out = release(capsys)
    assert st == 1
    line = [ln for ln in out.splitlines() if ln.startswith("unmet ")][0]
    assert "out_of_reach record not valid, a plain unmet row" in line and why in line, line
    assert "OUT OF REACH" not in line and "release blocked: 1 rows not met (0 not built, 0 shown out of reach" in out


def test_best_figure_just_past_the_limit_is_out_of_reach(lst):
    assert unmet.out_of_reach(oor(best=2.001))
    e = {**entry(direction="min", limit=54, worst=44.0, unit="dB"), "out_of_reach": record(best=53.99)}
    assert unmet.out_of_reach(e)
    e["out_of_reach"]["best"] = 54.0
    assert unmet.out_of_reach_problems(e) == ["best figure 54.0 meets the limit"]


def test_attempt_pointing_nowhere_in_the_design_log(lst, capsys):
    e = oor()
    e["out_of_reach"]["attempts"][2]["log"] = "45. Not written"
    lst([e])
    st, out = release(capsys)
    assert st == 1 and "attempt 3: design-log reference '45. Not written' not found in reports/design-log.md" in out


def test_ambiguous_design_log_reference(lst):
    e = oor()
    e["out_of_reach"]["attempts"][2]["log"] = "43. Tail at 0.12 V"      # one heading starts so
    assert unmet.out_of_reach(e)
    e["out_of_reach"]["attempts"][2]["log"] = "4"                       # 41 .. 44
    assert unmet.out_of_reach_problems(e) == ["attempt 3: design-log reference '4' is ambiguous"]


def test_attempt_without_change_or_figure(lst):
    e = oor()
    del e["out_of_reach"]["attempts"][0]["change"]
    e["out_of_reach"]["attempts"][1]["figure"] = "about 2.2"
    assert unmet.out_of_reach_problems(e) == ["attempt 1: what was changed is missing", "attempt 2: no figure"]


def test_references_are_read_from_the_real_design_log():
    # the project's own log: a heading that exists resolves, one that does not is refused
    e = oor()
    for a, ref in zip(e["out_of_reach"]["attempts"], ["28. Offset levers one at a time",
                                                      "29. The rest of the variance", "24. Offset: the pair at 0.10 V"]):
        a["log"] = ref
    assert unmet.out_of_reach_problems(e, unmet.DESIGN_LOG) == []
    e["out_of_reach"]["attempts"][0]["log"] = "99. Never written"
    assert unmet.out_of_reach_problems(e, unmet.DESIGN_LOG) == [
        "attempt 1: design-log reference '99. Never written' not found in reports/design-log.md"]


# ---------------------------------------------------------------- regeneration
def _rows(value):
    ok, m = check.judge({"limit": 2, "direction": "max"}, value)
    return [{"block": "opamp_q-mc", "corner": "sf_m40C_1p62V", "figure": "offset_sigma", "name": "offset_sigma",
             "unit": "mV", "value": value, "limit": 2, "brief": 2, "direction": "max", "margin": m, "pass": ok,
             "deck": "d", "ran": True, "error": ""}]


def test_out_of_reach_and_cause_survive_regeneration(lst):
    s = specmod.load()
    lst([{**oor(), "cause": "pair Vt mismatch"}])
    es = unmet.write(_rows(2.25), unbuilt=unmet.not_built(s))
    assert es[0]["out_of_reach"] == record() and es[0]["cause"] == "pair Vt mismatch" and es[0]["worst"] == 2.25
    assert unmet.release_allowed() is False                  # the not-built entries block it
    es = unmet.refresh(unmet.not_built(s))                   # only the not-built entries rewritten
    assert es[0]["out_of_reach"] == record() and es[0]["worst"] == 2.25
    assert [e["kind"] for e in es].count("not built") == len(unmet.not_built(s))


def test_make_runs_writer_keeps_not_built_entries_and_records(lst):
    """flow.write_unmet, the call `make run` ends with: measured rows, the derived not-built entries, and
    the designer's records of the list it replaces."""
    from fullrate import flow
    s = specmod.load()
    lst([{**oor(), "cause": "pair Vt mismatch"}])
    es = flow.write_unmet(s, _rows(2.25))
    assert es == unmet.load()
    assert es[0]["out_of_reach"] == record() and es[0]["cause"] == "pair Vt mismatch"
    assert es[1:] == unmet.not_built(s, faults.missing_brief_faults()) and len(es) == 19


def test_not_built_entries_survive_regeneration_and_keep_their_cause(lst):
    s = specmod.load()
    nb = unmet.not_built(s)
    lst([{**nb[0], "cause": "thick-oxide op-amp not started"}] + nb[1:])
    es = unmet.write(_rows(2.25), unbuilt=unmet.not_built(s))
    assert [e for e in es if e["kind"] == "not built"][0]["cause"] == "thick-oxide op-amp not started"
    assert len([e for e in es if e["kind"] == "not built"]) == len(nb)


# ---------------------------------------------------------------- not-built entries
def test_not_built_entries_name_the_options_rows_and_views():
    s = specmod.load()
    nb = unmet.not_built(s)
    opamp_rows = [r for r, row in s["table"].items() if "opamp" in row["blocks"]]
    assert opamp_rows == ["dc_gain", "gbw", "pm", "out_range", "slew", "settle", "offset_sigma", "i_amp", "area"]
    want = ([("hv33_opamp", r) for r in opamp_rows + list(specmod.OPTION_VIEWS)]
            + [("hv33_th", r) for r in ["sndr"] + list(specmod.OPTION_VIEWS)])
    assert [(e["block"], e["row"]) for e in nb] == want
    for e in nb:
        assert e["kind"] == "not built" and e["option"] == "hv33"
        if e["row"] in s["table"]:
            t = s["table"][e["row"]]
            assert (e["limit"], e["brief"], e["direction"], e["unit"]) == (t["limit"], t["brief"], t["direction"], t["unit"])
            assert e["corners_to_run"] == 45 and "2.97 3.3 3.63 V" in e["reason"]


def test_a_built_option_leaves_the_list():
    s = copy.deepcopy(specmod.load())
    s["supply_options"]["hv33"]["built"] = True
    assert unmet.not_built(s) == []


def test_the_committed_list_holds_what_the_spec_and_faults_derive():
    """reports/unmet.yaml was written by the code path, not by hand: its not-built entries are exactly
    what the spec and fullrate/faults.py give today (a spec change without regeneration fails here)."""
    listed = unmet.load()
    derived = unmet.not_built(specmod.load(), faults.missing_brief_faults())
    strip = lambda e: {k: v for k, v in e.items() if k not in ("cause", "out_of_reach")}
    assert [strip(e) for e in listed if e.get("kind") == "not built"] == derived
    assert all(e.get("kind") in ("measured", "not built") for e in listed)


def test_brief_faults_are_the_briefs_words_and_all_planted():
    from test_supply_option import brief_text
    brief = " ".join(brief_text().split())
    for words in faults.BRIEF_FAULTS:
        assert words in brief, words
    # every fault the brief lists (its table's faults and CI's) has its entry
    import re
    named = re.search(r"Planted faults that must fail: (.*?)\.\s", brief).group(1)
    named = re.split(r", | and ", named) + re.search(r"CI also plants faults \((.*?)\)", brief).group(1).split(", ")
    assert len(named) == 8, named
    for n in named:
        assert any(w.startswith(n) for w in faults.BRIEF_FAULTS), n
    assert faults.missing_brief_faults() == {}
    assert all(f in faults.ALL for fs in faults.BRIEF_FAULTS.values() for f in fs)


def test_a_fault_the_brief_names_and_faults_py_drops_is_not_built():
    planted = [f for f in faults.ALL if f != "gate_short"]
    miss = faults.missing_brief_faults(planted)
    assert miss == {"a gate short (LVS)": ["gate_short"]}
    nb = unmet.not_built(specmod.load(), miss)[-1]
    assert (nb["block"], nb["row"], nb["kind"]) == ("faults", "gate_short", "not built")
    assert "unmet faults" in unmet.lines([nb])[0] and "NOT BUILT (a gate short (LVS))" in unmet.lines([nb])[0]


def test_unmet_prints_not_built_entries_one_line_each_in_the_count(lst, capsys):
    nb = unmet.not_built(specmod.load())
    lst([entry()] + nb)
    st = cli.main(["unmet"])
    out = capsys.readouterr().out.splitlines()
    assert st == 0
    assert len([ln for ln in out if ln.startswith("unmet ")]) == 1 + len(nb) == 19
    assert sum("NOT BUILT" in ln for ln in out) == 18
    assert out[-1].startswith(f"release blocked: 19 rows not met (18 not built")


def test_refresh_command_rewrites_not_built_entries_keeps_measured(lst, capsys):
    lst([entry()])                                           # a list written before the option was described
    assert cli.main(["unmet", "--refresh"]) == 0
    es = unmet.load()
    assert es[0] == entry() and len(es) == 1 + 18
    assert capsys.readouterr().out.splitlines()[-1].startswith("release blocked: 19 rows not met")


# ---------------------------------------------------------------- make check is not confused
def _trow(block, fig, corner, value, limit=60, direction="min", unit="dB"):
    ok, m = check.judge({"limit": limit, "direction": direction}, value)
    return {"block": block, "corner": corner, "figure": fig, "name": fig, "unit": unit, "value": value,
            "limit": limit, "brief": limit, "direction": direction, "margin": m, "pass": ok, "deck": "d",
            "ran": True, "error": ""}


def test_check_with_not_built_entries_on_the_list(lst):
    s = specmod.load()
    rows = [_trow("th_x", "sndr", "tt_27C_1p80V", 39.0, 54)]
    unmet.write(rows, unbuilt=unmet.not_built(s))
    assert check.finish(s, rows, [], "t", 0.0) == 0                      # the measured rows still match
    assert unmet.compare(rows, unmet.load()) == ([], [])
    # a not-built block that now runs: a failing row is a new miss, a passing one makes the entry stale
    fail = [_trow("hv33_opamp", "dc_gain", "tt_27C_3p30V", 59.99)]
    new, stale = unmet.compare(fail, unmet.load())
    assert [r["corner"] for r in new] == ["tt_27C_3p30V"] and stale == []
    assert check.finish(s, rows + fail, [], "t", 0.0) == 1
    ok = [_trow("hv33_opamp", "dc_gain", "tt_27C_3p30V", 60.01)]
    assert unmet.compare(ok, unmet.load()) == ([], [("hv33_opamp", "dc_gain", "tt_27C_3p30V")])
    assert check.finish(s, rows + ok, [], "t", 0.0) == 1


# ---------------------------------------------------------------- the Makefile's release recipe
def _repo(tmp_path: Path) -> Path:
    """A throwaway git repository holding the package, the spec, the Makefile and a design log (the real
    repository is never tagged); its venv stamp is fresh, so `make release` runs only its own recipe."""
    r = tmp_path / "repo"
    shutil.copytree(ROOT / "fullrate", r / "fullrate", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "spec", r / "spec")
    for f in ("Makefile", "requirements.txt"):
        shutil.copy(ROOT / f, r / f)
    (r / "reports").mkdir()
    (r / "reports" / "design-log.md").write_text(LOG)
    (r / ".venv").mkdir()
    (r / ".venv" / ".installed").touch()
    env = {**os.environ, "GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
           "GIT_COMMITTER_EMAIL": "t@t", "GIT_CONFIG_GLOBAL": os.devnull}
    for c in (["init", "-q"], ["add", "-A"], ["commit", "-qm", "init"]):
        subprocess.run(["git", *c], cwd=r, env=env, check=True, capture_output=True)
    return r


def _make_release(r: Path, es: list[dict]) -> tuple[subprocess.CompletedProcess, str]:
    unmet._save(es, r / "reports" / "unmet.yaml")
    env = {**os.environ, "GIT_COMMITTER_NAME": "t", "GIT_COMMITTER_EMAIL": "t@t", "GIT_CONFIG_GLOBAL": os.devnull}
    p = subprocess.run(["make", "-s", "release", f"VPY={sys.executable}"], cwd=r, env=env, capture_output=True, text=True)
    tags = subprocess.run(["git", "tag"], cwd=r, capture_output=True, text=True).stdout
    return p, tags


def test_make_release_tags_only_when_allowed(tmp_path):
    r = _repo(tmp_path)
    p, tags = _make_release(r, [entry()])
    assert p.returncode != 0 and "release blocked: 1 rows not met" in p.stdout and tags == ""
    p, tags = _make_release(r, unmet.not_built(specmod.load())[:1])
    assert p.returncode != 0 and tags == ""
    p, tags = _make_release(r, [oor(n=2)])
    assert p.returncode != 0 and tags == ""
    p, tags = _make_release(r, [oor()])
    assert p.returncode == 0, p.stderr
    assert "release allowed" in p.stdout and tags.startswith("release-")
