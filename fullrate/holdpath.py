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
import re
import sys
from pathlib import Path

import numpy as np

from . import BUILD, REPORTS, sim
from . import trackhold as th
from .netlist import render
from .spec import corner_name, load, meets, short_corners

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
               tstop=(th.N_LEAD + n - 1) * T + toff + 0.2e-9, maxstep=th.MAXSTEP)
    ctx["budget"] = sim.tran_budget(ctx["tstop"], ctx["maxstep"])
    deck = d / f"{name}.spice"
    render("benches/holdbudget.spice.j2", out=deck, **ctx)
    return sim.Job(name, deck, budget=ctx["budget"], label=f"holdbudget {buffer} {cn} {mode} {vpp:g}Vpp vcm {vcm:g}")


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


def _num(txt: str):
    """The number of a loss() cell; '> x' (no added error measurable) counts as x."""
    try:
        return float(txt.lstrip("> "))
    except ValueError:
        return None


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
        ok = meets(row, r["iii_a"])
        L.append(f"| {r['corner']} | {_f(r['i_a'])} | {_f(r['ii_a'])} | {_f(r['iii_a'])} | {lim} | {brief} | "
                 f"{'pass' if ok else 'FAIL'} | {_f(r['hold_a'])} | {loss(r['i_a'], r['ii_a'])} | "
                 f"{loss(r['i_a'], r['hold_a'])} |")
    L += ["", "Dominant term at each corner (the added error with the lower SNDR-equivalent):", ""]
    for r in base:
        w, k = _num(loss(r["i_a"], r["ii_a"])), _num(loss(r["i_a"], r["hold_a"]))
        if w is None or k is None:
            L.append(f"- {r['corner']}: not decided (a deck failed)")
            continue
        dom = "the follower's window and dynamics" if w < k else "kickback onto the hold node"
        L.append(f"- {r['corner']}: {dom} ({min(w, k):.1f} dB against {max(w, k):.1f} dB for the other); "
                 f"real path {_f(r['iii_a'])} dB against the limit {lim} dB (brief {brief} dB).")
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
        for r in sorted(rows, key=lambda r: (r["corner"] != rows[0]["corner"], [corner_name(c) for c in corners(spec)].index(r["corner"]), r[key])):
            if abs(r[other] - ref) < 1e-9 and any(abs(r[key] - v) < 1e-9 for v in vals):
                L.append(f"| {r['corner']} | {r[key]:g} | {_f(r['i_a'])} | {_f(r['ii_a'])} | {_f(r['iii_a'])} | {_f(r['hold_a'])} |")
    errs = [(r["corner"], r["vpp"], r["vcm"], e) for r in rows for e in r["errors"]]
    if errs:
        L += ["", "## Decks that failed", ""] + [f"- {c} {a:g} Vpp vcm {v:g}: {e}" for c, a, v, e in errs]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    return out


# ---------------------------------------------------------------------------------------------
# item 2: the best follower this op-amp topology allows (sizing variants of the rendered netlist)
# ---------------------------------------------------------------------------------------------
# Diagnostic variants of the flow's opamp_b netlist, written under build/ only (cells/ untouched):
# input-pair width scale, input-pair length, tail multiplier (slew). Name, w scale, L (None: as built), tail m.
VARIANTS = (("as_built", 1.0, None, None), ("pair_w_half", 0.5, None, None), ("pair_w_quarter", 0.25, None, None),
            ("pair_w_quarter_l0p5", 0.25, 0.5, None), ("tail_x1p5", 1.0, None, 1.5))
SIZING_CORNERS = ({"process": "tt", "temp": 27.0, "vdd": 1.8},) + WORST
SIZING_BENCHES = ["loopgain", "step", "icmr", "offset_mc"]


