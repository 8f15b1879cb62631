"""Shared fixtures."""
import os
from pathlib import Path

# pytest-xdist: each worker process builds into a folder of its own (set before fullrate is imported),
# so two workers never rewrite the same netlist, layout or deck at once
if os.environ.get("PYTEST_XDIST_WORKER") and "FULLRATE_BUILD" not in os.environ:
    os.environ["FULLRATE_BUILD"] = str(Path(__file__).resolve().parent.parent / "build" / "test" / os.environ["PYTEST_XDIST_WORKER"])

import pytest  # noqa: E402

from fullrate import spec, trackhold as th  # noqa: E402


@pytest.fixture(scope="module")
def sized():
    """The spec and the track-and-hold sizes from the hand relations and tt device data (ngspice)."""
    s = spec.load()
    return s, th.size_switches(s)


@pytest.fixture(scope="session")
def fresh_netlists(tmp_path_factory):
    """The op-amp netlists the current spec generates, made here by fullrate.flow.design into a fresh
    folder (never build/netlists leftovers): {topo: path}. Device data and the sizing calibrations come
    from their hash-keyed caches under build/ (recomputed when the spec or a deck changes)."""
    from fullrate import flow
    out = tmp_path_factory.mktemp("design")
    old = flow.BUILD
    flow.BUILD = out
    try:
        _, paths = flow.design(spec.load())
    finally:
        flow.BUILD = old
    assert all(p.is_relative_to(out) for p in paths.values()), paths
    return paths


@pytest.fixture
def own_list(tmp_path, monkeypatch):
    """Rows held against an empty list of figures not yet met of the test's own (never reports/unmet.yaml,
    never regenerated), with no block signed off; a test that needs a signed block sets its own."""
    from fullrate import check, unmet
    monkeypatch.setattr(unmet, "UNMET", tmp_path / "unmet.yaml")
    monkeypatch.setattr(check, "REGENERATE", False)
    monkeypatch.setattr(check, "signoff_blocks", lambda: [])
