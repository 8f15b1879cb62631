"""Provenance of every report: git revision and dirtiness, spec hash, seed, corners, tool and kit versions."""
from __future__ import annotations

import functools
import json
import subprocess

from . import ROOT
from .sim import PDK_ROOT


def _out(cmd: list[str]) -> str:
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT, stdin=subprocess.DEVNULL)
        return (p.stdout + p.stderr).strip()
    except OSError:
        return "not found"


def _first(text: str, key: str = "") -> str:
    for line in text.splitlines():
        if key.lower() in line.lower():
            return line.strip(" *")
    return "unknown"


@functools.lru_cache(maxsize=1)
def tools() -> dict:
    info = PDK_ROOT / "sky130A" / ".config" / "nodeinfo.json"
    try:
        kit = json.loads(info.read_text()).get("commit", {})
        kit = kit.get("open_pdks", str(kit)) if isinstance(kit, dict) else str(kit)
    except (OSError, ValueError):
        kit = "unknown"
    return {
        "ngspice": _first(_out(["ngspice", "-v"]), "ngspice-"),
        "magic": _first(_out(["magic", "-dnull", "-noconsole", "--version"])),
        "netgen": _first(_out(["netgen", "-batch", "quit"]), "netgen"),
        "klayout": _first(_out(["klayout", "-v"])),
        "openvaf": _first(_out(["openvaf", "--version"])),
        "open_pdks (sky130A)": kit,
    }


def git() -> tuple[str, bool]:
    rev = _out(["git", "rev-parse", "--short=12", "HEAD"])
    dirty = bool(_out(["git", "status", "--porcelain", "--untracked-files=no"]))
    return rev, dirty


def record(spec: dict) -> dict:
    rev, dirty = git()
    return {"git": rev, "dirty": dirty, "spec_hash": spec.get("_hash", "?"), "seed": spec["seed"],
            "corners": f"{len(spec['corners']['process'])}x{len(spec['corners']['temp'])}x{len(spec['corners']['vdd'])}",
            **tools()}


def block(spec: dict) -> str:
    r = record(spec)
    return ("> provenance: git " + r["git"] + (" (dirty tree)" if r["dirty"] else "") +
            f"; spec {r['spec_hash']}; seed {r['seed']}; corners {r['corners']}; " +
            "; ".join(f"{k} {v}" for k, v in r.items() if k not in ("git", "dirty", "spec_hash", "seed", "corners")))