def variant(text: str, wscale: float = 1.0, l: float | None = None, tail: float | None = None) -> str:
    """The op-amp netlist with the input pair XM1/XM2 (w, nf, junction areas and perimeters) scaled by
    wscale, its length set to l, and the tail XM3's multiplier scaled by tail."""
    def pair(m):
        line = m.group(0)
        kv = dict(re.findall(r"(\w+)=(\S+)", line))
        nf = max(1, round(int(kv["nf"]) * wscale))
        new = {"w": float(kv["w"]) * wscale, "nf": nf, "l": l if l is not None else float(kv["l"])}
        for k in ("ad", "as", "pd", "ps"):
            if k in kv:
                new[k] = float(kv[k]) * wscale
        for k, v in new.items():
            line = re.sub(rf"\b{k}=\S+", f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}", line)
        return line
    out, n = re.subn(r"(?im)^XM[12] .*$", pair, text)
    if n != 2:
        raise ValueError(f"expected XM1 and XM2 in the op-amp netlist, found {n}")
    if tail:
        out, n = re.subn(r"(?im)^(XM3 .*\bm=)(\d+)", lambda m: m.group(1) + str(round(int(m.group(2)) * tail)), out)
        if n != 1:
            raise ValueError("expected one XM3 line with m=")
    return out


def sizing_study(spec: dict, buffer: str, buffer_path: Path, quiet: bool = False) -> list[dict]:
    from . import benches
    topo = buffer.split("_")[-1]
    sizes = th.size_switches(spec)
    vcm0 = spec["design"]["vcm"]
    rows = []
    for name, ws, l, tail in VARIANTS:
        d = HPDIR / "sizing" / name
        d.mkdir(parents=True, exist_ok=True)
        nl = d / f"{buffer}.spice"
        nl.write_text(variant(Path(buffer_path).read_text(), ws, l, tail))
        jobs = {}
        for c in SIZING_CORNERS:
            # the common-mode sweep where the window is narrow (1.62 V); tt at the spec's vcm only
            for o in (VCM_OFFS if c["vdd"] < spec["supply"]["vdd"] else (0.0,)):
                j = budget_job(spec, sizes, c, "real", buffer, nl, spec["hold"]["amplitude_vpp"], round(vcm0 + o, 3),
                               reads=READS[:1])
                j = sim.Job(f"{name}_{j.name}", j.deck, j.budget, f"{name} {j.label}")
                jobs[(corner_name(c), round(vcm0 + o, 3))] = j
        bj = benches.build_jobs(spec, topo, nl, list(SIZING_CORNERS), d / "benches",
                                spec["montecarlo"]["samples"], benches=SIZING_BENCHES)
        rr = sim.run_all(list(jobs.values()) + bj, quiet=quiet)
        op = benches.collect(spec, topo, {k: v for k, v in rr.items() if k.startswith(f"opamp_{topo} ")})
        opv = {(r["corner"], r["figure"]): r["value"] for r in op}
        for (cn, vcm), j in jobs.items():
            r = rr[j.name]
            sn = hold = None
            if r.ok:
                try:
                    sn = sndr_of(r.values, "oa", spec["hold"]["npts"], spec["hold"]["cycles"])
                    hold = sndr_of(r.values, "ha", spec["hold"]["npts"], spec["hold"]["cycles"])
                except RuntimeError:
                    pass
            rows.append({"variant": name, "corner": cn, "vcm": vcm, "sndr": sn, "hold": hold,
                         **{f: opv.get((cn, f)) for f in ("icmr_lo", "icmr_hi", "gbw", "pm", "dc_gain", "slew")},
                         # the offset row's judged figure: the upper end of the sigma's 95 % interval (check.OFFSET_JUDGED)
                         "offset_sigma": opv.get((corner_name(benches.MC_CORNER), "offset_sigma_hi95"))})
    return rows


