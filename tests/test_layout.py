"""Whole-flow builds: the OTA fixture with extraction and views, and the central op-amp from the netlist
the current spec generates (conftest `fresh_netlists`, made inside the test run; build/netlists is never
read). Every check in the returned status must pass."""
import shutil

import pytest

from fullrate import BUILD, ROOT, layout, verify

CASES = ROOT / "tests" / "cases"
TOOLS = all(shutil.which(t) for t in ("magic", "netgen", "klayout"))


def _assert_clean(st):
    assert st["drc_magic"]["count"] == 0, st["drc_magic"]
    assert st["drc_klayout"]["count"] == 0, st["drc_klayout"]
    assert st["lvs"]["match_uniquely"] and not st["lvs"]["property_errors"], st["lvs"]
    assert not st["lvs"]["black_boxes"], st["lvs"]
    assert st["guardring"]["ok"], st["guardring"]
    assert st["lef"]["ok"], st["lef"]
    assert st["pex"]["ok"] and st["pex"]["caps"] > 0 and st["pex"]["resistors"] > 0, st["pex"]
    assert st["ok"]


def test_ota5t_full_flow():
    st = verify.build_cell("ota5t", CASES / "ota5t.spice", CASES / "ota5t.place.yaml",
                           out=BUILD / "tests" / "layout_ota5t")
    _assert_clean(st)
    assert st["png"]["ok"]
    pex = (BUILD / "tests" / "layout_ota5t" / "pex" / "ota5t_pex.spice").read_text()
    assert ".subckt ota5t" in pex  # re-simulatable as the same subcircuit


def test_parse_spice_reads_devices():
    pins, devs = layout.parse_spice(CASES / "ota5t.spice", "ota5t")
    assert pins == ["inp", "inn", "out", "vdd", "vss", "vbias"]
    m1 = next(d for d in devs if d.name == "XM1")
    assert m1.model == "sky130_fd_pr__pfet_01v8_lvt" and m1.params["w"] == 8 and m1.params["nf"] == 4


def test_placement_must_cover_every_device(tmp_path):
    place = layout.load_placement(CASES / "ota5t.place.yaml")
    place["groups"] = [g for g in place["groups"] if g["name"] != "tail"]  # M5 left out
    with pytest.raises(ValueError, match="not placed"):
        layout.generate("ota5t", CASES / "ota5t.spice", place, tmp_path)


def test_body_must_match_ring(tmp_path):
    place = layout.load_placement(CASES / "ota5t.place.yaml")
    next(g for g in place["groups"] if g["name"] == "pair")["ring"] = "tail"  # pair bodies are on vdd
    with pytest.raises(ValueError, match="body"):
        layout.generate("ota5t", CASES / "ota5t.spice", place, tmp_path)


@pytest.mark.parametrize("cell", ["opamp_b"])
def test_central_opamp_layout(cell, fresh_netlists, tmp_path):
    # the netlist of the current spec, generated in this run; the area is a row of the spec table, judged
    # by the check, not here
    from fullrate import spec
    net = fresh_netlists[cell.removeprefix("opamp_")]
    assert not net.resolve().is_relative_to((BUILD / "netlists").resolve())
    assert f"spec {spec.load()['_hash']}," in net.read_text()       # rendered from today's spec/frontend.yaml
    st = verify.build_cell(cell, net, out=tmp_path / cell)
    _assert_clean(st)
    assert st["area_um2"] > 0


def test_zero_caps_dropped_and_nothing_else():
    """Extraction's exactly-0 F capacitors go; negative adjustment terms, small and continued ones stay."""
    from fullrate.verify import drop_zero_caps
    text = ("C1 a b 0\nC2 a vss -3.2201f\nC3 a b 0.0619f\nC4 a b 0.0\nC5 a b 0\n+ 1f\nC6 x y 10\n"
            "R1 a b 0\nC7 n1 n2 0\n")
    out, n = drop_zero_caps(text)
    kept = [ln.split()[0] for ln in out.splitlines() if ln[:1] == "C"]
    assert n == 2 and kept == ["C2", "C3", "C4", "C5", "C6"]
    assert "R1 a b 0" in out
