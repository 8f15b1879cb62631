"""Hold-path error budget: where the buffered track-and-hold loses its SNDR.

For each corner it runs two noiseless decks of benches/holdbudget.spice.j2 (bootstrapped switch,
1 pF MIM, the chosen op-amp as unity-gain buffer, 2 pF load):
  iso  : the buffer reads an ideal copy of the hold node (the node sees no buffer input)
         -> term (i) switch + cap at v(vhold), term (ii) follower window and dynamics at v(out)
  real : the buffer's input is the hold node
         -> term (iii) real path at v(out); the hold node at v(vhold) (kickback = (i) against this)
Every deck reads the samples at several instants in the hold phase (the read-instant sweep costs no
extra deck). Amplitude and common-mode sweeps are extra decks at the same corners.

  python -m fullrate.holdpath [--buffer opamp_b] [--buffer-path FILE] [--out reports/holdpath-budget.md]

The op-amp is a parameter: by default the flow's rendered build/netlists/opamp_<CENTRAL>.spice.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import BUILD, REPORTS, sim
from . import trackhold as th
from .netlist import render
from .spec import corner_name, load, short_corners

HPDIR = BUILD / "holdpath"
# the worst corners of the buffered path in the 45-corner study (reports/figures, session 2) and of
# the independent study quoted in the issue: slow-PMOS/cold/low supply and fast-PMOS/hot/low supply
WORST = ({"process": "sf", "temp": -40.0, "vdd": 1.62}, {"process": "fs", "temp": 125.0, "vdd": 1.62})
AMPS = (0.4, 0.6, 0.8)              # Vpp
VCM_OFFS = (-0.1, 0.0, 0.1)         # V about spec design.vcm
READS = (("a", 0.0), ("b", 3e-9), ("c", 6e-9))   # (label, s before the study's read instant)
TERMS = (("i", "iso", "h", "switch + cap at the hold node (ideal buffer)"),
         ("ii", "iso", "o", "follower from an isolated copy (window + dynamics)"),
         ("iii", "real", "o", "real path (buffer output)"),
         ("hold", "real", "h", "hold node in the real path (kickback)"))


def corners(spec: dict) -> list[dict]:
    out = list(short_corners(spec))
    names = {corner_name(c) for c in out}
    return out + [c for c in WORST if corner_name(c) not in names]


def budget_job(spec: dict, sizes: dict, corner: dict, mode: str, buffer: str, buffer_path: Path,
               vpp: float, vcm: float, reads=READS) -> sim.Job:
    h = spec["hold"]
    cn = corner_name(corner)
    name = f"hb_{buffer}_{cn}_{mode}_a{vpp:g}_cm{vcm:g}".replace(".", "p")
    d = sim.prepare_dir(HPDIR / name)
    cell = th.render_cell("bootstrap", sizes["bootstrap"], d / "th_bootstrap.spice")
    T, clk, clkb, toff = th._timing(spec, corner["vdd"], complement=False)
    n = h["npts"]
    rd = [{"label": lab, "dt": dt, "times": [(th.N_LEAD + k) * T + toff - dt for k in range(n)]}
          for lab, dt in reads]
    ctx = dict(cell="th_bootstrap", buffer=buffer, mode=mode, corner=cn, lib_line=sim.lib_line(corner["process"]),
               cell_path=str(cell.resolve()), buffer_path=str(Path(buffer_path).resolve()),
               temp=corner["temp"], vdd=corner["vdd"], reltol=1e-4, fs=h["fs"], period=T, clk=clk,
               clkb=clkb, vpp=vpp, vcm=vcm, cycles=h["cycles"], npts=n, fin=h["cycles"] / n * h["fs"],
               cload=spec["load"]["cl"], reads=rd, tstep=10e-12,
               tstop=(th.N_LEAD + n - 1) * T + toff + 0.2e-9, maxstep=25e-12)
    deck = d / f"{name}.spice"
    render("benches/holdbudget.spice.j2", out=deck, **ctx)
    return sim.Job(name, deck, timeout=900, label=f"holdbudget {buffer} {cn} {mode} {vpp:g}Vpp vcm {vcm:g}")


def cases(spec: dict) -> list[tuple[dict, float, float]]:
    """(corner, vpp, vcm): the base case at every corner, then the amplitude and common-mode sweeps."""
    vcm0 = spec["design"]["vcm"]
    vpp0 = spec["hold"]["amplitude_vpp"]
    out = []
    for c in corners(spec):
        out.append((c, vpp0, vcm0))
        out += [(c, a, vcm0) for a in AMPS if abs(a - vpp0) > 1e-9]
        out += [(c, vpp0, round(vcm0 + o, 3)) for o in VCM_OFFS if abs(o) > 1e-9]
    return out


def sndr_of(values: dict, key: str, n: int, cycles: int) -> float:
    x = np.array([values.get(f"{key}_{k}", float("nan")) for k in range(n)])
    if not np.all(np.isfinite(x)):
        raise RuntimeError(f"{int(np.sum(~np.isfinite(x)))} of {n} samples missing for {key}")
    return th.fft_metrics(x, cycles)["sndr"]


def run(spec: dict, buffer: str, buffer_path: Path, quiet: bool = False) -> list[dict]:
    sizes = th.size_switches(spec)
    jobs = {}
    for c, vpp, vcm in cases(spec):
        for mode in ("iso", "real"):
            jobs[(corner_name(c), vpp, vcm, mode)] = (budget_job(spec, sizes, c, mode, buffer, buffer_path, vpp, vcm), c)
    rr = sim.run_all([j for j, _ in jobs.values()], quiet=quiet)
    n, cyc = spec["hold"]["npts"], spec["hold"]["cycles"]
    rows = []
    for c, vpp, vcm in cases(spec):
        cn = corner_name(c)
        row = {"corner": cn, "vpp": vpp, "vcm": vcm, "errors": []}
        for term, mode, probe, _ in TERMS:
            r = rr[jobs[(cn, vpp, vcm, mode)][0].name]
            for lab, _dt in READS:
                k = f"{term}_{lab}"
                if not r.ok:
                    row[k] = None
                    row["errors"].append(f"{mode}: {r.error}")
                    continue
                try:
                    row[k] = sndr_of(r.values, f"{probe}{lab}", n, cyc)
                except RuntimeError as e:
                    row[k] = None
                    row["errors"].append(f"{mode}: {e}")
        row["errors"] = sorted(set(row["errors"]))
        rows.append(row)
    return rows


def _f(v) -> str:
    return "FAILED" if v is None else f"{v:.1f}"


def loss(a, b) -> str:
    """Power of the error added between two stages, as an SNDR-equivalent: the added error e satisfies
    1/SNDR_b = 1/SNDR_a + 1/SNDR_e (uncorrelated errors), reported as SNDR_e in dB."""
    if a is None or b is None:
        return "-"
    inv = 10 ** (-b / 10) - 10 ** (-a / 10)
    return "> " + f"{a:.0f}" if inv <= 0 else f"{-10 * np.log10(inv):.1f}"


def write_report(spec: dict, rows: list[dict], buffer: str, buffer_path: Path, out: Path) -> Path:
    row = spec["table"]["sndr"]
    lim, brief = row["limit"], row["brief"]
    h = spec["hold"]
    vcm0, vpp0 = spec["design"]["vcm"], h["amplitude_vpp"]
    T, clk, clkb, toff = th._timing(spec, 1.8, complement=False)
    hold_start = clkb["td"] + clk["tr"]
    L = ["# Hold-path error budget (bootstrapped switch, 1 pF, " + buffer + " as unity-gain buffer)", "",
         "Generated by `make holdpath` (`python -m fullrate.holdpath`); do not edit by hand. "
         f"Buffer netlist: `{Path(buffer_path).name}` as rendered by the flow (spec `design:` keys at this commit).", "",
         f"Bench `benches/holdbudget.spice.j2`, noiseless, {h['fs'] / 1e6:g} MS/s, tone at {h['cycles']}/{h['npts']} fs, "
         f"coherent {h['npts']}-point FFT (rectangular), {spec['load']['cl'] * 1e12:g} pF load on the buffer, "
         "switch sizes from `trackhold.size_switches`. Two decks per case:",
         "- **iso**: the hold node drives only an ideal VCVS copy (diagnostic bench only), which drives the buffer. "
         "(i) = SNDR at v(vhold) = switch and cap alone; (ii) = SNDR at v(out) = the follower's input window and "
         "dynamics, with no kickback.",
         "- **real**: the buffer input is the hold node. (iii) = SNDR at v(out) = the real path; "
         "(hold) = SNDR at v(vhold) in the real path: (i) against (hold) is the kickback onto the floating node.",
         "", f"Read instants (hold phase starts {hold_start * 1e9:.1f} ns into the {T * 1e9:g} ns period): "
         + ", ".join(f"**{lab}** = {(toff - dt) * 1e9:.1f} ns ({(toff - dt - hold_start) * 1e9:.1f} ns into hold)"
                     for lab, dt in READS) + "; **a** is the study's read instant (holdfft).",
         "", f"SNDR limit {lim} dB (spec table row `sndr`), brief {brief} dB. The table row is defined at "
         f"{vpp0} Vpp; the other amplitudes and common modes are diagnostics only.", "",
         "Added-error columns: the SNDR-equivalent of the error a stage adds, "
         "1/SNDR_added = 1/SNDR_out - 1/SNDR_in (powers), so that the terms of one row can be compared.", ""]
    base = [r for r in rows if abs(r["vpp"] - vpp0) < 1e-9 and abs(r["vcm"] - vcm0) < 1e-9]
    L += [f"## 1. Budget at {vpp0} Vpp, vcm {vcm0} V, read instant a", "",
          "| corner | (i) switch+cap dB | (ii) follower, isolated dB | (iii) real path dB | limit dB | brief dB | pass | "
          "hold node, real dB | added by window+dynamics dB | added by kickback at hold node dB |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for r in base:
        ok = r["iii_a"] is not None and r["iii_a"] >= lim
        L.append(f"| {r['corner']} | {_f(r['i_a'])} | {_f(r['ii_a'])} | {_f(r['iii_a'])} | {lim} | {brief} | "
                 f"{'pass' if ok else 'FAIL'} | {_f(r['hold_a'])} | {loss(r['i_a'], r['ii_a'])} | "
                 f"{loss(r['i_a'], r['hold_a'])} |")
    L += ["", "## 2. Read-instant sweep (same decks)", "",
          "| corner | term | " + " | ".join(f"read {lab} dB" for lab, _ in READS) + " |",
          "|---|---|" + "---|" * len(READS)]
    for r in base:
        for term, _m, _p, desc in TERMS:
            L.append(f"| {r['corner']} | ({term}) {desc} | " + " | ".join(_f(r[f'{term}_{lab}']) for lab, _ in READS) + " |")
    for title, key, vals in (("3. Amplitude sweep (vcm " + f"{vcm0} V, read a)", "vpp", AMPS),
                             ("4. Common-mode sweep (" + f"{vpp0} Vpp, read a)", "vcm",
                              tuple(round(vcm0 + o, 3) for o in VCM_OFFS))):
        other = "vcm" if key == "vpp" else "vpp"
        ref = vcm0 if key == "vpp" else vpp0
        L += ["", f"## {title}", "", f"| corner | {key} | (i) dB | (ii) dB | (iii) dB | hold node dB |", "|---|---|---|---|---|---|"]
        for r in rows:
            if abs(r[other] - ref) < 1e-9 and any(abs(r[key] - v) < 1e-9 for v in vals):
                L.append(f"| {r['corner']} | {r[key]:g} | {_f(r['i_a'])} | {_f(r['ii_a'])} | {_f(r['iii_a'])} | {_f(r['hold_a'])} |")
    errs = [(r["corner"], r["vpp"], r["vcm"], e) for r in rows for e in r["errors"]]
    if errs:
        L += ["", "## Decks that failed", ""] + [f"- {c} {a:g} Vpp vcm {v:g}: {e}" for c, a, v, e in errs]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    return out


def default_buffer_path(buffer: str) -> Path:
    p = BUILD / "netlists" / f"{buffer}.spice"
    if not p.exists():       # render the flow's netlists (device data cached in build/devices)
        from . import flow
        flow.design(load())
    return p


def main(argv=None) -> int:
    from .flow import CENTRAL
    ap = argparse.ArgumentParser(description="Hold-path error budget")
    ap.add_argument("--buffer", default=f"opamp_{CENTRAL}", help="subckt name of the unity-gain buffer")
    ap.add_argument("--buffer-path", default=None, help="netlist file (default build/netlists/<buffer>.spice)")
    ap.add_argument("--out", default=str(REPORTS / "holdpath-budget.md"))
    ap.add_argument("spec_file", nargs="?", default=None)
    a = ap.parse_args(argv)
    spec = load(a.spec_file) if a.spec_file else load()
    bp = Path(a.buffer_path) if a.buffer_path else default_buffer_path(a.buffer)
    rows = run(spec, a.buffer, bp)
    HPDIR.mkdir(parents=True, exist_ok=True)
    (HPDIR / "budget.json").write_text(json.dumps(rows, indent=1))
    print(f"holdpath: {write_report(spec, rows, a.buffer, bp, Path(a.out))}", file=sys.stderr)
    return 1 if any(r["errors"] for r in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
