"""The shared ngspice workers (fullrate.sim): stages run side by side never run more decks at once
than the worker count, the same deck asked for twice at once runs once, two different decks under
one name are refused, and queued decks start longest-expected first. Each check fails on a planted
fault. The decks are real ngspice decks that note their start and end instants; ordering and overlap
are read from those recorded events, never held against a wall-clock limit (a loaded machine would
trip one)."""
from __future__ import annotations

import json
import threading

import pytest

from fullrate import sim

SLEEP = 0.6


def deck(d, name, stamp, extra=""):
    note = stamp.with_suffix(".sh")
    note.write_text(f'echo "$1 $2 $(date +%s.%N)" >> {stamp}\n')
    p = d / f"{name}.spice"
    p.write_text(f"* {name}{extra}\n.control\nshell sh {note} start {name}\nshell sleep {SLEEP}\n"
                 f"shell sh {note} end {name}\necho \"RESULT done 1\"\n.endc\n.end\n")
    return sim.Job(name, p)


def peak_overlap(stamp):
    ev = []
    for ln in stamp.read_text().split("\n"):
        if ln:
            kind, _name, t = ln.split()
            ev.append((float(t), 1 if kind == "start" else -1))
    live = peak = 0
    for _t, d in sorted(ev, key=lambda e: (e[0], e[1])):
        live += d
        peak = max(peak, live)
    return peak


def starts(stamp):
    return [ln.split()[1] for ln in stamp.read_text().split("\n") if ln.startswith("start")]


@pytest.fixture
def fresh(monkeypatch, tmp_path):
    """A scheduler of its own, 2 workers, timings in tmp."""
    monkeypatch.setenv("FULLRATE_JOBS", "2")
    monkeypatch.setattr(sim, "TIMINGS", tmp_path / "timings.json")
    s = sim._Scheduler()
    monkeypatch.setattr(sim, "_SCHED", s)
    return s


def two_stages(tmp_path):
    stamp = tmp_path / "stamp.txt"
    a = [deck(tmp_path, f"a{i}", stamp) for i in range(3)]
    b = [deck(tmp_path, f"b{i}", stamp) for i in range(3)]
    ra, rb = sim.side_by_side(lambda: sim.run_all(a, quiet=True), lambda: sim.run_all(b, quiet=True))
    assert all(r.ok for r in list(ra.values()) + list(rb.values()))
    return stamp


def test_stages_side_by_side_share_the_workers(fresh, tmp_path):
    stamp = two_stages(tmp_path)
    assert peak_overlap(stamp) == 2        # both workers used, never more


def test_planted_per_stage_pools_are_caught(fresh, tmp_path, monkeypatch):
    # planted fault: each stage's run_all gets workers of its own (the old per-call pool)
    monkeypatch.setattr(sim._Scheduler, "submit", lambda self, job: _own_pool(job))
    stamp = two_stages(tmp_path)
    assert peak_overlap(stamp) > 2


_POOLS = threading.local()


def _own_pool(job):
    from concurrent.futures import ThreadPoolExecutor
    if not hasattr(_POOLS, "ex"):
        _POOLS.ex = ThreadPoolExecutor(max_workers=2)
    return _POOLS.ex.submit(sim.run_one, job)


def test_same_deck_at_once_runs_once(fresh, tmp_path):
    stamp = tmp_path / "stamp.txt"
    j = deck(tmp_path, "k0", stamp)
    r1, r2 = sim.side_by_side(lambda: sim.run_all([j], quiet=True), lambda: sim.run_all([j], quiet=True))
    assert r1["k0"].ok and r2["k0"].ok
    assert starts(stamp) == ["k0"]


def test_planted_no_dedupe_is_caught(fresh, tmp_path, monkeypatch):
    stamp = tmp_path / "stamp.txt"
    j = deck(tmp_path, "k0", stamp)
    monkeypatch.setattr(fresh, "inflight", _Forgetful())     # planted: the in-flight table forgets
    sim.side_by_side(lambda: sim.run_all([j], quiet=True), lambda: sim.run_all([j], quiet=True))
    assert starts(stamp) != ["k0"]


class _Forgetful(dict):
    def __setitem__(self, k, v):
        pass


def test_one_deck_file_with_two_texts_at_once_refused(fresh, tmp_path):
    stamp = tmp_path / "stamp.txt"
    hold = deck(tmp_path, "h0", stamp), deck(tmp_path, "h1", stamp)     # keep both workers busy
    f0 = [fresh.submit(h) for h in hold]
    fresh.submit(deck(tmp_path, "n", stamp))
    with pytest.raises(RuntimeError, match="asked for twice at once with different text"):
        fresh.submit(deck(tmp_path, "n", stamp, extra=" other"))     # the same file rewritten
    for f in f0:
        f.result()


