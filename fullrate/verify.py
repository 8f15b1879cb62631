"""Sign-off checks of a Magic layout directory: DRC (Magic + KLayout), LVS (netgen), extraction, views.

Every check returns a dict with "ok" and the figures it read from the tool's own report; a tool
that fails to run, or a report that cannot be read, is a failure, never a pass.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import BUILD, ROOT
from .layout import (PDK_ROOT, assemble, frontend_netlists, generate, load_placement, placement_path,
                     run_magic)

KLAYOUT_DRC = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
NETGEN_SETUP = PDK_ROOT / "sky130A" / "libs.tech" / "netgen" / "sky130A_setup.tcl"


def _tcl(d: Path, name: str, body: str) -> Path:
    p = d / name
    p.write_text(body + "\nquit -noprompt\n")
    return p


# ---------------------------------------------------------------- DRC
def drc_magic(d: Path, cell: str) -> dict:
    """Full-rule-set DRC in Magic; the count and the distinct rule texts."""
    s = _tcl(d, "drc.tcl", f"""load {cell} -silent
drc style drc(full)
drc euclidean on
select top cell
drc check
drc catchup
set n [drc list count total]
puts "DRCCOUNT $n"
foreach {{why boxes}} [drc listall why] {{ puts "DRCWHY [llength $boxes] $why" }}""")
    out = run_magic(s, d, d / "drc.log")
    m = re.search(r"^DRCCOUNT (\d+)", out, re.M)
    if not m:
        return {"ok": False, "count": None, "error": "no DRC count in drc.log"}
    n = int(m.group(1))
    why = re.findall(r"^DRCWHY (\d+) (.*)$", out, re.M)
    return {"ok": n == 0, "count": n, "rules": [f"{c} x {w}" for c, w in why][:20]}


def drc_klayout(d: Path, cell: str) -> dict:
    """The kit's KLayout deck with front end, back end, off-grid and floating-metal checks (metal not
    connected to any device: an antenna and a charge trap the other decks do not see)."""
    gds, rdb = d / f"{cell}.gds", d / f"{cell}_klayout.lyrdb"
    if rdb.exists():
        rdb.unlink()
    r = subprocess.run(["klayout", "-b", "-r", str(KLAYOUT_DRC), "-rd", f"input={gds}", "-rd", f"report={rdb}",
                        "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "floating_met=1",
                        "-rd", f"topcell={cell}"],
                       capture_output=True, text=True, cwd=d, stdin=subprocess.DEVNULL)
    (d / "klayout_drc.log").write_text(r.stdout + r.stderr)
    if not rdb.exists():
        return {"ok": False, "count": None, "error": f"no report (rc {r.returncode})"}
    txt = rdb.read_text()
    items = re.findall(r"<item>.*?<category>'?([^<']*)'?</category>", txt, re.S)
    cats: dict[str, int] = {}
    for c in items:
        cats[c] = cats.get(c, 0) + 1
    return {"ok": len(items) == 0 and r.returncode == 0, "count": len(items), "rules": cats}


# ---------------------------------------------------------------- LVS
def _extract_for_lvs(d: Path, cell: str, tag: str, out: str, hierarchy: bool) -> Path:
    """Magic LVS extraction of cell into d/out (ext files in d/tag); hierarchy keeps subcells as subcircuits."""
    s = _tcl(d, f"{tag}.tcl", f"""load {cell} -silent
