"""Device data for the designer's chosen transistors, from ngspice operating points (not the 0.35 um seed table).

For `design.nmos` and `design.pmos` at L = `design.l`, `design.l_bias` and the comparison lengths COMPARE_L
(0.5 and 1.0 um; each length once), W = 10 um (nf = 1), source = bulk,
|Vds| = 0.9 V, at every (process, temperature) pair of `corners` (supply does not matter at fixed bias).
One deck per (process, temp) holds all four devices; decks run in parallel through `sim.run_all`.

Result structure (`characterise` return value, cached in build/devices/devices.json):

    {"<process>_<temp>": {               # e.g. "tt_27", "ss_-40", "ff_125"
        "<n|p>_L<l>": {                  # e.g. "n_L0.5", "p_L1.0" (L in um as Python writes the float)
            "model": str, "w": 10e-6, "l": m,
            "vth": V (positive magnitude, pmos too; model's [vth] at Vov = 0.2 V, |Vds| = 0.9 V),
            "kp": A/V^2 = 2*Id/((W/L)*Vov^2) at Vov = 0.2 V (square-law KP = mu*Cox as a designer uses it),
            "kp_vov": {"0.1": .., "0.2": .., "0.3": ..},   # the same at each Vov: how far from square law
            "gm_id": {"0.1": .., "0.2": .., "0.3": ..},    # 1/V
            "id_per_um": {"0.1": .., ...},                 # A per um of W
            "vdsat": V (model's [vdsat] at Vov = 0.2 V),
            "lambda": 1/V = gds/Id at Vov = 0.2 V, |Vds| = 0.9 V,
            "lambda_2pt": 1/V from Id at |Vds| = 0.6 and 1.0 V (Id = I0*(1 + lambda*Vds)), Vov = 0.2 V,
            "cgg_per_um", "cgs_per_um", "cgd_per_um", "cdb_per_um": F per um of W, small-signal (ac at 1 MHz),
                including overlap and fringe charge; Cdb with AD = W*0.29 um, PD = 2*(W+0.29) um,
            "op_cgg_per_um", "op_cgs_per_um", "op_cgd_per_um": the BSIM4 op vars [cgg] [cgs] [cgd] (magnitudes),
                which leave out the overlap charge (op Cgd is ~0 in saturation): kept only for comparison.
        }}}

Vov is |Vgs| - |Vth| with Vth read back from the same operating point (the gate is set twice so that
the Vth shift with Vgs is followed; the residual Vov error is below 1 mV and the actual Vov is used).
Values are SI. Entry point: `python -m fullrate.devices [--force]` characterises and writes reports/devices.md.
"""
from __future__ import annotations

import hashlib
import json
import math
import sys
from pathlib import Path

from . import BUILD as BUILD_ROOT, ROOT
from . import sim
from .netlist import render

W_UM = 10.0                  # um, every device
COMPARE_L = (0.5, 1.0)       # um, always characterised too, so the report shows the L trade whatever the design picks
VDS = 0.9                    # V, |Vds| for all figures
VOVS = (0.1, 0.2, 0.3)       # V
VOV_DESIGN = 0.2             # V, KP, lambda, vdsat and capacitances are taken here
VDS_LAMBDA = (0.6, 1.0)      # V, two-point lambda
SD_EXT = 0.29                # um, source/drain diffusion length for AD/PD (single finger)
FREQ = 1e6                   # Hz, capacitance extraction
TEMPLATE = "benches/devsweep.spice.j2"
BUILD = BUILD_ROOT / "devices"
REPORT = ROOT / "reports" / "devices.md"
_VERSION = 2                 # bump when the extraction changes, to invalidate caches


class DeviceCharError(RuntimeError):
    """A deck failed or printed an incomplete set of results; the message names the deck."""


def _lkey(l: float) -> str:
    return repr(float(l))


def lengths(spec: dict) -> list[float]:
    """design.l, design.l_bias, design.l_mirror (and l_source, l_input, l_m6, l_rz where given, also under design.ab, design.a, design.b)
    plus the comparison lengths, each once, ascending."""
    from .spec import design_for
    out = set(COMPARE_L)
    for d in (spec["design"], design_for(spec, "a"), design_for(spec, "b")):
        out |= {float(d["l"]), float(d["l_bias"]), float(d.get("l_mirror", d["l"])),
                float(d.get("l_source", d["l"])), float(d.get("l_input", d["l"])),
                *[float(d[k]) for k in ("l_m6", "l_rz") if k in d]}
    return sorted(out)


def device_list(spec: dict) -> list[dict]:
    d = spec["design"]
    out = []
    for i, l in enumerate(lengths(spec)):
        for t, model, sign in (("n", d["nmos"], 1), ("p", d["pmos"], -1)):
            tag = f"{t}{i}"
            out.append({"key": f"{t}_L{_lkey(l)}", "type": t, "model": model, "l": float(l), "sign": sign,
                        "tag": tag, "at": f"@m.x{tag}.m{model}"})
    return out


def corner_key(process: str, temp: float) -> str:
    return f"{process}_{float(temp):g}"


