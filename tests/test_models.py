"""The project's model entry point (build/models/sky130_continuous.lib) gives the same RESULT values as
the kit's own combined/sky130.lib.spice: every op-amp bench kind of opamp_a (res_high_po Rz, MIM Cc)
at tt including the `_mm` Monte Carlo deck, and a device deck with the fixed-width res_high_po wrapper
that Magic's extraction names, a MIM capacitor and both lvt devices, at ss, ff, sf, fs and the global
process `mc` section. A planted fault (one include dropped) must make the comparison fail."""
from pathlib import Path

import pytest

from fullrate import BUILD, benches as B, flow, sim, spec as S
from fullrate.benchmark import kit_copies

OUT = BUILD / "tests" / "models"

DEVICE_DECK = """* device deck for the model exactness test ({sec})
.options seed=7
{lib}
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1
XM2 d2 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XM3 d3 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1
XR1 d a 0 sky130_fd_pr__res_high_po_0p35 l=10
XR2 d2 a 0 sky130_fd_pr__res_high_po w=1 l=5
XC1 d3 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
R3 d3 0 10k
Vd a 0 1
Vdd vdd 0 1.8
Vg g 0 0.9
Vgp gp 0 0.9
.control
op
echo "RESULT i_d $&i(vd)"
echo "RESULT v_d3 $&v(d3)"
ac dec 5 1e6 1e9
let z = mag(v(d3))
meas ac c3 find z at=1e8
echo "RESULT c3 $&c3"
echo "RESULT done 1"
.endc
.end
"""


def _run(decks):
    """decks: [(deck, its transient's timepoint budget or None)]"""
    jobs = [sim.Job(f"{d.parent.name}/{d.stem}", d, budget) for d, budget in decks]
    res = sim.run_all(jobs, quiet=True)
    return {j.name: res[j.name] for j in jobs}


@pytest.fixture(scope="module")
def decks():
    spec = S.load()
    _sizes, paths = flow.design(spec)
    tt = {"process": "tt", "temp": 27.0, "vdd": 1.8}
    jobs = B.build_jobs(spec, "a", paths["a"], [tt], OUT / "ours", mc_samples=4)
    out = [(j.deck, j.budget) for j in jobs]
    for sec in ("ss", "ff", "sf", "fs", "mc"):
        d = sim.prepare_dir(OUT / "ours" / f"dev_{sec}") / f"dev_{sec}.spice"
        d.write_text(DEVICE_DECK.format(sec=sec, lib=f".lib {sim.model_lib()} {sec}"))
        out.append((d, None))
    return out


@pytest.fixture(scope="module")
def kit_results(decks):
    return _run(list(zip(kit_copies([d for d, _ in decks], OUT / "kit"), [b for _, b in decks])))


def _compare(ours: dict, kit: dict) -> list[str]:
    """Deck by deck (same order), every RESULT value identical."""
    bad = []
    ko = list(ours.values())
    kk = list(kit.values())
    for a, b in zip(ko, kk):
        if not (a.ok and b.ok) or a.values != b.values:
            bad.append(f"{a.name}: ours {a.ok} {a.error} / kit {b.ok} {b.error}; "
                       f"differing keys {sorted(k for k in set(a.values) | set(b.values) if a.values.get(k) != b.values.get(k))[:5]}")
    return bad


def test_bench_kinds_covered(decks):
    names = {d.stem for d, _ in decks}
    assert set(B.BENCH_NAMES) | {"openloop", "offset_mc"} <= names, names
    assert any("_mm" in d.read_text() for d, _ in decks)


def test_entry_point_equals_kit_library(decks, kit_results):
    ours = _run(decks)
    assert len(ours) == len(kit_results) == len(decks)
    bad = _compare(ours, kit_results)
    assert not bad, "\n".join(bad)
    mc = [r for r in ours.values() if r.name.endswith("dev_mc")][0]
    assert mc.values["i_d"] != next(r for r in ours.values() if r.name.endswith("dev_ss")).values["i_d"]


@pytest.mark.parametrize("drop", ["models_capacitors", "res_typical__cap_typical.spice", "parameters_fet_"])
def test_planted_dropped_include_is_caught(decks, kit_results, drop):
    # a model entry point with one include missing, rendered beside the real one; same decks re-pointed
    lib = sim.model_lib(OUT / f"drop_{drop}" / "models.lib", drop=drop)
    # the fault shows on the short decks already: the device decks and the op-amp's op point
    some = [(d, to) for d, to in decks if d.stem.startswith("dev_") or d.stem == "op"]
    planted = []
    for d, to in some:
        k = OUT / f"drop_{drop}" / d.parent.name
        sim.prepare_dir(k)
        (k / d.name).write_text(d.read_text().replace(str(sim.model_lib()), str(lib)))
        planted.append((k / d.name, to))
    kit = [kit_results[k] for k, (d, _) in zip(kit_results, decks) if (d, _) in some]
    assert len(kit) == len(planted) == 6
    assert _compare(_run(planted), dict((r.name, r) for r in kit)), f"dropping {drop} went unnoticed"
