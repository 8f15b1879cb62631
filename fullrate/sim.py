"""Run ngspice decks in parallel, one thread each, with a timeout and a progress line.

A deck writes its results with `echo`/`print` lines of the form `RESULT name value` to stdout;
`parse_results` collects them. A deck that fails, times out or does not print `RESULT done 1`
is reported as failed with its name: never dropped, never counted as a pass.
"""
from __future__ import annotations

import functools
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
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


class ToolMissing(RuntimeError):
    pass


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
    timeout: float = 300.0
    label: str = ""         # e.g. "opamp_a tt_27C_1p80V loopgain"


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


def run_one(job: Job) -> Result:
    t0 = time.time()
    log = job.deck.with_suffix(".log")
    try:
        p = subprocess.run([NGSPICE, "-b", job.deck.name], cwd=job.deck.parent,
                           capture_output=True, text=True, timeout=job.timeout,
                           env={**os.environ, "OMP_NUM_THREADS": "1"})
        text = p.stdout + "\n" + p.stderr
    except subprocess.TimeoutExpired as e:
        log.write_text(str(e.stdout or ""))
        return Result(job.name, False, error=f"timeout after {job.timeout:.0f} s", seconds=time.time() - t0, log=log)
    except FileNotFoundError:
        raise ToolMissing("tool missing: ngspice is not on PATH") from None
    log.write_text(text)
    vals = parse_results(text)
    ok = vals.get("done") == 1.0
    err = ""
    if not ok:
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


RAN: list[Job] = []     # every job run in this process (the benchmark re-runs the same decks raw)


def run_all(jobs: list[Job], quiet: bool = False) -> dict[str, Result]:
    """Run every job on all cores; print `[done/total] label` as each one finishes."""
    require(NGSPICE)
    RAN.extend(jobs)
    out: dict[str, Result] = {}
    total = len(jobs)
    with ThreadPoolExecutor(max_workers=workers()) as ex:
        futs = {ex.submit(run_one, j): j for j in jobs}
        for i, f in enumerate(as_completed(futs), 1):
            j = futs[f]
            r = f.result()
            out[j.name] = r
            if not quiet:
                st = "ok" if r.ok else f"FAILED ({r.error})"
                print(f"  [{i}/{total}] {j.label or j.name}: {st} {r.seconds:.1f}s", file=sys.stderr, flush=True)
    return out