select top cell
extract path {tag}
extract all
ext2spice lvs
ext2spice hierarchy {'on' if hierarchy else 'off'}
ext2spice subcircuit top on
ext2spice -p {tag} -o {out} {cell}""")
    (d / tag).mkdir(exist_ok=True)
    run_magic(s, d, d / f"{tag}.log")
    return d / out


def extract_lvs(d: Path, cell: str) -> Path:
    return _extract_for_lvs(d, cell, "ext_lvs", f"{cell}_ext.spice", hierarchy=False)


_FIXED_RES = re.compile(r"\b(sky130_fd_pr__res_x?high_po)_(\d)p(\d\d)\b")


def drop_dummies(src: Path, dst: Path, generic_res: bool = False) -> int:
    """Remove MOS devices whose four terminals are all one net (the layout's dummies).

    A real device shorted this way by a layout fault still fails LVS: its device count then misses.
    generic_res: Magic extracts a poly resistor under its fixed-width name (..._1p41); when the
    schematic uses the generic model, write it as that model with its width (w=1.41) so that netgen
    compares W like any other property.
    """
    lines, n = [], 0
    for ln in src.read_text().splitlines():
        if generic_res:
            ln = _FIXED_RES.sub(lambda m: f"{m.group(1)} w={m.group(2)}.{m.group(3)}", ln)
        t = ln.split()
        if len(t) >= 6 and t[0][:1] in "XxMm" and "fet" in t[5] and len(set(t[1:5])) == 1:
            n += 1
            continue
        lines.append(ln)
    dst.write_text("\n".join(lines) + "\n")
    return n


def parse_netgen(report: str) -> dict:
    """Read netgen's LVS report (netgen exits 0 whether or not the circuits match)."""
    uniq = "Circuits match uniquely" in report
    # the final verdict is the last "match" sentence of the top-level comparison
    nomatch = bool(re.search(r"Netlists do not match|Circuits do not match|Top level cell failed pin matching", report))
    prop = re.search(r"There were property errors|Property errors were found", report) is not None
    prop = prop or bool(re.search(r"^\s*Property .* mismatch|has no matching property", report, re.M))
    prop_lines = re.findall(r"^(.*(?:mismatch|Property errors).*)$", report, re.M)
    # kit primitives are black boxes by design; any other black box (an own cell) is an error
    blackbox = sorted({c for c in re.findall(r"cell (\S+) is a placeholder, treated as a black box", report)
                       if not c.startswith("sky130_fd_pr__")})
    pins_bad = "Final result: Top level cell failed pin matching" in report or \
        bool(re.search(r"Cell pin lists .* are not equivalent|Pin .* not matched", report))
    ok = uniq and not nomatch and not prop and not blackbox and not pins_bad
    return {"ok": ok, "match_uniquely": uniq, "no_match": nomatch, "property_errors": prop,
            "property_lines": prop_lines[:10], "black_boxes": blackbox, "pin_errors": pins_bad}


def lvs(d: Path, cell: str, schematic: Path) -> dict:
    raw = extract_lvs(d, cell)
    lay = d / f"{cell}_lvs.spice"
    sch = Path(schematic).read_text()
    ndummy = drop_dummies(raw, lay, generic_res=bool(re.search(r"sky130_fd_pr__res_x?high_po\s", sch)))
    txt = run_netgen(d, lay, schematic, cell)
    if txt is None:
        return {"ok": False, "error": "netgen wrote no report"}
    res = parse_netgen(txt)
    res["dummies_removed"] = ndummy
    return res


def run_netgen(d: Path, lay: Path, schematic: Path, cell: str) -> str | None:
    """netgen's comparison of cell in two netlists with the kit's setup (its W/L tolerances); the
    report (d/lvs.out) followed by netgen's output, or None when netgen wrote no report."""
    shutil.copy(NETGEN_SETUP, d / "sky130A_setup.tcl")  # writable copy under build/, never in the repo
    rpt = d / "lvs.out"
    if rpt.exists():  # netgen appends to an existing report
        rpt.unlink()
    r = subprocess.run(["netgen", "-batch", "lvs", f"{Path(lay).resolve()} {cell}", f"{Path(schematic).resolve()} {cell}",
                        str(d / "sky130A_setup.tcl"), str(rpt)], capture_output=True, text=True, cwd=d, stdin=subprocess.DEVNULL)
    (d / "lvs.log").write_text(r.stdout + r.stderr)
    if not rpt.exists():
        return None
    return rpt.read_text() + "\n" + r.stdout


# ---------------------------------------------------------------- extraction with parasitics
def pex(d: Path, cell: str, resistance: bool = True) -> dict:
    """Coupling capacitance (and wire resistance via extresist) into build/.../<cell>_pex.spice."""
    pd = d / "pex"
    pd.mkdir(exist_ok=True)
    for f in d.glob("*.mag"):
        shutil.copy(f, pd / f.name)
    res = """extract do resistance
extract all
extresist tolerance 10
extresist all
ext2spice extresist on
""" if resistance else "extract all\n"
    s = _tcl(pd, "pex.tcl", f"""load {cell} -silent
select top cell
extract do capacitance
extract do coupling
extract do adjust
{res}ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice subcircuit top on
ext2spice -o {cell}_pex.spice {cell}""")
    run_magic(s, pd, pd / "pex.log")
    out = pd / f"{cell}_pex.spice"
    if not out.exists():
        return {"ok": False, "error": "no PEX netlist"}
    t = out.read_text()
    # ext2spice writes coupling capacitors whose value nets to exactly 0 (cthresh 0 keeps them, a
    # positive cthresh would also drop the negative ground terms of the hierarchical adjustment).
    # A 0 F capacitor is no element; in ngspice it still slows every matrix load (extracted op-amp:
    # outrange DC sweep 60 s -> 10 s, step transient 104 s -> 77 s, figures unchanged), so it goes.
    t, nzero = drop_zero_caps(t)
    out.write_text(t)
    ncap = len(re.findall(r"^C\S*\s", t, re.M))
    nres = len(re.findall(r"^R\S*\s", t, re.M))
    return {"ok": ncap > 0, "netlist": str(out), "caps": ncap, "resistors": nres, "zero_caps_dropped": nzero}


def drop_zero_caps(text: str) -> tuple[str, int]:
    """The netlist without its exactly-0 F capacitor lines (a line continued by '+' is kept)."""
    return re.subn(r"(?m)^C\S*[ \t]+\S+[ \t]+\S+[ \t]+0[ \t]*\n(?!\+)", "", text)


# ---------------------------------------------------------------- views
def lef_pins(d: Path, cell: str, ports) -> dict:
    lef = d / f"{cell}.lef"
    if not lef.exists():
        return {"ok": False, "error": "no LEF"}
    pins = re.findall(r"^\s*PIN (\S+)", lef.read_text(), re.M)
    return {"ok": sorted(pins) == sorted(ports), "pins": pins}


def png(d: Path, cell: str, out: Path | None = None, size: int = 600) -> dict:
    out = out or d / f"{cell}.png"
    script = d / "png.py"
    script.write_text(f"""import pya
lv = pya.LayoutView()
lv.load_layout({str(d / (cell + '.gds'))!r}, 0)
lv.max_hier()
lv.set_config("background-color", "#ffffff")
lv.zoom_fit()
lv.save_image({str(out)!r}, {size}, {size})
""")
    r = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return {"ok": out.exists(), "path": str(out), **({} if out.exists() else {"error": r.stderr[-300:]})}


def _stepper(st: dict, times: dict):
    """step(name, fn, ...): run one check, time it, and record a check that cannot run as failed."""
    def step(name, fn, *a, **k):
        t = time.time()
        try:
            st[name] = fn(*a, **k)
        except Exception as e:  # a check that cannot run is a failed check
            st[name] = {"ok": False, "error": f"{type(e).__name__}: {e}"}
        times[name] = round(time.time() - t, 1)
    return step


def verify_all(cell: str, d: Path, schematic: Path, pex: bool = True, times: dict | None = None) -> dict:
    from . import guardring
    import json
    times = {} if times is None else times
    st: dict = {}
    info = json.loads((d / "layout.json").read_text())
    step = _stepper(st, times)
    step("drc_magic", drc_magic, d, cell)
    step("drc_klayout", drc_klayout, d, cell)
    step("lvs", lvs, d, cell, schematic)
    step("guardring", guardring.check_dir, d, cell)
    step("lef", lef_pins, d, cell, info["ports"])
    step("png", png, d, cell)
    if pex:
        step("pex", globals()["pex"], d, cell)
    st["ok"] = all(st[k]["ok"] for k in ("drc_magic", "drc_klayout", "lvs", "guardring", "lef")) and \
        (not pex or st["pex"]["ok"])
    return st


# ---------------------------------------------------------------- planted layout faults
def _um(v: float) -> str:
    return f"{round(v / 0.005) * 0.005:.3f}um"


def _box(b) -> str:
    return " ".join(_um(v) for v in b)


def fault_ops(info: dict, kind: str, a: str | None = None, b: str | None = None) -> str:
    """Magic commands that plant one fault, computed from the clean layout's routes (layout.json).

    short:   nets a and b joined by a metal4 bridge with via3 onto both metal3 trunks (metal4 crosses
             the other trunks without touching them); a gate net and its device's source = gate short
    open:    a 0.4 um gap cut in the metal2 track that joins net a's first channel to its trunk
    spacing: a metal2 shape of net a pushed to 0.07 um of net b's track (minimum is 0.14 um)
    cap_open: a 0.4 um cut in the metal4 stub joining a MIM cap plate of net a to its via (plate floats)
    floating: a metal2 island 2 um above the cell's bounding box, touching nothing (floating metal)
    """
    r = info["routes"]
    if kind == "short":
        ta, tb = r[a]["trunk"], r[b]["trunk"]
        xa, xb = (ta[0] + ta[2]) / 2, (tb[0] + tb[2]) / 2
        y = (ta[1] + ta[3]) / 2
        yb = min(max(y, tb[1] + 0.4), tb[3] - 0.4)
        ops = []
        for x, yy in ((xa, y), (xb, yb)):
            ops.append(f"box values {_box((x - 0.16, yy - 0.16, x + 0.16, yy + 0.16))}\npaint via3")
        ops.append(f"box values {_box((min(xa, xb) - 0.3, y - 0.3, max(xa, xb) + 0.3, y + 0.3))}\npaint metal4")
        ops.append(f"box values {_box((xb - 0.3, min(y, yb) - 0.3, xb + 0.3, max(y, yb) + 0.3))}\npaint metal4")
        return "\n".join(ops[2:] + ops[:2])  # contacts after metal
    if kind == "floating":
        x1, _y1, _x2, y2 = info["bbox_um"]
        return f"box values {_box((x1 + 1.0, y2 + 2.0, x1 + 3.0, y2 + 2.4))}\npaint metal2"
    if kind == "open":
        t = r[a]["tracks"][0]
        x = t[0] + 1.5
        return f"box values {_box((x, t[1] - 0.05, x + 0.4, t[3] + 0.05))}\nerase metal2"
    if kind == "spacing":
        best = None
        for ta in r[a]["tracks"]:
            for tb in r[b]["tracks"]:
                x1, x2 = max(ta[0], tb[0]), min(ta[2], tb[2])
                gap = max(tb[1] - ta[3], ta[1] - tb[3])
                if x2 - x1 > 2.0 and 0 < gap < 2.0 and (best is None or gap < best[0]):
                    best = (gap, ta, tb, x1, x2)
        if best is None:
            raise ValueError(f"no track of {b} next to a track of {a}")
        gap, ta, tb, x1, x2 = best
        xm = (x1 + x2) / 2
        if tb[1] > ta[3]:   # b above a: grow a upwards
            box = (xm, ta[3] - 0.1, xm + 0.6, tb[1] - 0.07)
        else:               # b below a: grow a downwards
            box = (xm, tb[3] + 0.07, xm + 0.6, ta[1] + 0.1)
        return f"box values {_box(box)}\npaint metal2"
    if kind == "cap_open":  # the metal4 stub between a MIM plate of net a and its via cut through
        g = r[a]["bridges"][0]
        ym = (g[1] + g[3]) / 2
        return f"box values {_box((g[0] - 0.1, ym - 0.2, g[2] + 0.1, ym + 0.2))}\nerase metal4"
    raise ValueError(kind)


def plant_fault(clean: Path, dst: Path, cell: str, ops: str) -> Path:
    """Copy a built layout directory to dst and apply Magic commands to the copy's top cell."""
    clean, dst = Path(clean), Path(dst)
    if dst.exists():
        shutil.rmtree(dst)
    shutil.copytree(clean, dst, ignore=shutil.ignore_patterns("pex", "ext_lvs", "*.png"))
    s = _tcl(dst, "fault.tcl", f"load {cell} -silent\n{ops}\nselect top cell\nsave {cell}\ngds write {cell}.gds")
    run_magic(s, dst, dst / "fault.log")
    return dst


# ---------------------------------------------------------------- assemblies (cells of cells)
def _blocks(text: str) -> dict[str, tuple[list[str], str]]:
    """{subckt name: (pins, block text)} of a SPICE file (continuation lines joined)."""
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln)
    out, cur, buf = {}, None, []
    for ln in lines:
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            cur, buf = t[1], [ln]
            pins = [p for p in t[2:] if "=" not in p]
        elif cur:
            buf.append(ln)
            if t and t[0].lower() == ".ends":
                out[cur] = (pins, "\n".join(buf))
                cur = None
    return out


