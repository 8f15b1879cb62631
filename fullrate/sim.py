"""Run ngspice decks in parallel, one thread each, bounded by counts, with a progress line.

A deck writes its results with `echo`/`print` lines of the form `RESULT name value` to stdout;
`parse_results` collects them. A deck that fails, reaches its timepoint budget or does not print
`RESULT done 1` is reported as failed with its name: never dropped, never counted as a pass.

Limits are counts, never seconds, so that a loaded or slow machine gives the same answer as an idle
one: every transient stops after a timepoint budget (`stop after N`, tran_budget), every DC and
operating point is held to ngspice's iteration counts (COUNTS), Monte Carlo and sweeps to their
sample and point counts. ngspice itself runs without a wall-clock limit: a hang is a bug to report.
"""
from __future__ import annotations

import functools
import math
import os
import re
import shutil
import subprocess
import sys
import time
import heapq
import itertools
import json
import threading
from concurrent.futures import Future, ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, ROOT

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
KIT_LIB = COMBINED / "sky130.lib.spice"     # the kit's own library (the exactness test's reference)
LIB = KIT_LIB                               # kept for the device report's provenance line
SPINIT = COMBINED / "spinit"
MODEL_TEMPLATE = ROOT / "models" / "sky130_continuous.lib.j2"
MODEL_LIB = BUILD / "models" / "sky130_continuous.lib"
# the corner sections the study uses: process corners, their mismatch twins, global process MC
SECTIONS = [c for p in ("tt", "ss", "ff", "sf", "fs") for c in (p, f"{p}_mm")] + ["mc"]
NGSPICE = os.environ.get("NGSPICE", "ngspice")

_RES = re.compile(r"^RESULT[ \t]+(\S+)[ \t]+(\S+)", re.M)

# Iteration counts of every DC and operating-point solution, stated in every deck (`{{ counts }}` in the
# templates): ngspice 45's own values (its `option` command prints them), so that stating them moves
# no figure. itl1: Newton iterations of an operating point; itl2: per point of a DC sweep; itl4: per
# transient timepoint; gminsteps=1 / srcsteps=1: ngspice's stepping when the plain solve fails.
COUNTS = ".options itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1"
# Transient budget: TRAN_FACTOR x the timepoints the maximum step alone forces (tstop / maxstep). The
# decks take 1.0x that floor (op-amp step, and start-up at 133 of 135 corners) to 5.6x (flip-around FFT:
# the clock edges and every kT/C noise step are breakpoints, each followed by short steps), measured on
# every deck of the short form, the flip-around FFT at five corners and the extracted front ends at tt;
# and 39.4x by opamp_b's start-up ramp at fs/27/1.8 and fs/27/1.98 of the full run (29 531 points: the
# buffer rings while the supply ramps through 0.63..1.39 V, then settles; the start-up figure is met).
# 100 leaves 2.5x over the most a deck took: a deck that reaches the budget has run away, never merely
# run on a slow machine.
TRAN_FACTOR = 100
_TRAN = re.compile(r"(?m)^[ \t]*tran[ \t]")
_STOP = re.compile(r"(?m)^[ \t]*stop[ \t]+after[ \t]+(\d+)")
_POINTS = re.compile(r"(?m)^RESULT[ \t]+tran_points[ \t]+(\d+)")


def tran_budget(tstop: float, maxstep: float) -> int:
    """Timepoint budget of a transient to tstop with this maximum step (`stop after N` in its deck)."""
    return math.ceil(TRAN_FACTOR * tstop / maxstep)


class ToolMissing(RuntimeError):
    pass


# tools whose major version the decks and scripts were written against: (command, probe, pattern, major)
TOOL_VERSIONS = {
    "ngspice": ([NGSPICE, "-v"], r"ngspice-(\d+)", "45"),
    "magic": (["magic", "--version"], r"^(\d+\.\d+)", "8.3"),
    "klayout": (["klayout", "-v"], r"KLayout (\d+\.\d+)", "0.30"),
    "netgen": (["netgen", "-batch", "quit"], r"Netgen (\d+\.\d+)", "1.5"),
}
OTHER_TOOLS = ("openvaf",)   # OpenVAF-reloaded prints no version: the tests compile models/opamp.va with it


