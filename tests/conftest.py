"""Shared fixtures."""
import pytest

from fullrate import spec, trackhold as th


@pytest.fixture(scope="module")
def sized():
    """The spec and the track-and-hold sizes from the hand relations and tt device data (ngspice)."""
    s = spec.load()
    return s, th.size_switches(s)
