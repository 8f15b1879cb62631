"""Same spec + seed -> byte-identical netlists, from two fresh processes with fresh build folders."""
import hashlib
import subprocess
import sys
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent


def _netlist_hashes(build: Path, spec: Path) -> dict:
    env = {**__import__("os").environ, "FULLRATE_BUILD": str(build), "PYTHONHASHSEED": "random"}
    p = subprocess.run([sys.executable, "-m", "fullrate", "design", str(spec)], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr[-2000:]
    files = sorted((build / "netlists").glob("*.spice"))
    assert [f.name for f in files] == ["opamp_a.spice", "opamp_b.spice", "opamp_c.spice"]
    return {f.name: hashlib.sha256(f.read_bytes()).hexdigest() for f in files}


def test_netlists_identical_across_processes(tmp_path):
    spec = ROOT / "spec" / "frontend.yaml"
    h1 = _netlist_hashes(tmp_path / "b1", spec)
    h2 = _netlist_hashes(tmp_path / "b2", spec)
    assert h1 == h2
    # the comparison can fail: a different seed must give different bytes (header names the seed)
    s = yaml.safe_load(spec.read_text())
    s["seed"] += 1
    other = tmp_path / "other.yaml"
    other.write_text(yaml.safe_dump(s))
    h3 = _netlist_hashes(tmp_path / "b3", other)
    assert h3 != h1
