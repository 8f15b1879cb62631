"""The deck timings (build/timings.json, read by every later run to order its queue) are replaced whole,
never half written."""
import json
from pathlib import Path

import pytest

from fullrate import sim


def test_timings_write_is_atomic(tmp_path, monkeypatch):
    """A writer that dies half way (here: after half the text) leaves the previous timings file whole."""
    t = tmp_path / "timings.json"
    t.write_text(json.dumps({"old_deck": 1.5}))
    monkeypatch.setattr(sim, "TIMINGS", t)
    s = sim._Scheduler()
    s.times = {f"deck_{i}": float(i) for i in range(200)}
    real = Path.write_text

    def dies_half_way(self, text, *a, **k):
        real(self, text[: len(text) // 2], *a, **k)
        raise OSError("disk full")

    monkeypatch.setattr(Path, "write_text", dies_half_way)
    with pytest.raises(OSError):
        s.save()
    monkeypatch.setattr(Path, "write_text", real)
    assert json.loads(t.read_text()) == {"old_deck": 1.5}
    s.save()
    assert json.loads(t.read_text()) == s.times
    assert sorted(p.name for p in tmp_path.iterdir()) == ["timings.json"]
