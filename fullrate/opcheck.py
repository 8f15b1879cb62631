"""tt operating-point sanity run: each transistor's region against the designed one, branch currents
against the hand values (reports/op.md)."""
from __future__ import annotations

import re
from pathlib import Path

from . import BUILD, REPORTS, sim
from .netlist import render

# designed regions; every device not listed is meant to be in saturation
DESIGNED = {"M8": "triode", "MS2": "triode", "MS3": "off",
            "MCV": "triode"}   # MCV (opamp_c): MOS capacitor, gate on vcn, Vds = 0 (inverted channel)
_DEV = re.compile(r"^X(\w+) \S+ \S+ \S+ \S+ (sky130_fd_pr__[nfp]fet\w+)", re.M)


def transistors(netlist: Path) -> list[tuple[str, str]]:
    return _DEV.findall(netlist.read_text())


def region(vgs: float, vds: float, vth: float, vdsat: float) -> str:
    """ngspice reports the sky130 PMOS op values type-folded (positive when on), so the signs are
    used as they come. Off: more than 50 mV below threshold; triode: Vds below the model's Vdsat."""
    if vgs < abs(vth) - 0.05:
        return "off"
    return "triode" if vds < abs(vdsat) else "sat"


def jobs(spec: dict, netlists: dict[str, Path], outdir: Path) -> list[sim.Job]:
    out = []
    for topo, nl in netlists.items():
        d = sim.prepare_dir(outdir)
        deck = d / f"op_{topo}.spice"
        render("benches/opregion.spice.j2", deck, cell=f"opamp_{topo}", netlist=nl.resolve(),
               lib=sim.lib_line("tt"), temp=27, vdd=spec["supply"]["vdd"], vcm=spec["design"]["vcm"],
               cl=spec["load"]["cl"], corner_label="tt 27 C 1.8 V", devices=transistors(nl))
        out.append(Job(f"op_{topo}", deck, label=f"opamp_{topo} tt_27C_1p80V op"))
    return out


Job = sim.Job


def evaluate(topo: str, netlist: Path, res: sim.Result, hand: dict) -> dict:
    rows, bad = [], []
    for name, _model in transistors(netlist):
        v = {k: res.values.get(f"{name}.{k}") for k in ("id", "vgs", "vds", "vth", "vdsat", "gm", "gds")}
        if any(x is None for x in v.values()):
            bad.append(f"{name}: no operating point")
            continue
        got = region(v["vgs"], v["vds"], v["vth"], v["vdsat"])
        want = DESIGNED.get(name, "sat")
        rows.append({"dev": name, **v, "region": got, "designed": want, "ok": got == want})
        if got != want:
            bad.append(f"{name} in {got}, designed {want}")
    ids = {r["dev"]: abs(r["id"]) for r in rows}
    cur = []
    for label, dev, key in (("input device M1", "M1", "i_d1"), ("second stage M6", "M6", "i_out"),
                            ("tail M3", "M3", "i_tail"), ("bias leg MB1", "MB1", "i_unit")):
        if dev in ids:
            cur.append({"branch": label, "sim": ids[dev], "hand": hand[key],
                        "err": ids[dev] / hand[key] - 1})
    return {"topo": topo, "rows": rows, "currents": cur, "i_vdd": abs(res.values.get("i_vdd", float("nan"))),
            "bad": bad, "ok": res.ok and not bad}


def run(spec: dict, netlists: dict[str, Path], sizes: dict) -> list[dict]:
    outdir = BUILD / "op"
    results = sim.run_all(jobs(spec, netlists, outdir))
    out = []
    for topo, nl in netlists.items():
        r = results[f"op_{topo}"]
        if not r.ok:
            out.append({"topo": topo, "rows": [], "currents": [], "i_vdd": float("nan"),
                        "bad": [f"deck op_{topo} FAILED: {r.error}"], "ok": False})
        else:
            out.append(evaluate(topo, nl, r, sizes[topo]["hand"]))
    return out


def write_report(spec: dict, evals: list[dict], path: Path = REPORTS / "op.md", prov: str = "") -> Path:
    L = ["# Operating point at tt, 27 C, 1.8 V (unity-gain follower, vcm = "
         f"{spec['design']['vcm']} V)", "", prov, "",
         "Region: off = more than 50 mV below Vth; triode = |Vds| < model Vdsat; else sat.", ""]
    for e in evals:
        L += [f"## opamp_{e['topo']}: {'all devices as designed' if e['ok'] else 'MISMATCH'}", ""]
        if e["bad"]:
            L += [f"- {b}" for b in e["bad"]] + [""]
        L += [f"Supply current (amplifier and bias): {e['i_vdd'] * 1e6:.1f} uA", "",
              "| branch | simulated uA | hand uA | error |", "|---|---|---|---|"]
        L += [f"| {c['branch']} | {c['sim'] * 1e6:.2f} | {c['hand'] * 1e6:.2f} | {c['err'] * 100:+.1f} % |"
              for c in e["currents"]]
        L += ["", "| device | Id uA | Vgs | Vds | Vth | Vdsat | gm uS | region | designed |",
              "|---|---|---|---|---|---|---|---|---|"]
        for r in e["rows"]:
            flag = "" if r["ok"] else " **!**"
            L.append(f"| {r['dev']} | {abs(r['id']) * 1e6:.2f} | {r['vgs']:.3f} | {r['vds']:.3f} | "
                     f"{r['vth']:.3f} | {r['vdsat']:.3f} | {r['gm'] * 1e6:.1f} | {r['region']}{flag} | {r['designed']} |")
        L.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L))
    return path