def test_same_name_in_two_folders_runs_twice(fresh, tmp_path):
    """Deck names repeat across folders (two check runs side by side): each file runs."""
    stamp = tmp_path / "stamp.txt"
    (tmp_path / "x").mkdir()
    a, b = deck(tmp_path, "k0", stamp), deck(tmp_path / "x", "k0", stamp)
    ra, rb = sim.side_by_side(lambda: sim.run_all([a], quiet=True), lambda: sim.run_all([b], quiet=True))
    assert ra["k0"].ok and rb["k0"].ok and starts(stamp) == ["k0", "k0"]


def order_of_four(sched, tmp_path, monkeypatch):
    stamp = tmp_path / "stamp.txt"
    sim.TIMINGS.write_text(json.dumps({"s0": 1.0, "s1": 9.0, "s2": 5.0, "s3": 7.0}))
    jobs = [deck(tmp_path, f"s{i}", stamp) for i in range(4)]
    monkeypatch.setenv("FULLRATE_JOBS", "1")     # one worker: the start order is the queue order
    f = sched.submit(deck(tmp_path, "first", stamp))    # holds the worker while the four are queued
    res = sim.run_all(jobs, quiet=True)
    f.result()
    assert all(r.ok for r in res.values())
    return starts(stamp), res


def test_longest_expected_first(fresh, tmp_path, monkeypatch):
    order, res = order_of_four(fresh, tmp_path, monkeypatch)
    assert order == ["first", "s1", "s3", "s2", "s0"]
    # the next run's order comes from this run's own measurements: each deck's seconds as it ran
    saved = json.loads(sim.TIMINGS.read_text())
    assert {k: saved[k] for k in res} == {k: round(r.seconds, 2) for k, r in res.items()}


def test_planted_no_timings_is_caught(fresh, tmp_path, monkeypatch):
    monkeypatch.setattr(sim._Scheduler, "expected", lambda self, name: 0.0)   # planted: order ignored
    assert order_of_four(fresh, tmp_path, monkeypatch)[0] != ["first", "s1", "s3", "s2", "s0"]


def order_with_gate(sched, tmp_path, monkeypatch):
    """Three long queued decks and one short deck that gates others (a .noise sizing deck)."""
    stamp = tmp_path / "stamp.txt"
    sim.TIMINGS.write_text(json.dumps({"g0": 0.5, "l0": 9.0, "l1": 8.0, "l2": 7.0}))
    jobs = [deck(tmp_path, f"l{i}", stamp) for i in range(3)]
    gate = deck(tmp_path, "g0", stamp)
    gate.gates = True
    monkeypatch.setenv("FULLRATE_JOBS", "1")
    # the worker holds "first" before the others are queued (else the gate may overtake it in the heap):
    # wait for the event of its start, not for a time
    started = threading.Event()
    real = sim.run_one

    def run_one(job):
        if job.name == "first":
            started.set()
        return real(job)
    monkeypatch.setattr(sim, "run_one", run_one)
    f = sched.submit(deck(tmp_path, "first", stamp))
    started.wait()
    res = sim.run_all(jobs + [gate], quiet=True)
    f.result()
    assert all(r.ok for r in res.values())
    return starts(stamp)


def test_gating_deck_starts_before_the_queue(fresh, tmp_path, monkeypatch):
    assert order_with_gate(fresh, tmp_path, monkeypatch) == ["first", "g0", "l0", "l1", "l2"]


def test_planted_gate_ignored_is_caught(fresh, tmp_path, monkeypatch):
    # planted: the gate flag is dropped on submit (the old longest-first order alone)
    real = sim._Scheduler.submit

    def drop_gate(self, job):
        job.gates = False
        return real(self, job)
    monkeypatch.setattr(sim._Scheduler, "submit", drop_gate)
    assert order_with_gate(fresh, tmp_path, monkeypatch) == ["first", "l0", "l1", "l2", "g0"]




def _floor_case(tmp_path):
    stamp = tmp_path / "stamp.txt"
    res = sim.run_all([deck(tmp_path, f"f{i}", stamp) for i in range(4)], quiet=True)
    busy = sum(r.seconds for r in res.values())
    return f"4 decks, {busy:.0f} deck-seconds on 2 workers: floor {busy / 2:.0f} s, wall 10 s ({10 / (busy / 2):.2f}x the floor)"


def test_load_line_floor(fresh, tmp_path):
    """The floor is the summed deck seconds over the workers: 4 decks of ~SLEEP s on 2 workers."""
    want = _floor_case(tmp_path)
    assert sim.load_line(10.0) == want


def test_planted_floor_over_one_worker_is_caught(fresh, tmp_path, monkeypatch):
    want = _floor_case(tmp_path)
    monkeypatch.setattr(sim, "workers", lambda: 1)     # planted: the floor taken over one worker
    assert sim.load_line(10.0) != want
