"""CI installs what it uses: .ci/setup against the README's install table, its one-line stops, netgen's version."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SETUP = ROOT / ".ci" / "setup"


def setup_lists(text: str) -> tuple[set, set]:
    """(Debian packages .ci/setup installs, tools it names as built from source)."""
    apt = set(re.findall(r'^\s*"[^"|]*\|([\w.+-]+)"\s*$', text.split("APT_NEEDS=(")[1].split("\n)")[0], re.M))
    built = set(re.findall(r'^\s*"(\w+)\|', text.split("BUILT=(")[1].split("\n)")[0], re.M))
    return apt, built


def readme_lists(text: str) -> tuple[set, set]:
    """(packages the install table installs with apt-get, tools whose row says 'built from source')."""
    table = text.split("## Installing the tools")[1].split("\n## ")[0]
    rows = [r for r in table.splitlines() if r.startswith("| ") and not r.startswith("| tool")]
    apt, built = set(), set()
    for r in rows:
        tool, how = [c.strip() for c in r.strip("|").split("|")][:2]
        apt |= set(re.findall(r"`apt-get install ([\w.+-]+)`", how))
        if how.startswith("built from source"):
            built.add(tool.split()[0].lower())
    return apt, built


def mismatches(readme: str, setup: str) -> list[str]:
    ra, rb = readme_lists(readme)
    sa, sb = setup_lists(setup)
    return ([f"apt {p}: README only" for p in ra - sa] + [f"apt {p}: .ci/setup only" for p in sa - ra]
            + [f"built {t}: README only" for t in rb - sb] + [f"built {t}: .ci/setup only" for t in sb - rb])


def test_install_table_and_setup_agree():
    readme, setup = (ROOT / "README.md").read_text(), SETUP.read_text()
    sa, sb = setup_lists(setup)
    assert {"python3.11", "python3.11-venv", "klayout", "netgen-lvs"} <= sa and {"ngspice", "magic", "openvaf"} == sb
    assert mismatches(readme, setup) == []


def test_install_table_planted_differences_fail():
    readme, setup = (ROOT / "README.md").read_text(), SETUP.read_text()
    dropped = readme.replace("`apt-get install klayout`", "KLayout's own package")
    assert mismatches(dropped, setup) == ["apt klayout: .ci/setup only"]
    extra = setup.replace('"command -v klayout|klayout"', '"command -v klayout|klayout"\n  "command -v xterm|xterm"')
    assert mismatches(readme, extra) == ["apt xterm: .ci/setup only"]
    unbuilt = readme.replace("| Magic 8.3 | built from source", "| Magic 8.3 | `apt-get install magic`")
    assert set(mismatches(unbuilt, setup)) == {"apt magic: README only", "built magic: .ci/setup only"}


def _path_without(tmp: Path, drop: str) -> str:
    """A PATH with the study's tools linked from where they are now, less `drop`, then the system folders."""
    d = tmp / "bin"
    d.mkdir()
    for t in ("ngspice", "magic", "netgen", "openvaf", "klayout"):
        w = shutil.which(t)
        if t != drop and w:
            (d / t).symlink_to(w)
    return f"{d}:/usr/bin:/bin"


def _setup(path: str, tmp: Path):
    env = {**os.environ, "PATH": path, "HOME": str(tmp)}
    return subprocess.run(["bash", str(SETUP)], capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)


def test_setup_stops_on_a_tool_debian_does_not_serve(tmp_path):
    p = _setup(_path_without(tmp_path, "openvaf"), tmp_path)
    out = p.stdout.strip().splitlines()
    assert p.returncode == 2 and out[-1].startswith("tool missing: OpenVAF"), p.stdout + p.stderr
    assert "cargo" in out[-1] and "Traceback" not in p.stderr


def test_setup_passes_with_every_tool(tmp_path):
    p = _setup(_path_without(tmp_path, ""), tmp_path)
    assert p.returncode == 0 and "spec ok" in p.stdout, p.stdout + p.stderr


def test_wrong_netgen_major_is_named():
    env = {**os.environ, "PATH": f"{CASES / 'fake_netgen'}:{os.environ['PATH']}"}
    p = subprocess.run([sys.executable, "-m", "fullrate", "check-spec"], capture_output=True, text=True, cwd=ROOT, env=env)
    assert p.returncode == 2 and p.stderr.strip() == (
        f"tool version: netgen is 1.4, the flow needs 1.5 ({CASES / 'fake_netgen' / 'netgen'})"), p.stderr