def check_kit() -> None:
    """One line naming what is wrong with the kit (raised as ToolMissing: exit 2)."""
    kit = PDK_ROOT / "sky130A"
    if not kit.is_dir():
        raise ToolMissing(f"kit missing: {kit} does not exist (set PDK_ROOT to the folder holding sky130A)")
    if not COMBINED.is_dir():
        raise ToolMissing(f"kit incomplete: {COMBINED} does not exist (the study needs libs.tech/combined)")
    for f in (KIT_LIB, SPINIT):
        if not f.is_file():
            raise ToolMissing(f"kit incomplete: {f} does not exist")


def check_tools(names=None) -> None:
    """Each tool on PATH, and at the major version the flow was written for (one line, exit 2)."""
    for name in names or list(TOOL_VERSIONS) + list(OTHER_TOOLS):
        require(TOOL_VERSIONS[name][0][0] if name in TOOL_VERSIONS else name)
        if name not in TOOL_VERSIONS:
            continue
        cmd, pat, want = TOOL_VERSIONS[name]
        try:
            p = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        except OSError as e:
            raise ToolMissing(f"tool unusable: {name} ({' '.join(cmd)}): {e}") from None
        m = re.search(pat, p.stdout + p.stderr, re.M)
        got = m.group(1) if m else "unknown"
        if got != want:
            raise ToolMissing(f"tool version: {name} is {got}, the flow needs {want} ({shutil.which(cmd[0])})")


def require(tool: str) -> str:
    path = shutil.which(tool)
    if not path:
        raise ToolMissing(f"tool missing: {tool} is not on PATH")
    return path


def kit_sections(kit_lib: Path = KIT_LIB, drop: str = "") -> list[dict]:
    """The kit's corner sections, read from its own library, without the `corners/` includes.

    `corners/<c>.spice` and `corners/<c>/specialized_cells.spice` load the legacy discrete device models
    (several MB), which no device of this study instantiates; they are nearly all of a deck's load time.
    Everything else stays: the `continuous/` models, and the small `rescap/` and `parameters/` files
    (the fixed-width res_high_po_* wrappers that Magic's extraction names). `drop` removes one include
    (the exactness test's planted fault)."""
    text = kit_lib.read_text()
    out = []
    for name in SECTIONS:
        m = re.search(rf"(?ms)^\.lib {name}\s*$(.*?)^\.endl {name}\b", text)
        if not m:
            raise ToolMissing(f"tool missing: section '{name}' not found in the SKY130 library {kit_lib}")
        body = m.group(1)
        par = dict(re.findall(r"(?m)^\.param (MC_MM_SWITCH|MC_PR_SWITCH)=(\d)", body))
        incs = [f.strip('"') for f in re.findall(r"(?m)^\.include (\S+)", body)]
        files = [f for f in incs if not f.startswith("corners/") and not (drop and drop in f)]
        out.append(dict(name=name, mm=par["MC_MM_SWITCH"], pr=par["MC_PR_SWITCH"], files=files))
    return out


@functools.lru_cache(maxsize=None)
def _model_text(drop: str = "") -> str:
    if not KIT_LIB.exists():
        raise ToolMissing(f"tool missing: SKY130 model library {KIT_LIB} (set PDK_ROOT)")
    import jinja2
    return jinja2.Template(MODEL_TEMPLATE.read_text(), keep_trailing_newline=True).render(
        kit=str(COMBINED), sections=kit_sections(drop=drop))


def model_lib(dest: Path = MODEL_LIB, drop: str = "") -> Path:
    """Render the project's model entry point (build/models/), pointing into the kit where it lies."""
    text = _model_text(drop)
    dest.parent.mkdir(parents=True, exist_ok=True)
    if not dest.exists() or dest.read_text() != text:
        tmp = dest.with_suffix(f".{os.getpid()}.tmp")
        tmp.write_text(text)
        tmp.replace(dest)      # atomic: parallel steps never read half a file
    return dest


def lib_line(process: str, mismatch: bool = False) -> str:
    """Our corner section; `_mm` sections add per-instance mismatch (MC_MM_SWITCH)."""
    sec = f"{process}_mm" if mismatch else process
    if sec not in SECTIONS:
        raise ToolMissing(f"tool missing: model section '{sec}' (study sections: {' '.join(SECTIONS)})")
    return f".lib {model_lib()} {sec}"