def write_sizing(spec: dict, rows: list[dict], buffer: str, out: Path) -> Path:
    t = spec["table"]
    lim = t["sndr"]["limit"]
    L = [f"# Hold path: the best follower of this topology ({buffer} sizing variants)", "",
         "Generated by `python -m fullrate.holdpath --sizing`. Variants of the flow's rendered netlist written under "
         "build/holdpath/sizing/ (diagnostic only; cells/ and the spec are untouched). Real path (iii), noiseless, "
         f"{spec['hold']['amplitude_vpp']} Vpp, read instant a; the op-amp rows from the project's own benches "
         f"(loopgain, step, icmr at each corner; offset Monte Carlo, {spec['montecarlo']['samples']} samples, tt).", "",
         "| variant | " + " | ".join(f"{n} {u}" for n, u in VARIANT_DESC) + " |", "|---|" + "---|" * len(VARIANT_DESC)]
    for name, ws, l, tail in VARIANTS:
        L.append(f"| {name} | {ws:g} | {'as built' if l is None else l} | {'as built' if tail is None else f'x{tail:g}'} |")
    L += ["", f"| variant | corner | vcm V | SNDR (iii) dB | limit dB | brief dB | pass | hold node dB | ICMR V | "
          f"GBW MHz (limit {t['gbw']['limit']}) | PM deg (limit {t['pm']['limit']}) | DC gain dB (limit {t['dc_gain']['limit']}) | "
          f"slew V/us (limit {t['slew']['limit']}) | offset sigma 95 % upper end mV, tt (limit {t['offset_sigma']['limit']}) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]

    def f(v, fmt=".1f"):
        return "-" if v is None else format(v, fmt)
    for r in rows:
        ok = meets(t["sndr"], r["sndr"])
        L.append(f"| {r['variant']} | {r['corner']} | {r['vcm']:g} | {f(r['sndr'])} | {lim} | {t['sndr']['brief']} | "
                 f"{'pass' if ok else 'FAIL'} | {f(r['hold'])} | {f(r['icmr_lo'], '.3f')}..{f(r['icmr_hi'], '.3f')} | "
                 f"{f(r['gbw'])} | {f(r['pm'])} | {f(r['dc_gain'])} | {f(r['slew'])} | {f(r['offset_sigma'], '.2f')} |")
    vpp = spec["hold"]["amplitude_vpp"]
    L += ["", "## What limits each variant", "",
          "Per corner the best of the common modes run (an upper bound on what centring can do: one design has one "
          f"common mode); the ICMR width from the icmr bench against the {vpp} Vpp signal; the op-amp rows it misses "
          "at these corners.", "",
          "| variant | " + " | ".join(f"{corner_name(c)}: best SNDR dB @ vcm" for c in SIZING_CORNERS) +
          " | worst of these dB | limit dB | ICMR width at the 1.62 V corners V | op-amp rows missed |",
          "|---|" + "---|" * (len(SIZING_CORNERS) + 4)]
    lim_rows = ("gbw", "pm", "dc_gain", "slew", "offset_sigma")      # limits and directions from the table
    verdict = []
    for name, *_ in VARIANTS:
        vr = [r for r in rows if r["variant"] == name]
        per = []
        for c in SIZING_CORNERS:
            cr = [r for r in vr if r["corner"] == corner_name(c) and r["sndr"] is not None]
            b = max(cr, key=lambda r: r["sndr"]) if cr else None
            per.append((corner_name(c), b))
        worst = min(per, key=lambda cb: cb[1]["sndr"] if cb[1] else -1e9)
        widths = []
        for c in SIZING_CORNERS:
            r0 = next((r for r in vr if r["corner"] == corner_name(c)), None)
            if c["vdd"] < spec["supply"]["vdd"] and r0:
                wdt = (r0["icmr_hi"] - r0["icmr_lo"]) if r0["icmr_lo"] is not None and r0["icmr_hi"] is not None else None
                widths.append(f"{corner_name(c)}: {f(wdt, '.2f')}" + ("" if wdt is None else (" (< signal)" if wdt < vpp else "")))
        missed = sorted({f"{k} {f(r[k], '.1f')} at {'tt (Monte Carlo)' if k == 'offset_sigma' else r['corner']}"
                         for r in vr for k in lim_rows if r[k] is not None and not meets(t[k], r[k])})
        wv = worst[1]["sndr"] if worst[1] else None
        L.append(f"| {name} | " + " | ".join(f"{f(b['sndr'])} @ {b['vcm']:g}" if b else "-" for _, b in per) +
                 f" | {f(wv)} at {worst[0]} | {lim} | {'; '.join(widths)} | {', '.join(missed) or 'none'} |")
        verdict.append((wv if wv is not None else -1e9, name, worst[0], worst[1]))
    if verdict:
        wv, name, cn, r = max(verdict)
        L += ["", f"Best variant by its worst corner (common mode chosen per corner, the optimistic bound): **{name}: "
              f"{wv:.1f} dB at {cn}** against the limit {lim} dB (brief {t['sndr']['brief']} dB)."]
        if wv < lim and r is not None:
            term = ("kickback at the hold node" if r["hold"] is not None and r["hold"] < lim else
                    "the follower's input window and dynamics (the hold node itself is above the limit there)")
            L.append(f"At that corner the hold node in the real path reads {f(r['hold'])} dB, so the missing term is "
                     f"{term}.")
    out.write_text("\n".join(L) + "\n")
    return out


VARIANT_DESC = (("pair W scale", ""), ("pair L um", ""), ("tail m", ""))


# ---------------------------------------------------------------------------------------------
# datasheet: the switch comparison's flip-around column, the error-budget table, the red rows
# ---------------------------------------------------------------------------------------------
def _load_json(p: Path):
    return json.loads(p.read_text()) if p.exists() else None


def _judged(corner: str, v: dict, row: dict) -> dict:
    x = v.get("sndr_a") if v.get("ok") else None
    # the flip-around cell's clock-phase order is a gate of its row (flip.PHASE_ORDER): out of order fails
    ok = x is not None and x >= row["limit"] and v.get("phase_ok") is not False
    return {"corner": corner, "value": x, "pass": ok, "limit": row["limit"],
            "brief": row["brief"], "direction": "min", "margin": None if x is None else x - row["limit"],
            "deck": corner, "error": "" if v.get("ok") else str(v.get("error", ""))}


def _red(what: str, rows: list[dict], detail: str, note=None) -> list[str]:
    from .check import red_line      # the datasheet's one red-row format
    return red_line(what, rows, "dB", detail, note)


def datasheet_section(spec: dict, th_cmp: dict | None = None, build: Path | None = None) -> list[str]:
    """Markdown for the datasheet, from the runs under build/ (budget.json, flip/pre_*.json, flip/post.json).
    The SNDR row is the brief's (sndr: holdfft, 0.8 Vpp near Nyquist, 64-point FFT); every figure beside
    its limit and the brief's figure. Missing runs are said to be missing."""
    b = Path(build) if build else BUILD
    row = spec["table"]["sndr"]
    lim, brief = row["limit"], row["brief"]
    L = ["## Hold paths compared: buffered switches and the flip-around hold", ""]
    pre = _load_json(b / "flip" / "pre_all.json") or _load_json(b / "flip" / "pre_short.json")
    post = _load_json(b / "flip" / "post.json")
    red = []
    cols = [("th_bootstrap + opamp_b buffer", "bootstrap"), ("th_tgate + opamp_b buffer", "tgate")]
    L += [f"{row['name']}: worst over the corners run, limit >= {lim} dB, brief >= {brief} dB.", "",
          "| hold path | corners meeting the limit | worst dB | at | limit dB | brief dB | post-layout worst dB |", "|---|---|---|---|---|---|---|"]
    for name, sw in cols:
        r = next((x for x in (th_cmp or {}).get(sw, []) if x["figure"].startswith("sndr, front end")), None)
        if r is None:
            L.append(f"| {name} | no results | - | - | {lim} | {brief} | - |")
            continue
        pp = r.get("post")      # (corners, failing, worst, its corner) of the extracted front end, or None
        pw = "not run" if not pp else f"{_f(pp[2])} at {pp[3]} ({pp[0]} corners, {pp[1]} fail)"
        L.append(f"| {name} | {'all' if r['all_pass'] else 'not all (%d fail)' % r['n_fail']} | {r['worst']:.1f} | "
                 f"{r['corner']} | {lim} | {brief} | {pw} |")
    if pre:
        ok = {k: v for k, v in pre.items() if v.get("ok")}
        passing = sorted(k for k, v in ok.items() if v["sndr_a"] >= lim and v.get("phase_ok") is not False)
        worst = min(ok.items(), key=lambda kv: kv[1]["sndr_a"]) if ok else None
        pw = "not run"
        if post and post.get("post"):
            pp = {k: v for k, v in post["post"].items() if v.get("ok")}
            if pp:
                k, v = min(pp.items(), key=lambda kv: kv[1]["sndr_a"])
                pw = f"{v['sndr_a']:.1f} at {k} ({len(pp)} corners, layout {'clean' if post.get('layout_ok') else 'NOT CLEAN'})"
        op = next(iter(pre.values())).get("opamp") or "op-amp not recorded"
        L.append(f"| frontend_flip (flip-around, {op}) | "
                 f"{len(passing)}/{len(pre)} | {worst[1]['sndr_a']:.1f} | {worst[0]} | {lim} | {brief} | {pw} |"
                 if worst else f"| frontend_flip | 0/{len(pre)} (no deck ran) | - | - | {lim} | {brief} | {pw} |")
        # one red line per (block, row): failing corners, the worst and its measured reason; the
        # per-corner detail stays in reports/holdpath-flip.md
        def why(w):
            v = pre[w["corner"]]
            if v.get("phase_ok") is False:     # the cell's clock phases out of order fail the row (flip.PHASE_ORDER)
                return "measured reason there: clock phases out of order (" + "; ".join(v.get("phase_violations") or []) + ")"
            c = v.get("sndr_c")
            return ("measured reason there: the op-amp is still recovering at the end of hold (6 ns earlier: "
                    f"{c:.1f} dB; reports/holdpath-flip-need.md gives the GBW and slew it needs)"
                    if c is not None and w["value"] is not None and w["value"] > c + 3 else
                    f"measured reason there: settled error, not recovery (6 ns earlier: {_f(c)} dB)")
        red += _red(f"flip-around hold ({op}) `sndr`", [_judged(k, v, row) for k, v in pre.items()],
                    "reports/holdpath-flip.md", why)
        if post and post.get("post"):
            red += _red(f"flip-around hold ({op}) post-layout `sndr`",
                        [_judged(k, v, row) for k, v in post["post"].items()], "reports/holdpath-flip-post.md")
    else:
        L.append(f"| frontend_flip (flip-around) | not run (`make flip`) | - | - | {lim} | {brief} | - |")
        red.append("- **NOT MEASURED** flip-around hold SNDR: no run under build/flip (`make run` and `make flip` run it; the short form, `make check`, does not)")
    L += [""]
    rows = _load_json(b / "holdpath" / "budget.json")
    vcm0, vpp0 = spec["design"]["vcm"], spec["hold"]["amplitude_vpp"]
    if rows:
        L += [f"Error budget of the buffered path (bootstrapped switch + opamp_b, noiseless, {vpp0} Vpp, vcm {vcm0} V; "
              "`make holdpath`, reports/holdpath-budget.md). Limit and brief as above.", "",
              "| corner | (i) switch + cap dB | (ii) follower, isolated dB | (iii) real path dB | hold node, real dB | limit dB | brief dB |",
              "|---|---|---|---|---|---|---|"]
        budget = {}
        for r in rows:
            if abs(r["vpp"] - vpp0) < 1e-9 and abs(r["vcm"] - vcm0) < 1e-9:
                L.append(f"| {r['corner']} | {_f(r['i_a'])} | {_f(r['ii_a'])} | {_f(r['iii_a'])} | {_f(r['hold_a'])} | {lim} | {brief} |")
                budget[r["corner"]] = r

        def reason(w):
            r = budget[w["corner"]]
            why = []
            if r["ii_a"] is not None and r["ii_a"] < lim:
                why.append(f"the follower alone (window and dynamics) gives {r['ii_a']:.1f} dB")
            if r["hold_a"] is not None and r["i_a"] is not None and r["hold_a"] < r["i_a"] - 3:
                why.append(f"kickback takes the hold node from {r['i_a']:.1f} to {r['hold_a']:.1f} dB")
            return "measured reason there: " + ("; ".join(why) or "see the budget")
        red += _red("buffered hold path (bootstrap + opamp_b), error-budget decks `sndr`",
                    [_judged(k, {"ok": r["iii_a"] is not None, "sndr_a": r["iii_a"]}, row) for k, r in budget.items()],
                    "reports/holdpath-budget.md", reason)
        L += [""]
    else:
        L += ["Error budget: not run (`make holdpath`).", ""]
        red.append("- **NOT MEASURED** hold-path error budget: no run under build/holdpath (`make run` and `make holdpath` run it; the short form does not)")
    L += ["**Hold-path figures not yet met**:" if red else "**Hold-path figures not yet met**: none."] + red + [""]
    return L


def default_buffer_path(buffer: str) -> Path:
    p = BUILD / "netlists" / f"{buffer}.spice"
    if not p.exists():   # rendered by the flow's design step (make design; make run does it first)
        raise FileNotFoundError(f"{p}: no op-amp netlist; run `make design` first")
    return p


def main(argv=None) -> int:
    from . import CENTRAL
    ap = argparse.ArgumentParser(description="Hold-path error budget")
    ap.add_argument("--buffer", default=f"opamp_{CENTRAL}", help="subckt name of the unity-gain buffer")
    ap.add_argument("--buffer-path", default=None, help="netlist file (default build/netlists/<buffer>.spice)")
    ap.add_argument("--out", default=str(REPORTS / "holdpath-budget.md"))
    ap.add_argument("--report-only", action="store_true", help="rewrite the report from build/holdpath/budget.json")
    ap.add_argument("--sizing", action="store_true", help="item 2: sizing variants of the buffer (reports/holdpath-sizing.md)")
    ap.add_argument("spec_file", nargs="?", default=None)
    a = ap.parse_args(argv)
    spec = load(a.spec_file) if a.spec_file else load()
    bp = Path(a.buffer_path) if a.buffer_path else default_buffer_path(a.buffer)
    if a.report_only and not a.sizing:
        rows = json.loads((HPDIR / "budget.json").read_text())
        print(f"holdpath: {write_report(spec, rows, a.buffer, bp, Path(a.out))}", file=sys.stderr)
        return 0
    if a.sizing:
        rows = (json.loads((HPDIR / "sizing.json").read_text()) if a.report_only and (HPDIR / "sizing.json").exists()
                else sizing_study(spec, a.buffer, bp))
        HPDIR.mkdir(parents=True, exist_ok=True)
        (HPDIR / "sizing.json").write_text(json.dumps(rows, indent=1))
        print(f"holdpath: {write_sizing(spec, rows, a.buffer, REPORTS / 'holdpath-sizing.md')}", file=sys.stderr)
        return 0
    rows = run(spec, a.buffer, bp)
    HPDIR.mkdir(parents=True, exist_ok=True)
    (HPDIR / "budget.json").write_text(json.dumps(rows, indent=1))
    print(f"holdpath: {write_report(spec, rows, a.buffer, bp, Path(a.out))}", file=sys.stderr)
    return 1 if any(r["errors"] for r in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
