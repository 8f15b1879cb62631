"""Every MOS line of the op-amp netlists carries its drain/source junction area and perimeter, so the
pre-layout decks see the junction capacitance the layout will have (without them the models add none)."""
import re

from fullrate import netlist

MOS = re.compile(r"^X\S+ (\S+ ){4}sky130_fd_pr__[np]fet\S* .*$", re.M)


def _check(text: str) -> list[str]:
    bad = []
    for line in [m.group(0) for m in MOS.finditer(text)]:
        kv = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", line))
        if not all(k in kv and float(kv[k]) > 0 for k in ("ad", "as", "pd", "ps")):
            bad.append(line)
    return bad


def _sizes():
    unit = {"w": 10.0, "l": 1.0, "nf": 4, "m": 1}
    names = ["MB1", "MB2", "MB3", "MB4", "MS1", "MS2", "MS3", "M1", "M2", "M3", "M4", "M5", "M6", "M7",
             "MB5", "MB6", "MB7", "M8", "M4C", "M5C", "MB8", "MB9", "MCV", "MKP", "MKN"]
    dv = {n: dict(unit) for n in names}
    dv["RB"] = dv["RZ"] = {"w": 1.41, "l": 10.0, "m": 1}
    dv["CC"] = {"w": 10.0, "l": 10.0, "m": 1, "c": 2e-13}
    for n in ("MB6", "M8"):
        dv[n] = {**unit, "model": "sky130_fd_pr__nfet_01v8_lvt"}
    return {t: {"devices": dv, "hand": {}} for t in "abc"}


def test_every_mos_has_junction_geometry(tmp_path):
    from fullrate import spec
    s = spec.load()
    paths = netlist.opamp_netlists(s, _sizes(), tmp_path)
    for t, p in paths.items():
        text = p.read_text()
        assert len([m for m in MOS.finditer(text)]) >= 12, t
        assert _check(text) == [], t
        # 4 fingers of 2.5 um: 2 drains and 3 sources of 0.29 um beside each finger
        line = next(m.group(0) for m in MOS.finditer(text) if m.group(0).startswith("XM1 "))
        assert "ad=1.45 " in line and "as=2.175 " in line, line


def test_check_fails_without_junction_geometry(tmp_path):
    from fullrate import spec
    s = spec.load()
    text = netlist.opamp_netlists(s, _sizes(), tmp_path)["b"].read_text()
    planted = re.sub(r" ad=\S+", "", text, count=1)
    assert len(_check(planted)) == 1