def corner_list(spec: dict, only_tt: bool = False) -> list[tuple[str, float]]:
    if only_tt:
        return [("tt", 27.0)]
    c = spec["corners"]
    allc = [(p, float(t)) for p in c["process"] for t in c["temp"]]
    # tt 27 C first (the reference), whether or not the spec's lists contain it
    return [("tt", 27.0)] + [x for x in allc if x != ("tt", 27.0)]


def _cache_key(spec: dict, corners: list, template: str) -> str:
    tpl = (ROOT / template).read_text()
    blob = json.dumps({"design": spec["design"], "corners": corners, "lengths": lengths(spec), "v": _VERSION, "tpl": tpl,
                       "lib": str(sim.LIB)}, sort_keys=True, default=str)
    return hashlib.sha256(blob.encode()).hexdigest()[:16]


def _deck(spec: dict, process: str, temp: float, outdir: Path, template: str) -> Path:
    name = f"devsweep_{corner_key(process, temp)}"
    d = sim.prepare_dir(outdir)
    deck = d / f"{name}.spice"
    render(template, out=deck, corner=corner_key(process, temp), process=process, temp=temp,
           lib=sim.lib_line(process), devices=device_list(spec), w=W_UM, vds=VDS, vovs=VOVS,
           vov_design=VOV_DESIGN, vds_lambda=VDS_LAMBDA, sd_ext=SD_EXT, freq=FREQ)
    return deck


def _extract(vals: dict, dev: dict, deck: str) -> dict:
    k = dev["key"]
    missing = []

    def g(name: str) -> float:
        v = vals.get(f"{k}:{name}")
        if v is None or not math.isfinite(v):
            missing.append(f"{k}:{name}")
            return float("nan")
        return v

    w, l = W_UM * 1e-6, dev["l"] * 1e-6
    kp_vov, gm_id, id_um, vth_at = {}, {}, {}, {}
    for vov in VOVS:
        s = str(vov)
        idd = abs(g(f"id:{s}"))
        vth = abs(g(f"vth:{s}"))
        vov_act = abs(g(f"vgs:{s}")) - vth
        vth_at[s] = vth
        kp_vov[s] = 2 * idd / ((w / l) * vov_act ** 2)
        gm_id[s] = abs(g(f"gm:{s}")) / idd
        id_um[s] = idd / W_UM
    sd = str(VOV_DESIGN)
    i1, i2 = (abs(g(f"id_vds:{v}")) for v in VDS_LAMBDA)
    v1, v2 = VDS_LAMBDA
    out = {
        "model": dev["model"], "w": w, "l": l,
        "vth": vth_at[sd], "kp": kp_vov[sd], "kp_vov": kp_vov, "gm_id": gm_id, "id_per_um": id_um,
        "vdsat": abs(g(f"vdsat:{sd}")),
        "lambda": abs(g(f"gds:{sd}")) / abs(g(f"id:{sd}")),
        "lambda_2pt": (i2 - i1) / (i1 * v2 - i2 * v1),
        "cgg_per_um": g("c_gg") / W_UM, "cgs_per_um": g("c_gs") / W_UM,
        "cgd_per_um": g("c_gd") / W_UM, "cdb_per_um": g("c_bd") / W_UM,
        "op_cgg_per_um": abs(g("op_cgg")) / W_UM, "op_cgs_per_um": abs(g("op_cgs")) / W_UM,
        "op_cgd_per_um": abs(g("op_cgd")) / W_UM,
    }
    if missing:
        raise DeviceCharError(f"deck {deck}: missing or non-numeric results {', '.join(missing[:6])}"
                              f"{' ...' if len(missing) > 6 else ''}")
    return out


def characterise(spec: dict, force: bool = False, corners: list | None = None, only_tt: bool = False,
                 template: str = TEMPLATE, build: Path | None = None, quiet: bool = False) -> dict:
    """Characterise the design's devices at every (process, temp) pair; cached on design + corners + deck.

    corners: list of (process, temp) pairs to override the spec's; only_tt: just tt 27 C (tests).
    Raises DeviceCharError naming every deck that failed or left a figure missing.
    """
    cl = [(p, float(t)) for p, t in corners] if corners is not None else corner_list(spec, only_tt)
    full = corners is None and not only_tt and build is None and template == TEMPLATE
    outdir = Path(build) if build is not None else BUILD
    cache = outdir / ("devices.json" if full else "devices_subset.json")
    key = _cache_key(spec, cl, template)
    if not force and cache.exists():
        try:
            c = json.loads(cache.read_text())
            if c.get("key") == key:
                return c["data"]
        except (OSError, ValueError):
            pass
    jobs = []
    for p, t in cl:
        deck = _deck(spec, p, t, outdir, template)
        jobs.append(sim.Job(name=deck.stem, deck=deck, label=f"devsweep {corner_key(p, t)}"))
    res = sim.run_all(jobs, quiet=quiet)
    bad = [f"deck {j.name}: {res[j.name].error} (log {res[j.name].log})" for j in jobs if not res[j.name].ok]
    if bad:
        raise DeviceCharError("device characterisation failed: " + "; ".join(bad))
    data = {}
    errs = []
    for (p, t), j in zip(cl, jobs):
        try:
            data[corner_key(p, t)] = {d["key"]: _extract(res[j.name].values, d, j.name)
                                      for d in device_list(spec)}
        except DeviceCharError as e:
            errs.append(str(e))
    if errs:
        raise DeviceCharError("device characterisation failed: " + "; ".join(errs))
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps({"key": key, "data": data}, indent=1, sort_keys=True))
    return data


