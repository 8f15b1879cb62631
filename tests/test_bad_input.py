"""Bad input gives one line naming the field, tool or kit, and exit 2 (no traceback)."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from fullrate import BUILD

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def _run(args, **env):
    e = {**os.environ, **env}
    p = subprocess.run([sys.executable, "-m", "fullrate", *args], capture_output=True, text=True, cwd=ROOT, env=e)
    return p.returncode, p.stderr.strip(), p.stdout


@pytest.mark.parametrize("case, env, expect", [
    ("missing kit", {"PDK_ROOT": str(CASES / "nokit")}, "kit missing"),
    ("kit without combined", {"PDK_ROOT": str(CASES / "kit_without_combined")}, "libs.tech/combined does not exist"),
    ("wrong ngspice", {"PATH": f"{CASES / 'fake_tools'}:{os.environ['PATH']}"}, "ngspice is 44, the flow needs 45"),
])
def test_kit_and_tools_one_line(case, env, expect):
    rc, err, _ = _run(["check-spec"], **env)
    assert rc == 2, (case, err)
    assert "\n" not in err and "Traceback" not in err, err
    assert expect in err, err


def test_wrong_magic_version():
    # ngspice real, magic fake: the ngspice check passes and Magic's version is named
    d = CASES / "fake_tools"
    tmp = BUILD / "tests" / "fake_magic_only"      # this worker's run folder (conftest)
    tmp.mkdir(parents=True, exist_ok=True)
    link = tmp / "magic"
    if not link.exists():
        link.symlink_to(d / "magic")
    rc, err, _ = _run(["check-spec"], PATH=f"{tmp}:{os.environ['PATH']}")
    assert rc == 2 and "magic is 8.2, the flow needs 8.3" in err, err


def test_a_study_step_checks_the_kit_too():
    # not only check-spec: any step that simulates stops at once with the same line
    rc, err, _ = _run(["design"], PDK_ROOT=str(CASES / "nokit"))
    assert rc == 2 and err.startswith("kit missing") and "\n" not in err, err


def test_good_input_passes_the_same_checks():
    # the planted faults above are the only difference: the real kit and tools pass
    rc, err, out = _run(["check-spec"])
    assert rc == 0 and "spec ok" in out, err
