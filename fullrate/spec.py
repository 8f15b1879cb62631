"""Load and validate spec/frontend.yaml. Any fault raises SpecError with one line naming the field."""
from __future__ import annotations

import hashlib
import math
from pathlib import Path

import yaml

from . import ROOT
from .brief import short_problems

DEFAULT = ROOT / "spec" / "frontend.yaml"

PROCESSES = {"tt", "ss", "ff", "sf", "fs"}
UNITS = {"dB", "MHz", "deg", "V", "V/us", "ns", "mV", "uA", "mm2"}
DIRECTIONS = {"min", "max"}
BENCHES = {"loopgain", "outrange", "step", "offset_mc", "op", "area", "holdfft", "sampler_fft", "sampler_cm"}
# every row of the brief's starting table must be present
REQUIRED_ROWS = {
    "dc_gain": "dB", "gbw": "MHz", "pm": "deg", "out_range": "V", "slew": "V/us",
    "settle": "ns", "offset_sigma": "mV", "i_amp": "uA", "area": "mm2", "sndr": "dB",
}
# rows added after the brief's table (block `sampler`, the next release): the brief gives no figure for
# some of them (`brief: null`); those must carry their written reason in `revised:`
ADDED_ROWS = {"sd_sndr": "dB", "sd_cm_rej": "dB", "sd_overstress": "V"}
# CI's short form: the typical corner and at least this many extreme corners (the brief's "at typical and
# at least two extreme corners"; tests/test_brief.py holds it against the brief's text)
SHORT_EXTREMES = 2
TOP_KEYS = {"version", "seed", "montecarlo", "supply", "load", "corners", "table", "topologies",
            "switches", "hold", "design"}
OPTIONAL_TOP_KEYS = {"supply_options"}
# a supply option (the brief's 3.3 V thick-oxide option): its own supply, corners and devices, the table
# blocks it would be held to and the layout views it would need; `built: false` puts every one of them on
# reports/unmet.yaml as `not built` (fullrate/unmet.py not_built)
OPTION_KEYS = {"name", "built", "vdd", "corners", "devices", "blocks", "views"}
OPTION_DEVICE_KEYS = {"nmos", "pmos", "l_min"}
OPTION_VIEWS = ("layout", "drc", "lvs", "post_layout")
OPTION_VDD = (2.0, 5.5)          # V: above the 1.8 V devices' range, at most the 5 V oxide's +10 %
THICK_OXIDE_L_MIN = 0.5          # um, sky130_fd_pr__{n,p}fet_g5v0d10v5
ROW_KEYS = {"name", "brief", "limit", "unit", "direction", "bench", "blocks", "revised"}
TOPOLOGIES = {"a", "b", "c"}
SWITCHES = {"bootstrap", "tgate"}
OPTIONAL_SWITCHES = {"flip"}     # hold arrangements beyond the brief's two switches (fullrate/flip.py)
DESIGN_KEYS = {"nmos", "pmos", "l", "l_bias", "power_budget", "bias_fraction", "vdsat",
               "gbw_design", "cc_over_cl", "vcm"}
# l_mirror, l_source, l_input default to design.l, l_m6 to sizing.L6 (0.5 um); nmos_stage to design.nmos;
# l_rz ((b)'s M8 and MB6) to design.l; w_finger_input (the pair's widest finger, (a), (b)) to sizing.FINGER_MAX;
# l_bias_mirror (MB3/MB4 of (a), (b)) to l_source; k_rz (a), k_rz_track (b): Rz over the p2-cancelling value, 1;
# pair_nwell to "tail"; vcm_bench to design.vcm; c: topology (c) only
OPTIONAL_DESIGN_KEYS = {"l_mirror", "l_source", "l_input", "l_m6", "l_rz", "w_finger_input", "l_bias_mirror", "k_rz", "k_rz_track",
                        "nmos_stage", "pair_nwell", "vcm_bench", "c"}