def lvs_hier(d: Path, cell: str, schematic: Path, subcells: list[str]) -> dict:
    """Hierarchical LVS of an assembly: Magic extracts the top with its subcells kept as subcircuits;
    each subcell's definition is replaced by its own flat LVS extraction (from the same .mag, dummies
    dropped as in lvs()), so netgen compares th_*/opamp_* cell by cell and then the top, which
    connects them. A subcircuit pin list that differs between the two extractions is an error."""
    hier = _blocks(_extract_for_lvs(d, cell, "ext_hier", f"{cell}_hier.spice", hierarchy=True).read_text())
    if cell not in hier:
        return {"ok": False, "error": f"no subckt {cell} in the hierarchical extraction"}
    sch = Path(schematic).read_text()
    generic = bool(re.search(r"sky130_fd_pr__res_x?high_po\s", sch))
    parts, ndummy = [], 0
    for sub in subcells:
        raw = extract_lvs(d, sub)
        flat = d / f"{sub}_lvs.spice"
        ndummy += drop_dummies(raw, flat, generic_res=generic)
        fb = _blocks(flat.read_text())
        if sub not in fb or sub not in hier:
            return {"ok": False, "error": f"subcell {sub} missing from an extraction"}
        if fb[sub][0] != hier[sub][0]:
            return {"ok": False, "error": f"{sub}: pins {hier[sub][0]} (hierarchical) vs {fb[sub][0]} (flat)"}
        parts.append(fb[sub][1])
    top_calls = [ln.split()[-1] for ln in hier[cell][1].splitlines()[1:-1] if ln[:1] in "Xx"]
    strays = sorted({c for c in top_calls if c not in subcells})
    if strays:  # the top holds only wires: any device or other cell there is an error
        return {"ok": False, "error": f"top-level instances of {strays}"}
    devs_top = [ln for ln in hier[cell][1].splitlines()[1:-1] if ln[:1] in "MmCcRr"]
    lay = d / f"{cell}_lvs.spice"
    lay.write_text("* hierarchical layout netlist: flat subcell extractions + the extracted top\n"
                   + "\n".join(parts + [hier[cell][1]]) + "\n")
    txt = run_netgen(d, lay, schematic, cell)
    if txt is None:
        return {"ok": False, "error": "netgen wrote no report"}
    res = parse_netgen(txt)
    # one "match" verdict per compared cell: subcells first, the top last
    res["cells_compared"] = re.findall(r"^Subcircuit summary:|^Contents of circuit 1:\s+Circuit: '(\S+)'", txt, re.M)
    res["cells_compared"] = [c for c in res["cells_compared"] if c]
    res["top_devices"] = len(devs_top)
    res["ok"] = res["ok"] and not devs_top and all(c in res["cells_compared"] for c in subcells + [cell])
    res["dummies_removed"] = ndummy
    return res