def prepare_dir(d: Path) -> Path:
    """A deck directory with the kit's spinit plus one ngspice thread per process."""
    d.mkdir(parents=True, exist_ok=True)
    si = d / ".spiceinit"
    text = SPINIT.read_text() + "\nset num_threads=1\n"
    if not si.exists() or si.read_text() != text:
        si.write_text(text)
    return d


@dataclass
class Job:
    name: str               # unique deck name (shown in progress and in failures)
    deck: Path
    budget: int | None = None   # timepoints of each transient (`stop after N`, tran_budget); None: no transient
    label: str = ""         # e.g. "opamp_a tt_27C_1p80V loopgain"
    gates: bool = False     # other decks wait on its result (a .noise sizing deck): start it first


@dataclass
class Result:
    name: str
    ok: bool
    values: dict = field(default_factory=dict)
    error: str = ""
    seconds: float = 0.0
    log: Path | None = None


def parse_results(text: str) -> dict:
    out = {}
    for k, v in _RES.findall(text):
        try:
            out[k] = float(v)
        except ValueError:
            out[k] = float("nan")
    return out


def budget_error(job: Job, deck_text: str, out_text: str) -> str:
    """Why a deck broke its count bounds ("" when it kept them): a transient without the job's budget
    in its deck, one that did not report its timepoints, or one that reached the budget (ngspice's
    `stop after` interrupts it; the script goes on, so the RESULT lines alone cannot tell)."""
    if not _TRAN.search(deck_text):
        return ""
    stops = {int(n) for n in _STOP.findall(deck_text)}
    if job.budget is None or stops != {job.budget}:
        return f"transient without its timepoint budget (job {job.budget}, deck stop after {sorted(stops)})"
    points = [int(n) for n in _POINTS.findall(out_text)]
    if not points:
        return f"no 'RESULT tran_points' (timepoint budget {job.budget})"
    if max(points) >= job.budget or "simulation interrupted" in out_text:
        return f"timepoint budget reached: {max(points)} of {job.budget} timepoints"
    return ""


