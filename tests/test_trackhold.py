"""Track-and-hold: the sized cells simulated against what the sizing promises (Ron, gate drive, hold
capacitance), rendering, and the planted bootstrap-capacitor fault."""
import math
from pathlib import Path

import pytest

from fullrate import ROOT, sim, trackhold as th
from fullrate.netlist import render



N_LEAD = 4            # clock periods before the read: the bootstrap capacitor charges from zero
DV = 0.01             # V across the switch in track: small against the swing, large against reltol
ALPHA = 0.9           # Cb/(Cb + Cpar) that size_switches sizes the bootstrap capacitor for (bootstrap_cap)


def simulate_cells(spec, sz, d: Path) -> dict:
    """The rendered cells in ngspice (tests/cases/th_ron.spice.j2, tt/27 C): per input level of the hold
    swing the bootstrapped switch's Ron and gate drive in track, the transmission gate's Ron, and the
    bootstrap cell's hold capacitance. Independent of the sizing arithmetic: whole cells, real clocks."""
    d = sim.prepare_dir(d)
    vdd = spec["supply"]["vdd"]
    T, clk, clkb, _ = th._timing(spec, vdd, complement=False)
    vcm, a = spec["design"]["vcm"], spec["hold"]["amplitude_vpp"] / 2
    levels = [vcm - a + 2 * a * k / 4 for k in range(5)]
    ctx = dict(lib_line=sim.lib_line("tt"), temp=27.0, vdd=vdd, clk=clk, clkb=clkb, period=T,
               boot_path=str(th.render_cell("bootstrap", sz["bootstrap"], d / "th_bootstrap.spice")),
               tgate_path=str(th.render_cell("tgate", sz["tgate"], d / "th_tgate.spice")),
               levels=levels, dv=DV, n_lead=N_LEAD, t_probe=N_LEAD * T + clk["pw"] - 0.2e-9, vcm=vcm,
               ramp_v=0.1, ramp_t=4e-9, ramp_t0=2 * T + clkb["td"] + 1e-9, maxstep=25e-12)
    ctx["tstop"] = max(ctx["t_probe"], ctx["ramp_t0"] + ctx["ramp_t"])
    ctx["budget"] = sim.tran_budget(ctx["tstop"], ctx["maxstep"])
    render("tests/cases/th_ron.spice.j2", d / "th_ron.spice", **ctx)
    r = sim.run_one(sim.Job("th_ron", d / "th_ron.spice", ctx["budget"]))
    assert r.ok, r.error
    v = r.values
    return {"levels": levels, "vdd": vdd,
            "ron_boot": [v[f"ron_boot_{k}"] for k in range(5)], "ron_tgate": [v[f"ron_tgate_{k}"] for k in range(5)],
            "vgs_boot": [v[f"vgs_boot_{k}"] for k in range(5)], "c_hold": v["c_hold"]}


def check_sized_cells(spec, sz, m):
    """What the sizing promises, held against the simulated cells:
    - the boosted gate drive stays at or above ALPHA VDD over the swing (the drive at which the switch's
      Ron*W data was taken, and the Cb/(Cb + Cpar) the bootstrap capacitor was sized for);
    - the switch's worst simulated Ron is within its bound (settling and linearity, ron_max);
    - the transmission gate's worst Ron is within 10 % of the bootstrapped switch's (the comparison of the
      two switches is at equal worst-case Ron) and within the bound too;
    - the hold capacitance is the spec's Ch, from 0.2 % below (the MIM unit side is rounded to 0.01 um:
      < 0.1 % on a 20-30 um side) to 0.2 % plus the open switch's drain above (size_switches' own 1 fF per
      um of device width for drain capacitance)."""
    b = sz["bootstrap"]
    rb, rt, vg = m["ron_boot"], m["ron_tgate"], m["vgs_boot"]
    assert min(vg) >= ALPHA * m["vdd"], (vg, ALPHA)
    ch = spec["hold"]["ch"]
    assert 0.998 * ch <= m["c_hold"] <= 1.002 * ch + b["wsw"] * 1e-15, (m["c_hold"], ch, b["wsw"])
    assert max(rt) == pytest.approx(max(rb), rel=0.1), (rt, rb)
    assert max(rt) <= b["ron_bounds"]["ron_max"], (rt, b["ron_bounds"])
    assert max(rb) <= b["ron_bounds"]["ron_max"], (rb, b["ron_bounds"])


@pytest.fixture(scope="module")
def simulated(sized, tmp_path_factory):
    s, sz = sized
    return simulate_cells(s, sz, tmp_path_factory.mktemp("th_ron"))


def test_sized_cells_meet_their_bounds_in_simulation(sized, simulated):
    s, sz = sized
    print(simulated)
    check_sized_cells(s, sz, simulated)


def test_cells_only_kit_devices(sized, tmp_path):
    s, sz = sized
    for sw in th.SWITCHES:
        text = th.render_cell(sw, sz[sw], tmp_path / f"{sw}.spice").read_text()
        body = [l for l in text.splitlines() if l and l[0] not in "*." and not l.startswith("+")]
        assert body and all(l.startswith("X") and "sky130_fd_pr__" in l for l in body), body


def test_fault_renders_under_build_only(sized):
    s, sz = sized
    src = (ROOT / "cells" / "th_bootstrap.spice.j2").read_text()
    f = th.render_faulted_bootstrap(sz["bootstrap"], th.CB_FAULT_SCALE)
    assert Path(f).resolve().is_relative_to((ROOT / "build").resolve())
    assert (ROOT / "cells" / "th_bootstrap.spice.j2").read_text() == src
    w = float(Path(f).read_text().split("Xcb0 t b sky130_fd_pr__cap_mim_m3_1 w=")[1].split()[0])
    assert w == pytest.approx(sz["bootstrap"]["cb_w"] * math.sqrt(th.CB_FAULT_SCALE), rel=0.01)


def test_bootstrap_cap_fault_lowers_sndr(sized):
    """The brief's planted fault: Cb shrunk so the boost leaves Vgs = VDD/3 must drop the SNDR below the
    limit; nominal must pass."""
    s, sz = sized
    assert th.CB_FAULT_SCALE == pytest.approx((0.5) / 9)       # (1/3)/(2/3) over 0.9/0.1
    r = th.cb_fault_sndr(s, sz)
    print(r)
    assert r["nominal"] >= r["limit"]
    assert r["fault"] < r["limit"]


def test_noise_sizing_deck_gates_the_queue(sized):
    """The .noise deck that sizes the hold path's kT/C source starts before queued decks (sim.Job.gates);
    its FFT deck does not."""
    s, sz = sized
    tt = {"process": "tt", "temp": 27.0, "vdd": 1.8}
    assert th.noise_job(s, sz, "bootstrap", tt).gates
    assert not th.fft_job(s, sz, "bootstrap", tt, tag="gatecheck")[0].gates