# design.c: the choices of the indirect-compensated variant (fullrate/sizing.py size_c)
C_KEYS = {"vdsat_input", "l_input", "vdsat_mirror", "l_mirror", "l_cascode", "k_shelf", "l6", "gbw_design", "k_vcn", "l_vcn"}
# design.c, optional: bench common mode, the pair's n-well, the stage NMOS model, the PMOS sources' length;
# w_finger_input, the pair's widest finger (default sizing.FINGER_MAX)
C_OPTIONAL = {"vcm_bench", "pair_nwell", "nmos_stage", "l_source", "vov_vcn", "k_slew", "l_bias_mirror",
              "power_budget", "l_bias_nmos", "w_finger_input"}


class SpecError(ValueError):
    """A malformed spec; str() is one line naming the field."""


def _need(d: dict, key: str, where: str):
    if not isinstance(d, dict):
        raise SpecError(f"spec: {where}: expected a mapping")
    if key not in d:
        raise SpecError(f"spec: {where}.{key}: missing")
    return d[key]


def _num(v, where: str, positive: bool = False) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise SpecError(f"spec: {where}: expected a number, got {v!r}")
    if positive and v <= 0:
        raise SpecError(f"spec: {where}: must be > 0, got {v!r}")
    return float(v)


def _keys(d: dict, allowed: set, where: str) -> None:
    if not isinstance(d, dict):
        raise SpecError(f"spec: {where}: expected a mapping")
    extra = sorted(set(d) - allowed)
    if extra:
        raise SpecError(f"spec: {where}.{extra[0]}: unknown key")


def check_corner(c: dict, where: str) -> dict:
    _keys(c, {"process", "temp", "vdd"}, where)
    p = _need(c, "process", where)
    if p not in PROCESSES:
        raise SpecError(f"spec: {where}.process: unknown corner {p!r} (known: {' '.join(sorted(PROCESSES))})")
    t = _num(_need(c, "temp", where), f"{where}.temp")
    if not -55 <= t <= 150:
        raise SpecError(f"spec: {where}.temp: {t} C outside -55..150")
    v = _num(_need(c, "vdd", where), f"{where}.vdd", positive=True)
    if not 1.4 <= v <= 2.0:
        raise SpecError(f"spec: {where}.vdd: {v} V outside the 1.8 V devices' 1.4..2.0 V")
    return {"process": p, "temp": t, "vdd": v}


def margin(row: dict, value) -> float | None:
    """How far a value is inside a table row's limit: value - limit for a `min` row, limit - value for a
    `max` row (negative: outside); None for a missing or NaN value. The one definition of a row's
    direction (fullrate/check.py judge and every report's pass/FAIL use it)."""
    if value is None or isinstance(value, bool) or (isinstance(value, float) and math.isnan(value)):
        return None
    return value - row["limit"] if row["direction"] == "min" else row["limit"] - value


def meets(row: dict, value) -> bool:
    m = margin(row, value)
    return m is not None and m >= 0