def run_one(job: Job) -> Result:
    t0 = time.time()
    log = job.deck.with_suffix(".log")
    deck_text = job.deck.read_text() if job.deck.exists() else ""
    try:
        p = subprocess.run([NGSPICE, "-b", job.deck.name], cwd=job.deck.parent,
                           capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
        text = p.stdout + "\n" + p.stderr
    except FileNotFoundError:
        raise ToolMissing("tool missing: ngspice is not on PATH") from None
    log.write_text(text)
    vals = parse_results(text)
    err = budget_error(job, deck_text, text)
    ok = vals.get("done") == 1.0 and not err
    if not ok and not err:
        m = re.search(r"(?im)^.*(error|singular|timestep too small|no convergence).*$", text)
        err = (m.group(0).strip() if m else f"no 'RESULT done 1' (exit {p.returncode})")[:160]
    return Result(job.name, ok, vals, err, time.time() - t0, log)


def workers() -> int:
    n = os.environ.get("FULLRATE_JOBS")
    if n:
        return max(1, int(n))
    try:     # cores this process may use (taskset), not the machine's count
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


RAN: list[Job] = []
IDLE_WAIT = 5.0     # s a worker with an empty queue waits for more before it ends (no deck is ever cut short)     # every job run in this process (the benchmark re-runs the same decks raw)


class _Scheduler:
    """One set of ngspice workers for the whole process. Stages that run at the same time (the
    flow runs independent stages in threads) share the cores instead of each leaving them idle
    behind its slowest deck; queued decks start longest-expected first (seconds of the same deck
    name in the last run, build/timings.json), so the long post-layout decks do not end a run
    alone. The order changes nothing but wall time: every deck is independent."""

    def __init__(self) -> None:
        self.cv = threading.Condition()
        self.heap: list = []
        self.seq = itertools.count()
        self.live = 0
        self.times: dict[str, float] | None = None
        self.inflight: dict[str, tuple[Path, str, Future]] = {}   # deck path -> (deck, its text, future)
        self.ran, self.busy = 0, 0.0    # decks run and their summed wall seconds (the run's floor / workers)

    def known(self) -> dict[str, float]:
        if self.times is None:
            try:
                self.times = json.loads(TIMINGS.read_text())
            except (OSError, ValueError):
                self.times = {}
        return self.times

    def expected(self, name: str) -> float:
        return self.known().get(name, float("inf"))     # unknown: first, in submission order

    def submit(self, job: Job) -> Future:
        """A deck file already queued or running with the same text (two stages sizing the same kT/C
        source, say) is run once and both callers get its result; the same file with another text at
        once is refused (one would overwrite the other's log)."""
        key = str(job.deck.resolve())
        text = job.deck.read_text() if job.deck.exists() else ""
        fut: Future = Future()
        with self.cv:
            same = self.inflight.get(key)
            if same:
                if same[1] == text:
                    return same[2]
                raise RuntimeError(f"deck {job.deck} asked for twice at once with different text ({job.name})")
            self.inflight[key] = (job.deck, text, fut)
            # a gating deck starts before every queued one: the decks it feeds must not wait behind
            # the queue (a second-long .noise deck held back leaves its FFT decks to end the run)
            heapq.heappush(self.heap, (not job.gates, -self.expected(job.name), next(self.seq), job, fut))
            while self.live < workers():
                self.live += 1
                threading.Thread(target=self._work, daemon=True).start()
            self.cv.notify()
        return fut

    def _work(self) -> None:
        while True:
            with self.cv:
                while not self.heap:
                    if not self.cv.wait(IDLE_WAIT) and not self.heap:
                        self.live -= 1          # idle: end (a later submit starts workers again)
                        return
                if self.live > workers():       # FULLRATE_JOBS lowered since: shed this worker
                    self.live -= 1
                    return
                *_, job, fut = heapq.heappop(self.heap)
            if not fut.set_running_or_notify_cancel():
                continue
            try:
                r = run_one(job)
            except BaseException as e:      # ToolMissing and the like reach the caller
                with self.cv:
                    self.inflight.pop(str(job.deck.resolve()), None)
                fut.set_exception(e)
                continue
            with self.cv:
                self.known()[job.name] = round(r.seconds, 2)
                self.ran += 1
                self.busy += r.seconds
                self.inflight.pop(str(job.deck.resolve()), None)
            fut.set_result(r)

    def save(self) -> None:
        with self.cv:
            if self.times:   # tmp + replace: a reader (another process on the same build) never sees half
                TIMINGS.parent.mkdir(parents=True, exist_ok=True)
                tmp = TIMINGS.with_name(f".{TIMINGS.name}.{os.getpid()}.tmp")
                tmp.write_text(json.dumps(self.times, sort_keys=True))
                os.replace(tmp, TIMINGS)


TIMINGS = BUILD / "timings.json"
_SCHED = _Scheduler()
_PRINT = threading.Lock()


def say(text: str, file=None) -> None:
    """Print a block of lines in one piece (stages running side by side do not interleave)."""
    with _PRINT:
        print(text, file=file or sys.stdout, flush=True)


def run_all(jobs: list[Job], quiet: bool = False) -> dict[str, Result]:
    """Run every job on the shared workers; print `[done/total] label` as each one finishes."""
    require(NGSPICE)
    RAN.extend(jobs)
    out: dict[str, Result] = {}
    total = len(jobs)
    futs = {_SCHED.submit(j): j for j in jobs}
    for i, f in enumerate(as_completed(futs), 1):
        j = futs[f]
        r = f.result()
        out[j.name] = r
        if not quiet:
            st = "ok" if r.ok else f"FAILED ({r.error})"
            say(f"  [{i}/{total}] {j.label or j.name}: {st} {r.seconds:.1f}s", file=sys.stderr)
    _SCHED.save()
    return out


def load_line(wall: float) -> str:
    """How close a run came to its floor: the summed deck seconds spread over the workers is the least
    wall time any orchestration of the same decks could take on them."""
    n, busy, w = _SCHED.ran, _SCHED.busy, workers()
    if not n or wall <= 0:
        return "no decks run"
    floor = busy / w
    return (f"{n} decks, {busy:.0f} deck-seconds on {w} workers: floor {floor:.0f} s, wall {wall:.0f} s "
            f"({wall / floor:.2f}x the floor)")


def side_by_side(*stages):
    """Run independent stages (callables) in threads at once; their decks share the workers above.
    Returns their results in order; an exception in one is raised after all have ended."""
    if len(stages) == 1:
        return [stages[0]()]
    with ThreadPoolExecutor(max_workers=len(stages)) as ex:
        futs = [ex.submit(s) for s in stages]
        return [f.result() for f in futs]
