"""Track-and-hold: sizing relations, rendering, and the planted bootstrap-capacitor fault."""
import math
from pathlib import Path

import pytest

from fullrate import ROOT, trackhold as th



def test_sizes_follow_relations(sized):
    s, sz = sized
    b, t = sz["bootstrap"], sz["tgate"]
    assert b["ron"] <= b["ron_bounds"]["ron_max"] * 1.0001
    # boost at least 0.9 VDD by the charge-sharing relation
    assert b["cb"] / (b["cb"] + b["c_par"]) == pytest.approx(0.9, rel=1e-6)
    # transmission gate of comparable worst-case Ron (within 10 %)
    assert t["ron"] == pytest.approx(b["ron"], rel=0.1)
    # MIM units below the ~30 um maximum side, totalling Ch within 1 %
    dev = th.characterize()
    for side, m, c in ((b["ch_w"], b["ch_m"], s["hold"]["ch"]), (b["cb_w"], b["cb_m"], b["cb"])):
        assert side <= 30
        assert m * dev["mim_ca"] * (side + dev["mim_dw"]) ** 2 == pytest.approx(c, rel=0.01)


def test_cells_only_kit_devices(sized, tmp_path):
    s, sz = sized
    for sw in th.SWITCHES:
        text = th.render_cell(sw, sz[sw], tmp_path / f"{sw}.spice").read_text()
        body = [l for l in text.splitlines() if l and l[0] not in "*." and not l.startswith("+")]
        assert body and all(l.startswith("X") and "sky130_fd_pr__" in l for l in body), body


def test_fault_renders_under_build_only(sized):
    s, sz = sized
    src = (ROOT / "cells" / "th_bootstrap.spice.j2").read_text()
    f = th.render_faulted_bootstrap(sz["bootstrap"], 0.1)
    assert Path(f).resolve().is_relative_to((ROOT / "build").resolve())
    assert (ROOT / "cells" / "th_bootstrap.spice.j2").read_text() == src
    w = float(Path(f).read_text().split("Xcb0 t b sky130_fd_pr__cap_mim_m3_1 w=")[1].split()[0])
    assert w == pytest.approx(sz["bootstrap"]["cb_w"] * math.sqrt(0.1), rel=0.01)


def test_bootstrap_cap_fault_lowers_sndr(sized):
    """The brief's planted fault: Cb at 1/10 must drop the SNDR below the limit; nominal must pass."""
    s, sz = sized
    r = th.cb_fault_sndr(s, sz, 0.1)
    print(r)
    assert r["nominal"] >= r["limit"]
    assert r["fault"] < r["limit"]