def verify_assembly(cell: str, d: Path, schematic: Path, subcells: list[str], pex: bool = True,
                    times: dict | None = None) -> dict:
    """DRC (both decks, the whole hierarchy), hierarchical LVS, LEF, PNG, extraction of an assembly.
    Guard rings are checked in each cell's own build (the top adds no devices)."""
    import json
    times = {} if times is None else times
    st: dict = {}
    info = json.loads((d / "layout.json").read_text())
    step = _stepper(st, times)
    step("drc_magic", drc_magic, d, cell)
    step("drc_klayout", drc_klayout, d, cell)
    step("lvs", lvs_hier, d, cell, schematic, subcells)
    step("lef", lef_pins, d, cell, info["ports"])
    step("png", png, d, cell)
    if pex:
        step("pex", globals()["pex"], d, cell)
    st["ok"] = all(st[k]["ok"] for k in ("drc_magic", "drc_klayout", "lvs", "lef")) and (not pex or st["pex"]["ok"])
    return st


# ---------------------------------------------------------------- generate + verify (one cell, one assembly)
# Here, not in layout.py: layout generates, verify checks what was generated (data flows one way).
def build_cell(cell: str, netlist_path, place_path=None, out=None, overrides=None,
               pex: bool = True) -> dict:
    """Generate, then DRC (Magic + KLayout), LVS (netgen), extraction, LEF, PNG. Returns a status dict."""
    out = Path(out).resolve() if out else BUILD / "layout" / cell  # tools run with cwd=out
    if out.exists():
        shutil.rmtree(out)
    place = load_placement(place_path or placement_path(cell))
    st: dict = {"cell": cell, "dir": str(out), "times_s": {}}
    t = time.time()
    info = generate(cell, Path(netlist_path), place, out, overrides)
    st["times_s"]["generate"] = round(time.time() - t, 1)
    st["area_um2"] = round(info["area_um2"], 1)
    st.update(verify_all(cell, out, Path(netlist_path), pex=pex, times=st["times_s"]))
    (out / "status.json").write_text(json.dumps(st, indent=1, sort_keys=True))
    return st