def validate(s) -> dict:
    if not isinstance(s, dict):
        raise SpecError("spec: top level: expected a mapping")
    _keys(s, TOP_KEYS | OPTIONAL_TOP_KEYS, "spec")
    for k in sorted(TOP_KEYS):
        _need(s, k, "spec")
    if not isinstance(s["seed"], int) or isinstance(s["seed"], bool) or s["seed"] < 0:
        raise SpecError(f"spec: seed: expected a non-negative integer, got {s['seed']!r}")
    mc = s["montecarlo"]
    _keys(mc, {"samples", "short_samples"}, "montecarlo")
    for k in ("samples", "short_samples"):
        v = _need(mc, k, "montecarlo")
        if not isinstance(v, int) or isinstance(v, bool) or v < 8:
            raise SpecError(f"spec: montecarlo.{k}: expected an integer >= 8, got {v!r}")
    _keys(s["supply"], {"vdd"}, "supply")
    _num(_need(s["supply"], "vdd", "supply"), "supply.vdd", positive=True)
    _keys(s["load"], {"cl"}, "load")
    _num(_need(s["load"], "cl", "load"), "load.cl", positive=True)

    co = s["corners"]
    _keys(co, {"process", "temp", "vdd", "short"}, "corners")
    for p in _need(co, "process", "corners"):
        if p not in PROCESSES:
            raise SpecError(f"spec: corners.process: unknown corner {p!r} (known: {' '.join(sorted(PROCESSES))})")
    for i, t in enumerate(_need(co, "temp", "corners")):
        check_corner({"process": "tt", "temp": t, "vdd": 1.8}, f"corners.temp[{i}]")
    for i, v in enumerate(_need(co, "vdd", "corners")):
        check_corner({"process": "tt", "temp": 27, "vdd": v}, f"corners.vdd[{i}]")
    short = _need(co, "short", "corners")
    if not isinstance(short, list) or not short:
        raise SpecError("spec: corners.short: expected a non-empty list")
    for i, c in enumerate(short):
        check_corner(c, f"corners.short[{i}]")
    # the brief's short form: "at typical and at least two extreme corners", each a corner of the list
    lists = {"process": co["process"], "temp": co["temp"], "vdd": co["vdd"], "nominal_vdd": s["supply"]["vdd"]}
    bad = short_problems(short, lists, SHORT_EXTREMES)
    if bad:
        raise SpecError(f"spec: {bad[0]}")

    table = s["table"]
    if not isinstance(table, dict):
        raise SpecError("spec: table: expected a mapping")
    for rid, unit in REQUIRED_ROWS.items():
        if rid not in table:
            raise SpecError(f"spec: table.{rid}: missing row (every row of the brief's table stays)")
    for rid, row in table.items():
        w = f"table.{rid}"
        if rid not in REQUIRED_ROWS and rid not in ADDED_ROWS:
            raise SpecError(f"spec: {w}: unknown row")
        _keys(row, ROW_KEYS, w)
        for k in ("name", "brief", "limit", "unit", "direction", "bench", "blocks"):
            _need(row, k, w)
        if row["brief"] is None and rid in ADDED_ROWS:
            if not row.get("revised"):
                raise SpecError(f"spec: {w}.revised: a row the brief does not give needs its written reason")
        else:
            _num(row["brief"], f"{w}.brief")
        _num(row["limit"], f"{w}.limit")
        if row["unit"] not in UNITS:
            raise SpecError(f"spec: {w}.unit: unknown unit {row['unit']!r}")
        want = REQUIRED_ROWS.get(rid) or ADDED_ROWS[rid]
        if row["unit"] != want:
            raise SpecError(f"spec: {w}.unit: {row['unit']!r} but this row is in {want!r}")
        if row["direction"] not in DIRECTIONS:
            raise SpecError(f"spec: {w}.direction: expected min or max, got {row['direction']!r}")
        if row["bench"] not in BENCHES:
            raise SpecError(f"spec: {w}.bench: unknown bench {row['bench']!r}")
        if row["limit"] != row["brief"] and not row.get("revised"):
            raise SpecError(f"spec: {w}.revised: limit differs from the brief without a written reason")
        if row["brief"] is not None and margin(row, row["brief"]) > 0:
            # a limit may be made stricter than the brief's figure, never eased, whatever `revised:` says
            op = ">=" if row["direction"] == "min" else "<="
            raise SpecError(f"spec: {w}.limit: {row['limit']} eases the brief's {op} {row['brief']} "
                            f"(a limit may only be stricter{'; revised: cannot ease it' if row.get('revised') else ''})")

    if "supply_options" in s:
        if not isinstance(s["supply_options"], dict) or not s["supply_options"]:
            raise SpecError("spec: supply_options: expected a mapping of named options")
        for name, o in s["supply_options"].items():
            check_option(s, o, f"supply_options.{name}")

    _keys(s["topologies"], TOPOLOGIES, "topologies")
    for t in sorted(TOPOLOGIES):
        _need(s["topologies"], t, "topologies")
    _keys(s["switches"], SWITCHES | OPTIONAL_SWITCHES, "switches")
    for t in sorted(SWITCHES):
        _need(s["switches"], t, "switches")

    h = s["hold"]
    _keys(h, {"ch", "fs", "npts", "amplitude_vpp", "cycles"}, "hold")
    for k in ("ch", "fs", "amplitude_vpp"):
        _num(_need(h, k, "hold"), f"hold.{k}", positive=True)
    n, m = _need(h, "npts", "hold"), _need(h, "cycles", "hold")
    if not isinstance(n, int) or n < 16 or n & (n - 1):
        raise SpecError(f"spec: hold.npts: expected a power of two >= 16, got {n!r}")
    if not isinstance(m, int) or m % 2 == 0 or not 0 < m < n // 2:
        raise SpecError(f"spec: hold.cycles: expected an odd integer below npts/2 (coherent), got {m!r}")

    d = s["design"]
    _keys(d, DESIGN_KEYS | OPTIONAL_DESIGN_KEYS | {"ab", "a", "b"}, "design")
    for t in ("a", "b"):
        # one topology's own keys over design.ab's (design-log 29: the shared keys that close (a)'s Monte
        # Carlo rows take (b)'s post-layout PM); vcm_bench allowed, one value for every corner
        if t in d:
            if not isinstance(d[t], dict):
                raise SpecError(f"spec: design.{t}: expected a mapping")
            _keys(d[t], (DESIGN_KEYS | OPTIONAL_DESIGN_KEYS) - {"nmos", "pmos", "vcm", "c"}, f"design.{t}")
    if "ab" in d:
        # (a), (b) overrides (issue 15): any design key but the models of the bias devices, checked as a
        # whole design once merged
        if not isinstance(d["ab"], dict):
            raise SpecError("spec: design.ab: expected a mapping")
        _keys(d["ab"], (DESIGN_KEYS | OPTIONAL_DESIGN_KEYS) - {"nmos", "pmos", "vcm", "vcm_bench", "c"}, "design.ab")
        _check_design(s, design_for(s, "a"), "design.ab")
    for t in ("a", "b"):
        if t in d:
            _check_design(s, design_for(s, t), f"design.{t}")
    _check_design(s, d, "design")
    return s