def _f(x: float, scale: float = 1.0, digits: int = 3) -> str:
    return f"{x * scale:.{digits}g}"


def write_report(data: dict, path: Path | str = REPORT, design: dict | None = None, spec: dict | None = None) -> Path:
    """One markdown table per device and length, rows = corners. design (spec['design']) labels the lengths.
    spec gives the provenance line; without it the default spec is read (callers should pass theirs)."""
    from .provenance import block as provenance
    path = Path(path)
    spec = spec if spec is not None else load_spec()
    design = design or {}
    first = next(iter(data.values()))
    lines = [
        "# Device characterisation (ngspice operating points, SKY130)",
        "",
        "Generated by `python -m fullrate.devices` from `benches/devsweep.spice.j2`; do not edit by hand.",
        "",
        provenance(spec),
        "",
        f"Bias: W = {W_UM:g} um, nf = 1, source = bulk, |Vds| = {VDS} V. Vov = |Vgs| - |Vth| with Vth the model's "
        f"`[vth]` at the same point. KP = 2 Id / ((W/L) Vov^2); the headline KP, Vth, vdsat, lambda and the "
        f"capacitances are at Vov = {VOV_DESIGN} V. lambda = gds/Id at |Vds| = {VDS} V; lambda 2pt from Id at "
        f"|Vds| = {VDS_LAMBDA[0]} and {VDS_LAMBDA[1]} V. Capacitances per um of W from an ac analysis at "
        f"{FREQ:g} Hz (overlap and fringe included; Cdb with AD = W*{SD_EXT} um). "
        "The 0.35 um seed table is not used: these figures replace it.",
        "",
        "Note: the BSIM4 op vars `[cgs]`/`[cgd]` exclude overlap charge (op Cgd in saturation is about 0); "
        "they are stored as `op_*` in build/devices/devices.json only for comparison. For the pfet_01v8_lvt "
        "the op var `[cgs]` is also about 30 % above the ac figure, which is independent of frequency (checked at "
        "10 kHz and 1 MHz): use the ac figures. The pfet_01v8_lvt model's overlap capacitance is small "
        "(cgdo = cgso = 0.02 fF/um, cf = 0), hence its Cgd of about 0.02 fF/um.",
        "",
    ]
    cols = [("Vth V", lambda r: _f(r["vth"])),
            ("KP@0.1 uA/V2", lambda r: _f(r["kp_vov"]["0.1"], 1e6)),
            ("KP@0.2 uA/V2", lambda r: _f(r["kp"], 1e6)),
            ("KP@0.3 uA/V2", lambda r: _f(r["kp_vov"]["0.3"], 1e6)),
            ("gm/Id@0.1", lambda r: _f(r["gm_id"]["0.1"])),
            ("gm/Id@0.2", lambda r: _f(r["gm_id"]["0.2"])),
            ("gm/Id@0.3", lambda r: _f(r["gm_id"]["0.3"])),
            ("Id/W@0.2 uA/um", lambda r: _f(r["id_per_um"]["0.2"], 1e6)),
            ("vdsat V", lambda r: _f(r["vdsat"])),
            ("lambda 1/V", lambda r: _f(r["lambda"])),
            ("lambda 2pt 1/V", lambda r: _f(r["lambda_2pt"])),
            ("Cgs fF/um", lambda r: _f(r["cgs_per_um"], 1e15)),
            ("Cgd fF/um", lambda r: _f(r["cgd_per_um"], 1e15)),
            ("Cdb fF/um", lambda r: _f(r["cdb_per_um"], 1e15))]
    for dk, d0 in first.items():
        role = [r for r, v in (("design.l", design.get("l")), ("design.l_bias", design.get("l_bias")))
                if v is not None and abs(float(v) - d0["l"] * 1e6) < 1e-9]
        lines += [f"## {dk}: {d0['model']}, L = {d0['l'] * 1e6:g} um ({', '.join(role) or 'comparison length'})", "",
                  "| corner | " + " | ".join(c for c, _ in cols) + " |",
                  "|---" * (len(cols) + 1) + "|"]
        for ck, cd in data.items():
            lines.append(f"| {ck} | " + " | ".join(fn(cd[dk]) for _, fn in cols) + " |")
        lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def load_spec(path: Path | None = None) -> dict:
    from .spec import DEFAULT, load
    return load(path or DEFAULT)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    spec = load_spec()
    print("characterising devices ...", file=sys.stderr, flush=True)
    try:
        data = characterise(spec, force="--force" in argv)
    except DeviceCharError as e:
        print(str(e), file=sys.stderr)
        return 1
    p = write_report(data, design=spec["design"], spec=spec)
    print(f"wrote {p.relative_to(ROOT)} ({len(data)} corners)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