def build_frontend(switch: str, out=None, pex: bool = True, spec: dict | None = None) -> dict:
    """Both cells built and verified on their own (DRC, LVS, guard rings, extraction), then the
    assembly: DRC on both decks, hierarchical LVS, extraction, LEF, PNG. Returns a status dict."""
    cell = f"frontend_{switch}"
    out = Path(out).resolve() if out else BUILD / "layout" / cell
    if out.exists():
        shutil.rmtree(out)
    t = time.time()
    nl = frontend_netlists(switch, out / "netlists", spec)
    place = nl["place"]
    st: dict = {"cell": cell, "dir": str(out), "times_s": {}, "cells": {},
                "netlists": {k: str(v) for k, v in nl.items() if k != "place"}}
    subdirs = {}
    for c in place["cells"]:
        name = c["cell"]
        net = nl["th"] if name.startswith("th_") else nl["opamp"]
        pp = Path(c["place"]) if c.get("place") else placement_path(name)
        s = build_cell(name, net, pp if pp.is_absolute() else ROOT / pp, out=out / "cells" / name, pex=pex)
        st["cells"][name] = s
        subdirs[name] = Path(s["dir"])
    st["times_s"]["cells"] = round(time.time() - t, 1)
    t = time.time()
    top = out / "top"
    info = assemble(cell, nl["frontend"], subdirs, [c["cell"] for c in place["cells"]], top)
    st["times_s"]["assemble"] = round(time.time() - t, 1)
    st["area_um2"] = round(info["area_um2"], 1)
    st["top_dir"] = str(top)
    st.update(verify_assembly(cell, top, nl["frontend"], list(subdirs), pex=pex, times=st["times_s"]))
    st["ok"] = st["ok"] and all(s["ok"] for s in st["cells"].values())
    (out / "status.json").write_text(json.dumps(st, indent=1, sort_keys=True, default=str))
    return st


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--netlist", help="schematic netlist (default build/netlists/<cell>.spice)")
    ap.add_argument("--place", help="placement YAML (default layout/<cell>.yaml)")
    ap.add_argument("--out")
    ap.add_argument("--no-pex", action="store_true")
    a = ap.parse_args(argv)
    if a.cell.startswith("frontend_"):  # an assembly: cells and netlists come from its placement
        st = build_frontend(a.cell[len("frontend_"):], a.out, pex=not a.no_pex)
        for name, s in st["cells"].items():
            print(f"{name:14s} area {s.get('area_um2')} DRC {s['drc_magic']['count']}/{s['drc_klayout']['count']} "
                  f"LVS {'match' if s['lvs'].get('ok') else 'FAIL'} rings {'pass' if s['guardring'].get('ok') else 'FAIL'}")
        for k in ("area_um2", "drc_magic", "drc_klayout", "lvs", "pex", "lef", "png"):
            if k in st:
                print(f"{k:12s} {st[k]}")
        print("times_s     ", st["times_s"])
        print("STATUS", "PASS" if st["ok"] else "FAIL")
        return 0 if st["ok"] else 1
    net = a.netlist or BUILD / "netlists" / f"{a.cell}.spice"
    st = build_cell(a.cell, net, a.place, a.out, pex=not a.no_pex)
    for k in ("area_um2", "drc_magic", "drc_klayout", "lvs", "guardring", "pex", "lef", "png"):
        if k in st:
            print(f"{k:12s} {st[k]}")
    print("times_s     ", st["times_s"])
    print("STATUS", "PASS" if st["ok"] else "FAIL")
    return 0 if st["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