def check_option(s: dict, o: dict, where: str) -> None:
    """A supply option: every key known, numbers in the option's own bounds (not the 1.8 V corners')."""
    _keys(o, OPTION_KEYS, where)
    for k in sorted(OPTION_KEYS):
        _need(o, k, where)
    if not isinstance(o["name"], str) or not o["name"].strip():
        raise SpecError(f"spec: {where}.name: expected a text")
    if not isinstance(o["built"], bool):
        raise SpecError(f"spec: {where}.built: expected true or false, got {o['built']!r}")
    lo, hi = OPTION_VDD
    vdd = _num(o["vdd"], f"{where}.vdd", positive=True)
    if not lo < vdd <= hi:
        raise SpecError(f"spec: {where}.vdd: {vdd} V outside the option's {lo}..{hi} V")
    _keys(o["corners"], {"vdd"}, f"{where}.corners")     # process and temperature: the study's corners
    vs = _need(o["corners"], "vdd", f"{where}.corners")
    if not isinstance(vs, list) or not vs:
        raise SpecError(f"spec: {where}.corners.vdd: expected a non-empty list")
    for i, v in enumerate(vs):
        v = _num(v, f"{where}.corners.vdd[{i}]", positive=True)
        if not lo < v <= hi:
            raise SpecError(f"spec: {where}.corners.vdd[{i}]: {v} V outside the option's {lo}..{hi} V")
    if vdd not in vs:
        raise SpecError(f"spec: {where}.corners.vdd: the nominal {vdd} V is not among them")
    dv = o["devices"]
    _keys(dv, OPTION_DEVICE_KEYS, f"{where}.devices")
    for k, kind in (("nmos", "nfet"), ("pmos", "pfet")):
        m = _need(dv, k, f"{where}.devices")
        if not (isinstance(m, str) and m.startswith(f"sky130_fd_pr__{kind}_")):
            raise SpecError(f"spec: {where}.devices.{k}: expected a sky130 {kind} model name, got {m!r}")
    lmin = _num(_need(dv, "l_min", f"{where}.devices"), f"{where}.devices.l_min", positive=True)
    if "g5v0d10v5" in dv["nmos"] + dv["pmos"] and lmin < THICK_OXIDE_L_MIN:
        raise SpecError(f"spec: {where}.devices.l_min: {lmin} um below the thick-oxide devices' {THICK_OXIDE_L_MIN} um")
    groups = {g for row in s["table"].values() for g in (row.get("blocks") or [])}
    bl = o["blocks"]
    if not isinstance(bl, list) or not bl:
        raise SpecError(f"spec: {where}.blocks: expected a non-empty list of table blocks")
    for i, b in enumerate(bl):
        if b not in groups:
            raise SpecError(f"spec: {where}.blocks[{i}]: unknown block {b!r} (table blocks: {' '.join(sorted(groups))})")
    vw = o["views"]
    if not isinstance(vw, list):
        raise SpecError(f"spec: {where}.views: expected a list")
    for i, v in enumerate(vw):
        if v not in OPTION_VIEWS:
            raise SpecError(f"spec: {where}.views[{i}]: unknown view {v!r} (known: {' '.join(OPTION_VIEWS)})")


