"""The spec loader accepts the project spec and rejects each bad case with one line naming the field."""
import json
from pathlib import Path

import pytest

from fullrate import spec

CASES = Path(__file__).parent / "cases"
BAD = json.loads((CASES / "bad_specs.json").read_text())


def test_project_spec_loads_with_every_brief_row():
    s = spec.load()
    assert set(spec.REQUIRED_ROWS) <= set(s["table"])
    assert len(spec.all_corners(s)) == 45
    for rid, row in s["table"].items():
        assert row["limit"] == row["brief"] or row.get("revised"), rid


def test_at_least_eight_bad_cases():
    assert len(BAD) >= 8


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_spec_rejected_with_one_line(name):
    with pytest.raises(spec.SpecError) as e:
        spec.load(CASES / name)
    msg = str(e.value)
    assert "\n" not in msg
    assert BAD[name] in msg, msg


def test_cli_prints_one_error_line(tmp_path):
    import subprocess, sys
    p = subprocess.run([sys.executable, "-m", "fullrate", "check-spec", str(CASES / "bad_corner.yaml")],
                       capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert p.returncode == 2
    assert p.stderr.strip().count("\n") == 0 and "unknown corner" in p.stderr