def option_corners(s: dict, name: str) -> list[dict]:
    """A supply option's corners: the study's processes and temperatures at the option's supplies."""
    c = s["corners"]
    return [{"process": p, "temp": float(t), "vdd": float(v)}
            for p in c["process"] for t in c["temp"] for v in s["supply_options"][name]["corners"]["vdd"]]


def design_for(s: dict, topo: str) -> dict:
    """The design keys of one topology: design, with design.ab's keys replacing them for (a) and (b), and
    design.a's (design.b's) replacing those for (a) ((b))."""
    d = {k: v for k, v in s["design"].items() if k not in ("ab", "a", "b")}
    for part in (("ab", topo) if topo in ("a", "b") else ()):
        over = s["design"].get(part)
        if over:
            d.update({k: v for k, v in over.items() if k != "vdsat"})
            if "vdsat" in over:
                d["vdsat"] = {**d["vdsat"], **over["vdsat"]}
    return d


def _check_design(s: dict, d: dict, where: str) -> None:
    for k in sorted(DESIGN_KEYS):
        _need(d, k, where)
    for k in ("l", "l_bias", "power_budget", "bias_fraction", "gbw_design", "cc_over_cl", "vcm"):
        _num(d[k], f"design.{k}", positive=True)
    for k in ("l_mirror", "l_source", "l_input", "l_m6", "l_rz", "w_finger_input", "l_bias_mirror", "k_rz", "k_rz_track"):
        if k in d:
            _num(d[k], f"design.{k}", positive=True)
    if "vcm_bench" in d:
        v = _num(d["vcm_bench"], "design.vcm_bench", positive=True)
        if v >= min(s["corners"]["vdd"]):
            raise SpecError(f"spec: design.vcm_bench: {v} V at or above the lowest supply")
    if "pair_nwell" in d and d["pair_nwell"] not in ("vdd", "tail"):
        raise SpecError(f"spec: design.pair_nwell: expected vdd or tail, got {d['pair_nwell']!r}")
    if "nmos_stage" in d and not (isinstance(d["nmos_stage"], str) and d["nmos_stage"].startswith("sky130_fd_pr__nfet")):
        raise SpecError(f"spec: design.nmos_stage: expected a sky130 NMOS model name, got {d['nmos_stage']!r}")
    if "c" in d:
        if not isinstance(d["c"], dict):
            raise SpecError("spec: design.c: expected a mapping")
        _keys(d["c"], C_KEYS | C_OPTIONAL, "design.c")
        for k in sorted(C_KEYS):
            _num(_need(d["c"], k, "design.c"), f"design.c.{k}", positive=True)
        for k in ("l_source", "vov_vcn", "k_slew", "l_bias_mirror", "power_budget", "l_bias_nmos", "w_finger_input"):
            if k in d["c"]:
                _num(d["c"][k], f"design.c.{k}", positive=True)
        if "pair_nwell" in d["c"] and d["c"]["pair_nwell"] not in ("vdd", "tail"):
            raise SpecError(f"spec: design.c.pair_nwell: expected vdd or tail, got {d['c']['pair_nwell']!r}")
        ns = d["c"].get("nmos_stage", "sky130_fd_pr__nfet")
        if not (isinstance(ns, str) and ns.startswith("sky130_fd_pr__nfet")):
            raise SpecError(f"spec: design.c.nmos_stage: expected a sky130 NMOS model name, got {ns!r}")
        if "vcm_bench" in d["c"]:
            v = _num(d["c"]["vcm_bench"], "design.c.vcm_bench", positive=True)
            if v >= min(s["corners"]["vdd"]):
                raise SpecError(f"spec: design.c.vcm_bench: {v} V at or above the lowest supply")
    if d["l"] < 0.15:
        raise SpecError(f"spec: design.l: {d['l']} um below the 1.8 V devices' 0.15 um")
    if not isinstance(d["vdsat"], dict):
        raise SpecError("spec: design.vdsat: expected a mapping")
    _keys(d["vdsat"], {"input", "mirror", "tail", "bias", "rz"}, "design.vdsat")     # bias, rz: optional
    for k in ("input", "mirror", "tail"):
        v = _num(_need(d["vdsat"], k, "design.vdsat"), f"design.vdsat.{k}", positive=True)
        if v > 0.6:
            raise SpecError(f"spec: design.vdsat.{k}: {v} V leaves no headroom at 1.8 V")
    for k in ("bias", "rz"):
        if k in d["vdsat"]:
            _num(d["vdsat"][k], f"design.vdsat.{k}", positive=True)


def load(path: str | Path = DEFAULT) -> dict:
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise SpecError(f"spec: {p}: cannot read ({e.strerror})") from None
    if not text.strip():
        raise SpecError(f"spec: {p}: empty")
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f"line {mark.line + 1}, column {mark.column + 1}" if mark else "?"
        what = getattr(e, "problem", None) or "syntax error"
        ctx = getattr(e, "context_mark", None)
        if ctx is not None and mark is not None and ctx.line != mark.line:
            # an unclosed bracket or quote is found lines later: name the line where it was opened
            what += f" ({getattr(e, 'context', None) or 'construct'} opened at line {ctx.line + 1})"
        raise SpecError(f"spec: {p.name}: malformed YAML at {where}: {what}") from None
    s = validate(data)
    s["_hash"] = hashlib.sha256(text.encode()).hexdigest()[:16]
    s["_path"] = str(p)
    return s


def all_corners(s: dict) -> list[dict]:
    """The full corner set, in a fixed order: process, temperature, supply."""
    c = s["corners"]
    return [{"process": p, "temp": float(t), "vdd": float(v)}
            for p in c["process"] for t in c["temp"] for v in c["vdd"]]


def short_corners(s: dict) -> list[dict]:
    return [check_corner(c, "corners.short") for c in s["corners"]["short"]]


# The post-layout corners and the extraction each is simulated on: one R+C extraction of the layout (Magic:
# coupling capacitance and extresist wire resistance, its nominal parasitics; verify.pex) paired with each
# device corner of the short form. Magic has no parasitic corners, so the one extraction serves every
# device corner. Every post-layout step (op-amps, front ends, flip-around hold, sampler) runs these pairs.
EXTRACTION = "rc"


def post_layout_pairs(s: dict) -> list[tuple[dict, str]]:
    return [(c, EXTRACTION) for c in short_corners(s)]


def post_corners(s: dict) -> list[dict]:
    return [c for c, _ in post_layout_pairs(s)]


def corner_name(c: dict) -> str:
    t = int(c["temp"])
    return f"{c['process']}_{'m' if t < 0 else ''}{abs(t)}C_{c['vdd']:.2f}V".replace(".", "p")


PROCESS_ORDER = ("tt", "ss", "ff", "sf", "fs")


def corner_key(name: str) -> tuple:
    """One corner order everywhere: the nominal corner (tt, 27 C, 1.8 V) first, then by process
    (tt ss ff sf fs), temperature, supply. Unknown names sort last, by name."""
    import re
    m = re.fullmatch(r"([a-z]{2})_(m?)(\d+)C_(\d+)p(\d+)V", name)
    if not m:
        return (2, 0, 0.0, 0.0, name)
    p, neg, t, vi, vf = m.groups()
    temp = -float(t) if neg else float(t)
    vdd = float(f"{vi}.{vf}")
    nominal = p == "tt" and temp == 27 and abs(vdd - 1.8) < 1e-9
    pi = PROCESS_ORDER.index(p) if p in PROCESS_ORDER else len(PROCESS_ORDER)
    return (0 if nominal else 1, pi, temp, vdd, name)
