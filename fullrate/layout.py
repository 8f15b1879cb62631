"""Layout generator: Python places kit-generated devices and routes them; Magic draws them.

Flow (all files in build/layout/<cell>/):
  1. units.tcl  (layout/units.tcl.j2): Magic's own generators (`magic::gencell_create`) make one
     cell per distinct device unit; their .mag files are parsed here for pin geometry.
  2. Python places the units row by row in groups (placement YAML; groups stacked in shelves, a
     group with `beside: <group>` to the right of that one, its tracks reaching the trunks by metal4), wires every pin straight
     up/down to a per-channel metal2 track (metal1 stubs, or metal4 for the MIM cap), joins tracks of
     one net in different channels by a vertical metal3 trunk left of the groups, draws a contacted tap
     ring (nwell + ntap for PMOS groups, ptap otherwise) round each group with a `ring` net, and
     labels the trunks of the subcircuit pins as ports.
  3. cell.tcl (layout/cell.tcl.j2): Magic places, paints, labels and writes .mag, GDS and LEF.

Routing is correct by construction: vertical wires are metal1 (metal4), horizontal tracks metal2,
trunks metal3, so shapes of different nets only ever cross on different layers.

Units are integers of 0.005 um (the kit's manufacturing grid) throughout.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import BUILD, ROOT
from .netlist import env as _jenv

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
GRID = 0.005  # um per internal unit


def iu(x_um: float) -> int:
    return int(round(x_um / GRID))


def um(v: int) -> str:
    return f"{v * GRID:.3f}um"


# ---------------------------------------------------------------- design rules used by the router
# Chosen with margin over the sky130 minimums (m1/m2 width 0.14 space 0.14, m3 0.3/0.3, via1 0.26 pad).
R = dict(
    stub_w=iu(0.26),     # metal1 vertical wire
    via1=iu(0.26),       # via contact areas as Magic draws them (cut + minimum enclosure)
    via2=iu(0.32),
    via3=iu(0.32),
    via_ext=iu(0.05),    # extra metal round a via on both layers (the "one direction" overlap rules)
    track_w=iu(0.40),    # metal2 track width
    track_pitch=iu(0.90),
    chan_gap=iu(0.60),   # row edge to first track
    unit_gap=iu(0.70),   # between unit bounding boxes in a row
    trunk_w=iu(0.50),
    trunk_pitch=iu(1.20),
    ring_w=iu(0.80),     # tap ring width
    ring_gap=iu(0.70),   # content to ring inner edge
    group_gap=iu(3.00),  # ring outer edge to next ring (covers nwell spacing)
    trunk_gap=iu(1.50),  # ring outer edge to first trunk
    trunk_sep=iu(1.00),  # between two trunks sharing a column (metal3 0.3 um space, with margin)
    m4_w=iu(0.60),
    capm11=iu(1.34 + 0.10),  # mimcap to unrelated metal3 (capm.11) plus margin
)


# ---------------------------------------------------------------- netlist
@dataclass
class Device:
    name: str
    model: str
    nets: list[str]
    params: dict[str, float]

    @property
    def kind(self) -> str:
        if "fet" in self.model:
            return "pmos" if "pfet" in self.model else "nmos"
        if "cap_mim" in self.model:
            return "cap"
        if "res_" in self.model:
            return "res"
        raise ValueError(f"{self.name}: model {self.model} not handled by the layout generator")


def _num(s: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", s)
    if not m:
        raise ValueError(f"cannot read number {s!r}")
    mult = {"": 1, "u": 1, "um": 1, "n": 1e-3, "m": 1e-3}.get(m.group(2).lower())
    if mult is None:
        raise ValueError(f"unit of {s!r} not handled (W/L are in um)")
    return float(m.group(1)) * mult


def parse_spice(path: Path, cell: str) -> tuple[list[str], list[Device]]:
    """Pins and X-devices of .subckt `cell` (kit devices are subcircuit calls, W/L in um)."""
    lines: list[str] = []
    for raw in Path(path).read_text().splitlines():
        s = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not s.strip():
            continue
        if s.lstrip().startswith("+") and lines:
            lines[-1] += " " + s.lstrip()[1:]
        else:
            lines.append(s.strip())
    pins, devs, inside = None, [], False
    for ln in lines:
        tok = ln.split()
        low = tok[0].lower()
        if low == ".subckt" and tok[1] == cell:
            inside, pins = True, [t for t in tok[2:] if "=" not in t]
        elif low == ".ends" and inside:
            break
        elif inside and low.startswith("x"):
            pos = [t for t in tok[1:] if "=" not in t]
            kv = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
            devs.append(Device(tok[0], pos[-1], pos[:-1], {k.lower(): _num(v) for k, v in kv.items()}))
    if pins is None:
        raise ValueError(f"subckt {cell} not found in {path}")
    return pins, devs


# ---------------------------------------------------------------- .mag geometry
@dataclass
class Mag:
    rects: dict[str, list[tuple[int, int, int, int]]] = field(default_factory=dict)
    fixed_bbox: tuple[int, int, int, int] | None = None

    def bbox(self, skip=("checkpaint", "error_s", "error_p", "error_ps")):
        if self.fixed_bbox:
            return self.fixed_bbox
        rs = [r for k, v in self.rects.items() if k not in skip for r in v]
        return (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))


def read_mag(path: Path) -> Mag:
    scale, layer, m = 2, None, Mag()
    for ln in Path(path).read_text().splitlines():
        if ln.startswith("magscale"):
            a, b = map(int, ln.split()[1:3])
            scale = 2 * a // b  # file unit in 0.005 um (magscale 1 2 -> 1; none -> 2)
        elif ln.startswith("<< "):
            layer = ln[3:-3].strip()
        elif ln.startswith("rect ") and layer:
            x1, y1, x2, y2 = (int(v) * scale for v in ln.split()[1:5])
            m.rects.setdefault(layer, []).append((x1, y1, x2, y2))
        elif ln.startswith("string FIXED_BBOX"):
            m.fixed_bbox = tuple(int(v) * scale for v in ln.split()[2:6])
    return m


def touch(a, b) -> bool:
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def components(rects):
    """Connected groups of touching rectangles, each returned with its bounding box."""
    n, parent = len(rects), list(range(len(rects)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for i in range(n):
        for j in range(i + 1, n):
            if touch(rects[i], rects[j]):
                parent[find(i)] = find(j)
    groups: dict[int, list] = {}
    for i in range(n):
        groups.setdefault(find(i), []).append(rects[i])
    out = []
    for rs in groups.values():
        bb = (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))
        out.append((bb, rs))
    return sorted(out, key=lambda t: (t[0][0], t[0][1]))


# ---------------------------------------------------------------- units
@dataclass
class UnitType:
    key: str
    model: str
    params: dict  # gencell parameters
    cellname: str = ""
    mag: Mag | None = None

    def tcl_params(self) -> str:
        return " ".join(f"{k} {v}" for k, v in self.params.items())


MIM_MAX = 30.0  # um, wmax/lmax of sky130::sky130_fd_pr__cap_mim_m3_1_defaults
RES_WIDTHS = ("0p35", "0p69", "1p41", "2p85", "5p73")


def _fmt(v: float) -> str:
    return f"{v:.4g}"


def unit_type_for(dev: Device, nunits: int, over: dict | None = None) -> UnitType:
    p = dict(dev.params)
    if over:
        p.update(over)
    k = dev.kind
    if k in ("nmos", "pmos"):
        nf_tot = int(round(p.get("nf", 1))) * int(round(p.get("m", 1)))
        if nf_tot % nunits:
            raise ValueError(f"{dev.name}: {nf_tot} fingers cannot be split over {nunits} units")
        wf = p["w"] / int(round(p.get("nf", 1)))
        nf = nf_tot // nunits
        gp = {"w": _fmt(wf), "l": _fmt(p["l"]), "nf": nf, "m": 1, "guard": 0, "topc": 1, "botc": 0}
    elif k == "cap":
        # the kit generator silently clamps a MIM unit to 30 x 30 um: refuse instead
        if max(p["w"], p["l"]) > MIM_MAX:
            raise ValueError(f"{dev.name}: MIM unit {p['w']} x {p['l']} um exceeds the kit's {MIM_MAX} um maximum")
        if nunits != int(round(p.get("m", 1))):
            raise ValueError(f"{dev.name}: cap m={p.get('m', 1)} but {nunits} units placed")
        gp = {"w": _fmt(p["w"]), "l": _fmt(p["l"])}
    else:  # res
        if nunits != int(round(p.get("m", 1))):
            raise ValueError(f"{dev.name}: res m={p.get('m', 1)} but {nunits} units placed")
        gp = {"l": _fmt(p["l"]), "guard": 0}
        model = dev.model
        if model in ("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_xhigh_po"):
            # the kit generates (and Magic extracts) only the fixed-width variants
            v = f"{p['w']:.2f}".replace(".", "p")
            if v not in RES_WIDTHS:
                raise ValueError(f"{dev.name}: w={p['w']} is not one of the kit's poly resistor widths")
            model = f"{model}_{v}"
        key = model + ":" + ",".join(f"{a}={b}" for a, b in gp.items())
        return UnitType(key, model, gp)
    key = dev.model + ":" + ",".join(f"{a}={b}" for a, b in gp.items())
    return UnitType(key, dev.model, gp)


def dummy_type(like: UnitType) -> UnitType:
    gp = dict(like.params, nf=1)
    return UnitType(like.model + ":" + ",".join(f"{a}={b}" for a, b in gp.items()), like.model, gp)


def unit_pins(ut: UnitType, kind: str):
    """[(role, side, bbox)] for a unit: side 'top' pins are wired upwards, 'bot' downwards."""
    m = ut.mag
    if kind in ("nmos", "pmos"):
        diffc = m.rects.get("ndiffc", []) + m.rects.get("pdiffc", [])
        pcs = m.rects.get("polycont", [])
        gates, sds = [], []
        for bb, _ in components(m.rects.get("metal1", [])):
            if any(touch(bb, r) for r in pcs):
                gates.append(bb)
            elif any(touch(bb, r) for r in diffc):
                sds.append(bb)
        gates.sort()
        sds.sort()
        if len(sds) != ut.params["nf"] + 1 or len(gates) != ut.params["nf"]:
            raise RuntimeError(f"unexpected pins in {ut.cellname}: {len(gates)} gates, {len(sds)} s/d")
        # at short L the generator alternates gate contacts top/bottom whatever topc/botc say; the
        # router straps gates on top only, so such a device must be placed as one-finger units
        if any(gb[1] < max(sd[3] for sd in sds) for gb in gates):
            raise ValueError(f"{ut.cellname} ({ut.model} l={ut.params['l']} nf={ut.params['nf']}): gate contacts on "
                             "both sides; place this device as nf=1 units (more entries in the row)")
        pins = [("g", "top", (gates[0][0], gates[0][1], gates[-1][2], gates[-1][3]))]
        pins += [("s" if i % 2 == 0 else "d", "bot", bb) for i, bb in enumerate(sds)]
        return pins
    if kind == "res":
        comps = sorted(components(m.rects.get("metal1", [])), key=lambda t: t[0][1])
        return [("r1", "top", comps[-1][0]), ("r2", "bot", comps[0][0])]
    if kind == "cap":
        capc = m.rects.get("mimcapcontact", [])
        out = []
        for bb, _ in components(m.rects.get("metal4", [])):
            top = any(touch(bb, r) for r in capc)
            out.append(("c1" if top else "c2", "top", bb))
        return out
    raise ValueError(kind)


# ---------------------------------------------------------------- placement + routing
@dataclass
class Art:
    paints: list = field(default_factory=list)   # (layer, box)
    uses: list = field(default_factory=list)     # (cellname, instname, x, y)
    labels: list = field(default_factory=list)   # (net, layer, box)
    routes: dict = field(default_factory=dict)   # net -> {"tracks": [...], "trunk": box}
    groups: list = field(default_factory=list)   # guard-ring groups for the checker
    bbox: tuple = (0, 0, 0, 0)

    def paint(self, layer, x1, y1, x2, y2):
        self.paints.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))


def _sq(x, y, s):
    h = s // 2
    return (x - h, y - h, x - h + s, y - h + s)


_CONTACTS = {"via1", "via2", "via3", "viali", "psubdiffcont", "nsubdiffcont"}
_VIA_LAYERS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4")}


def _via(art: Art, kind: str, x: int, y: int, narrow_m1: bool = False):
    """narrow_m1: the metal1 pad only as wide as the stub (0.055 um enclosure across, 0.105 along):
    at short L the source/drain stubs are 0.18 um apart and a full pad would come within 0.13 um."""
    s = R[kind]
    for m in _VIA_LAYERS[kind]:
        if narrow_m1 and m == "metal1":
            b = _sq(x, y, s + 2 * R["via_ext"])
            h = R["stub_w"] // 2
            art.paints.append((m, (x - h, b[1], x - h + R["stub_w"], b[3])))
        else:
            art.paints.append((m, _sq(x, y, s + 2 * R["via_ext"])))
    art.paints.append((kind, _sq(x, y, s)))


LIFT_STEP, LIFT_MAX = iu(0.1), iu(10.0)  # search for the lift of a `beside` group (see generate)


def load_placement(path: Path) -> dict:
    return yaml.safe_load(Path(path).read_text())


def track_nets(nets, place: dict) -> list[str]:
    """A channel's tracks, nearest the row first: alphabetical; with placement `track_order`, a channel
    holding two or more of the listed nets takes those first, in the listed order (a quiet net listed
    between two high-impedance nodes keeps their tracks from running side by side: opamp_b n4, n5)."""
    order = [n for n in place.get("track_order", []) if n in nets]
    if len(order) < 2:
        return sorted(nets)
    return order + sorted(n for n in nets if n not in order)


class WireClash(ValueError):
    """Metal4 wires of two `beside` groups on one shelf would touch; .group is the later group."""
    def __init__(self, msg: str, group: str):
        super().__init__(msg)
        self.group = group


def plan(pins: list[str], devs: list[Device], place: dict, units: dict[str, UnitType],
         inst_types: dict, lift: dict[str, int] | None = None) -> Art:
    """Place units and route. inst_types: (group, row, col) -> (UnitType, device-or-None).
    lift: group -> extra height (internal units) of a `beside` group over its anchor's bottom."""
    lift = lift or {}
    byname = {d.name: d for d in devs}
    art = Art()
    # channel pins: list per channel of (net, x, ystart, kind) ; kind m1 or m4
    channels = []  # dict(y0, dir, pins)
    ring_net_of_group = {}
    # Groups are packed in shelves: a group without `beside` starts a new shelf above everything
    # placed so far, at the left edge; a group with `beside: <earlier group>` sits to the right of
    # that group, bottoms aligned, so narrow groups can share the height of one shelf.
    outer: dict[str, tuple] = {}   # group name -> outer box (ring outer edge, or content if no ring)
    has_cap: dict[str, bool] = {}
    y = 0
    for gi, g in enumerate(place["groups"]):
        ring = g.get("ring")
        ring_net_of_group[g["name"]] = ring
        margin = R["ring_w"] + R["ring_gap"] if ring else 0
        anchor = g.get("beside")
        if anchor:
            if anchor not in outer:
                raise ValueError(f"group {g['name']}: beside {anchor!r}, which is not an earlier group")
            gy0 = outer[anchor][1] + lift.get(g["name"], 0)
            x0 = outer[anchor][2] + R["group_gap"] + margin  # content left edge
            # channel tracks of this group reach the trunks by metal4 over the groups to their left,
            # from a via2+via3 stack in the gap left of this group
            bridge_x = outer[anchor][2] + R["group_gap"] // 2
        else:
            gy0, x0, bridge_x = y, 0, None
        content_y0 = gy0 + margin
        cy = content_y0
        row_boxes = []
        group_chans = []
        insts = []
        strips = []
        # placement `unit_gap` (um): a wider gap between the units of this group (side-by-side MIM caps)
        ugap = max(R["unit_gap"], iu(g["unit_gap"])) if g.get("unit_gap") else R["unit_gap"]
        for ri, row in enumerate(g["rows"]):
            types = [inst_types[(g["name"], ri, ci)] for ci in range(len(row))]
            nbot = set()
            ntop = set()
            for ut, dev in types:
                kind = _kind(ut.model)
                for role, side, _ in unit_pins(ut, kind):
                    net = _pin_net(role, kind, dev, ring)
                    (ntop if side == "top" else nbot).add(net)
            ylo = min(ut.mag.bbox()[1] for ut, _ in types)
            yhi = max(ut.mag.bbox()[3] for ut, _ in types)
            # MIM cap rows: the metal3 jogs and via2 pads of the cap's own tracks must keep capm.11
            # (1.34 um from the mimcap to unrelated metal3); widen the top channel's gap if needed
            top_gap = R["chan_gap"]
            nts = track_nets(ntop, place)
            for ut, dev in types:
                if _kind(ut.model) != "cap" or "mimcap" not in ut.mag.rects:
                    continue
                over = max(r[3] for r in ut.mag.rects["mimcap"]) - yhi  # <= 0: mimcap below bbox top
                e = R["via2"] // 2 + R["via_ext"]
                for role, _, _ in unit_pins(ut, "cap"):
                    i = nts.index(_pin_net(role, "cap", dev, ring))
                    need = R["capm11"] + over - i * R["track_pitch"] - R["track_w"] // 2 + e
                    top_gap = max(top_gap, need)
            bot_h = R["chan_gap"] + len(nbot) * R["track_pitch"]
            top_h = top_gap + len(ntop) * R["track_pitch"] + iu(0.6)
            row_y = cy + bot_h - ylo  # unit origin y
            # bottom channel tracks: ordered nearest first
            bot = dict(y_edge=row_y + ylo, dir=-1, nets=track_nets(nbot, place), pins=[], gap=R["chan_gap"])
            top = dict(y_edge=row_y + yhi, dir=+1, nets=track_nets(ntop, place), pins=[], gap=top_gap)
            x = x0
            for ci, (ut, dev) in enumerate(types):
                bx = ut.mag.bbox()
                ox = x - bx[0]
                nm = f"{g['name']}_{dev.name if dev else 'dummy'}_{ri}_{ci}"
                art.uses.append((ut.cellname, nm, ox, row_y))
                insts.append(nm)
                kind = _kind(ut.model)
                for role, side, pb in unit_pins(ut, kind):
                    net = _pin_net(role, kind, dev, ring)
                    pbox = (pb[0] + ox, pb[1] + row_y, pb[2] + ox, pb[3] + row_y)
                    if role == "g":  # the generator leaves finger gates apart: strap them
                        art.paint("metal1", *pbox)
                    (top if side == "top" else bot)["pins"].append((net, pbox, "m4" if kind == "cap" else "m1"))
                x = ox + bx[2] + ugap
            row_boxes.append((x0, row_y + ylo, x - ugap, row_y + yhi))
            for ch in (bot, top):
                ch["track_y"] = {n: ch["y_edge"] + ch["dir"] * (ch["gap"] + i * R["track_pitch"] + R["track_w"] // 2)
                                 for i, n in enumerate(ch["nets"])}
                ch["group"] = g["name"]
                ch["bridge_x"] = bridge_x
                group_chans.append(ch)
            cy = row_y + yhi + top_h
            if ring and ri < len(g["rows"]) - 1:
                # tap strip between rows: keeps every device within the latch-up distance of a tap
                strips.append(cy + R["ring_gap"])
                cy += 2 * R["ring_gap"] + R["ring_w"]
        cx1 = max(b[2] for b in row_boxes)
        content = (x0, content_y0, cx1, cy)
        has_cap[g["name"]] = any(_kind(t.model) == "cap" for (gn, _, _), (t, _) in inst_types.items() if gn == g["name"])
        if ring:
            ro = (x0 - R["ring_gap"] - R["ring_w"], gy0, cx1 + R["ring_gap"] + R["ring_w"], cy + R["ring_gap"] + R["ring_w"])
            kinds = {_kind(t.model) for (gn, _, _), (t, _) in inst_types.items() if gn == g["name"]}
            for (gn, _, _), (t, dv) in inst_types.items():
                if gn == g["name"] and dv is not None and _kind(t.model) in ("nmos", "pmos") and dv.nets[3] != ring:
                    raise ValueError(f"{dv.name}: body {dv.nets[3]} differs from the ring net {ring} of group {gn}")
            if "pmos" in kinds and "nmos" in kinds:
                raise ValueError(f"group {g['name']} mixes NMOS and PMOS")
            tap = "n" if "pmos" in kinds else "p"
            _ring(art, ro, tap)
            for sy in strips:
                _strip(art, (ro[0], sy, ro[2], sy + R["ring_w"]), tap)
            # ring to its net: via1 on the left side at a track of the top channel
            top = group_chans[-1]
            if ring not in top["nets"]:
                top["nets"].append(ring)
                top["track_y"][ring] = top["y_edge"] + top["dir"] * (top["gap"] + (len(top["nets"]) - 1) * R["track_pitch"] + R["track_w"] // 2)
                if top["track_y"][ring] + R["track_w"] > ro[3] - R["ring_w"]:
                    raise RuntimeError("no room for the ring track")
            xr = ro[0] + R["ring_w"] // 2
            top["pins"].append((ring, (xr - 1, top["track_y"][ring], xr + 1, top["track_y"][ring]), "ring"))
            art.groups.append(dict(name=g["name"], net=ring, tap=tap, ring=ro, insts=insts))
            box = ro
        else:
            if pins and g.get("sensitive"):
                raise ValueError(f"group {g['name']} is sensitive but has no ring")
            box = content
        for n, b in outer.items():
            if box[0] < b[2] + R["group_gap"] and b[0] < box[2] + R["group_gap"] and \
                    box[1] < b[3] + R["group_gap"] and b[1] < box[3] + R["group_gap"]:
                raise ValueError(f"group {g['name']} overlaps group {n} (or is closer than the group gap)")
        outer[g["name"]] = box
        y = max(y, box[3] + R["group_gap"])
        channels += group_chans
        art.bbox = (min(art.bbox[0], content[0] - R["ring_gap"] - R["ring_w"]), 0,
                    max(art.bbox[2], content[2] + R["ring_gap"] + R["ring_w"]), y - R["group_gap"])

    # which nets need a trunk: in more than one channel, or a port
    chans_of: dict[str, int] = {}
    for ch in channels:
        for n in {p[0] for p in ch["pins"]}:
            chans_of[n] = chans_of.get(n, 0) + 1
    ring_nets = {g["net"] for g in art.groups}
    trunk_nets = sorted(n for n in chans_of if chans_of[n] > 1 or n in pins or n in ring_nets)
    # placement `trunk_order`: these nets' trunks first (nearest the cell: the shortest tracks), in this
    # order, the rest alphabetical; a quiet net listed between two high-impedance nodes keeps their
    # trunks from running side by side over the cell's height (opamp_a/b: n5, vss, n4)
    first = [n for n in place.get("trunk_order", []) if n in trunk_nets]
    trunk_nets = first + [n for n in trunk_nets if n not in first]
    missing = [p for p in pins if p not in chans_of]
    if missing:
        raise RuntimeError(f"ports without any device pin: {missing}")
    x_left = art.bbox[0] - R["trunk_gap"]
    # trunk columns: one per net; with placement `share_trunks: true`, a net takes the column nearest the
    # cell whose trunks it does not overlap in y (its trunk spans its tracks' y, at least 2 um; trunk_sep
    # keeps metal3 spacing with the via pads), so nets confined to different shelves share a column and
    # the trunk band stays narrow (opamp_a/b: the area row)
    share = bool(place.get("share_trunks"))
    span: dict[str, list[int]] = {n: [] for n in trunk_nets}
    for ch in channels:
        for n in {p[0] for p in ch["pins"]}:
            if n in span:
                span[n].append(ch["track_y"][n])
    cols: list[list[tuple[int, int]]] = []
    trunk_x = {}
    for n in trunk_nets:
        y1 = min(span[n]) - R["via2"] // 2
        y2 = max(max(span[n]) + R["via2"] // 2, y1 + iu(2.0))
        lo, hi = y1 - R["trunk_sep"], y2 + R["trunk_sep"]
        k = next((i for i, c in enumerate(cols) if all(hi <= a or lo >= b for a, b in c)), len(cols)) \
            if share else len(cols)
        if k == len(cols):
            cols.append([])
        cols[k].append((y1, y2))
        trunk_x[n] = x_left - k * R["trunk_pitch"] - R["trunk_w"] // 2
    trunk_y: dict[str, list[int]] = {n: [] for n in trunk_nets}
    m4_wires: list = []  # (net, box, group) of the metal4 wires from `beside` groups to their trunks

    for ch in channels:
        for net in ch["nets"]:
            ps = [p for p in ch["pins"] if p[0] == net]
            if not ps:
                continue
            ty = ch["track_y"][net]
            xs = []
            for _, pb, kind in ps:
                xc = (pb[0] + pb[2]) // 2
                xs.append(xc)
                if kind == "ring":
                    _via(art, "via1", xc, ty)
                    continue
                if kind == "m1":
                    yfrom = pb[3] if ch["dir"] < 0 else pb[1]  # overlap the pin fully
                    h = R["stub_w"] // 2
                    art.paint("metal1", xc - h, yfrom, xc + h, ty)
                    _via(art, "via1", xc, ty, narrow_m1=True)
                else:  # metal4 pin of the MIM cap: via3 above the track, metal3 jog down, via2
                    h = R["m4_w"] // 2
                    yv3 = ty + iu(0.5)
                    art.paint("metal4", xc - h, pb[1], xc + h, yv3 + R["via3"] // 2)
                    # the stub's stretch between the plate and its via: the one place a cut opens it
                    gap = (xc - h, pb[3], xc + h, yv3 - R["via3"] // 2 - R["via_ext"])
                    art.routes.setdefault(net, {"tracks": [], "trunk": None}).setdefault("bridges", []).append(gap)
                    _via(art, "via3", xc, yv3)
                    e = R["via2"] // 2 + R["via_ext"]  # as wide as the via pads: no notches
                    art.paint("metal3", xc - e, ty - e, xc + e, yv3 + e)
                    _via(art, "via2", xc, ty)
            x1, x2 = min(xs), max(xs)
            if net in trunk_x and ch["bridge_x"] is not None:
                # metal2 to the stack left of the group, metal4 from there to the trunk (metal4 crosses
                # only metal1-3 of the groups on its way: checked below, no MIM cap there)
                x1 = ch["bridge_x"]
                _via(art, "via2", x1, ty)
                _via(art, "via3", x1, ty)
                e = R["via2"] // 2 + R["via_ext"]  # the stack's metal3 alone is below met3.6 (0.24 um2): widen it
                art.paint("metal3", x1 - iu(0.32), ty - e, x1 + iu(0.32), ty + e)
                _via(art, "via3", trunk_x[net], ty)
                h = R["track_w"] // 2
                wire = (trunk_x[net] - h, ty - h, x1 + h, ty + h)
                art.paint("metal4", *wire)
                m4_wires.append((net, wire, ch["group"]))
                art.routes.setdefault(net, {"tracks": [], "trunk": None}).setdefault("m4", []).append(wire)
                trunk_y[net].append(ty)
            elif net in trunk_x:
                x1 = trunk_x[net]
                _via(art, "via2", x1, ty)
                trunk_y[net].append(ty)
            h = R["track_w"] // 2
            art.paint("metal2", x1 - h, ty - h, x2 + h, ty + h)
            art.routes.setdefault(net, {"tracks": [], "trunk": None})["tracks"].append((x1 - h, ty - h, x2 + h, ty + h))
    # correct by construction only while the metal4 wires keep off MIM caps and off each other
    sp = iu(0.30) + 2 * R["via_ext"]  # m4 spacing (0.3) with the via3 pads' extra width
    for net, w, _ in m4_wires:
        for n, b in outer.items():
            if has_cap[n] and touch(w, b):
                raise ValueError(f"metal4 wire of {net} crosses group {n}, which holds a MIM cap")
    for i, (na, a, ga) in enumerate(m4_wires):
        for nb, b, gb in m4_wires[i + 1:]:
            if na != nb and touch((a[0] - sp, a[1] - sp, a[2] + sp, a[3] + sp), b):
                raise WireClash(f"metal4 wires of {na} ({ga}) and {nb} ({gb}) too close", gb)
    for net in trunk_nets:
        x, ys = trunk_x[net], trunk_y[net]
        h = R["trunk_w"] // 2
        y1, y2 = min(ys) - R["via2"] // 2, max(ys) + R["via2"] // 2
        if y2 - y1 < iu(2.0):
            y2 = y1 + iu(2.0)
        box = (x - h, y1, x + h, y2)
        art.paint("metal3", *box)
        art.routes[net]["trunk"] = box
        if net in pins or net in ring_nets:  # ring nets are labelled (not as ports) for the checker
            art.labels.append((net, "metal3", box, net in pins))
    xs = [b[0] for _, b in art.paints] + [b[2] for _, b in art.paints]
    ys = [b[1] for _, b in art.paints] + [b[3] for _, b in art.paints]
    art.bbox = (min(xs + [art.bbox[0]]), min(ys + [art.bbox[1]]), max(xs + [art.bbox[2]]), max(ys + [art.bbox[3]]))
    return art


def _kind(model: str) -> str:
    return Device("", model, [], {}).kind


def _pin_net(role: str, kind: str, dev: Device | None, ring: str | None) -> str:
    if dev is None:  # dummy: every terminal on the ring net
        if not ring:
            raise ValueError("dummies need a group with a ring net")
        return ring
    idx = {"nmos": {"d": 0, "g": 1, "s": 2}, "pmos": {"d": 0, "g": 1, "s": 2},
           "res": {"r1": 0, "r2": 1}, "cap": {"c1": 0, "c2": 1}}[kind][role]
    return dev.nets[idx]


def _strip(art: Art, box, tap: str):
    """Horizontal contacted tap strip joining the two sides of a ring."""
    x1, y1, x2, y2 = box
    diff, cont = ("nsubdiff", "nsubdiffcont") if tap == "n" else ("psubdiff", "psubdiffcont")
    for layer in (diff, "locali", "metal1"):
        art.paint(layer, x1, y1, x2, y2)
    w = R["ring_w"]
    art.paint(cont, x1 + iu(0.12), y1 + iu(0.12), x2 - iu(0.12), y1 + iu(0.34))
    art.paint("viali", x1 + iu(0.46), y1 + iu(0.46), x2 - iu(0.46), y1 + iu(0.68))


def _ring(art: Art, ro, tap: str):
    """Closed tap ring: diffusion + licon strip (outer) + li + mcon strip (inner) + metal1."""
    x1, y1, x2, y2 = ro
    w = R["ring_w"]
    diff, cont = ("nsubdiff", "nsubdiffcont") if tap == "n" else ("psubdiff", "psubdiffcont")
    if tap == "n":
        e = iu(0.4)
        art.paint("nwell", x1 - e, y1 - e, x2 + e, y2 + e)

    def frame(layer, a, b):  # strip between offsets a..b from the outer edge
        art.paint(layer, x1 + a, y1 + a, x2 - a, y1 + b)
        art.paint(layer, x1 + a, y2 - b, x2 - a, y2 - a)
        art.paint(layer, x1 + a, y1 + a, x1 + b, y2 - a)
        art.paint(layer, x2 - b, y1 + a, x2 - a, y2 - a)
    frame(diff, 0, w)
    frame("locali", 0, w)
    frame("metal1", 0, w)
    frame(cont, iu(0.12), iu(0.12) + iu(0.22))
    frame("viali", iu(0.46), iu(0.46) + iu(0.22))


# ---------------------------------------------------------------- Magic runs
def run_magic(script: Path, cwd: Path, log: Path) -> str:
    """Magic in batch, without a wall-clock limit: it is deterministic, so a hang is a bug to report."""
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
                       cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log.write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RuntimeError(f"magic failed on {script} (see {log})")
    return r.stdout


def generate(cell: str, netlist: Path, place: dict, out: Path, overrides: dict | None = None) -> dict:
    """Write and run the Magic scripts; returns info (bbox, routes, groups)."""
    out.mkdir(parents=True, exist_ok=True)
    ports, devs = parse_spice(netlist, cell)
    # placement may name a device with or without the netlist's leading X
    byname = {d.name: d for d in devs}
    byname.update({d.name[1:]: d for d in devs if d.name[:1] in "xX" and d.name[1:] not in byname})
    counts: dict[str, int] = {}
    for g in place["groups"]:
        for row in g["rows"]:
            for e in row:
                if e != "dummy":
                    if e not in byname:
                        raise ValueError(f"placement names {e}, not in the netlist of {cell}")
                    counts[byname[e].name] = counts.get(byname[e].name, 0) + 1
    unplaced = [d.name for d in devs if d.name not in counts]
    if unplaced:
        raise ValueError(f"devices not placed: {unplaced}")
    types: dict[str, UnitType] = {}
    dev_type = {}
    # placement `fingers: {dev: n}`: draw a device the schematic gives as one wide finger (W total)
    # as n fingers of W/n; explicit overrides (planted faults) win
    over = {byname[k].name: {"nf": int(v)} for k, v in (place.get("fingers") or {}).items()}
    for k, v in (overrides or {}).items():
        over[k] = dict(over.get(k, {}), **v)
    for d in devs:
        ut = unit_type_for(d, counts[d.name], over.get(d.name))
        dev_type[d.name] = types.setdefault(ut.key, ut)
    inst_types = {}
    for g in place["groups"]:
        for ri, row in enumerate(g["rows"]):
            for ci, e in enumerate(row):
                if e == "dummy":
                    nb = next(row[j] for j in sorted(range(len(row)), key=lambda j: abs(j - ci)) if row[j] != "dummy")
                    ut = dummy_type(dev_type[byname[nb].name])
                    ut = types.setdefault(ut.key, ut)
                    inst_types[(g["name"], ri, ci)] = (ut, None)
                else:
                    inst_types[(g["name"], ri, ci)] = (dev_type[byname[e].name], byname[e])
    tlist = sorted(types.values(), key=lambda t: t.key)
    for i, t in enumerate(tlist):
        t.cellname = f"{cell}_u{i}"
    e = _jenv()
    (out / "units.tcl").write_text(e.get_template("layout/units.tcl.j2").render(units=tlist))
    run_magic(out / "units.tcl", out, out / "units.log")
    names = dict(ln.split() for ln in (out / "units.txt").read_text().splitlines() if ln.strip())
    for t in tlist:
        t.cellname = names[t.cellname]
        t.mag = read_mag(out / f"{t.cellname}.mag")
    # two `beside` groups on one shelf (a chain) may put metal4 wires at clashing heights: lift the
    # later group in grid steps until they clear (deterministic: first lift that works)
    lift: dict[str, int] = {}
    while True:
        try:
            art = plan(ports, devs, place, types, inst_types, lift)
            break
        except WireClash as clash:
            lift[clash.group] = lift.get(clash.group, 0) + LIFT_STEP
            if lift[clash.group] > LIFT_MAX:
                raise ValueError(f"{clash} even with group {clash.group} lifted {LIFT_MAX * GRID:g} um: "
                                 "put fewer groups on one shelf") from None
    fmt = lambda b: " ".join(um(v) for v in b)
    (out / "cell.tcl").write_text(e.get_template("layout/cell.tcl.j2").render(
        cell=cell, uses=[(c, n, um(x), um(y)) for c, n, x, y in art.uses],
        # contacts last: painting metal over a contact in Magic eats into the contact
        paints=[(l, fmt(b)) for l, b in sorted(art.paints, key=lambda p: p[0] in _CONTACTS)], labels=[(n, l, fmt(b), (ports.index(n) + 1) if p else 0) for n, l, b, p in
                sorted(art.labels, key=lambda t: ports.index(t[0]) if t[0] in ports else len(ports))]))
    (out / f"{cell}.mag").unlink(missing_ok=True)  # `load` would otherwise paint over an old copy
    run_magic(out / "cell.tcl", out, out / "cell.log")
    info = dict(cell=cell, bbox_um=[v * GRID for v in art.bbox], ports=ports,
                area_um2=(art.bbox[2] - art.bbox[0]) * (art.bbox[3] - art.bbox[1]) * GRID * GRID,
                routes={n: {"tracks": [[v * GRID for v in b] for b in r["tracks"]],
                            "trunk": [v * GRID for v in r["trunk"]] if r["trunk"] else None,
                            **({k: [[v * GRID for v in b] for b in r[k]] for k in ("bridges", "m4") if r.get(k)})}
                        for n, r in art.routes.items()},
                groups=[dict(g, ring=[v * GRID for v in g["ring"]]) for g in art.groups])
    (out / "layout.json").write_text(json.dumps(info, indent=1, sort_keys=True))
    return info


def placement_path(cell: str) -> Path:
    for p in (ROOT / "layout" / f"{cell}.yaml", ROOT / "tests" / "cases" / f"{cell}.place.yaml"):
        if p.exists():
            return p
    raise FileNotFoundError(f"no placement for {cell} in layout/ or tests/cases/")


# ---------------------------------------------------------------- assembly of verified cells
# A block made of whole cells (the front end: track-and-hold cell + op-amp), each placed as its own
# subcell instance. Cells are stacked bottom to top with their left edges aligned; every net of the
# block's schematic gets a vertical metal3 line in a channel left of all cells, reached from each
# cell's port trunk (metal3) by a horizontal metal4 wire with via3 at both ends. Left of its trunks a
# cell holds only other metal3 trunks, so the metal4 wires cross nothing but metal3: correct by
# construction, as in plan().
A = dict(
    cell_gap=iu(5.0),     # between stacked cells (ring nwells, channels)
    chan_gap=iu(2.0),     # leftmost cell edge to the first net line
    line_w=iu(0.50),      # metal3 net line
    line_pitch=iu(1.20),
    wire_w=iu(0.40),      # metal4 wire (min 0.3)
    wire_pitch=iu(0.90),  # between metal4 wires of different endpoints
    end_margin=iu(0.25),  # via3 pad inside the trunk's ends
)


def _assign_rows(ends: list[dict]) -> None:
    """Give each endpoint a y inside its trunk span, all at least wire_pitch apart (earliest-end
    first: the greedy interval choice that succeeds whenever any choice does on a line), and outside
    the endpoint's `blocked` y intervals (metal4 wires inside its cell)."""
    last = None
    for e in sorted(ends, key=lambda e: (e["span"][1], e["span"][0])):
        lo, hi = e["span"][0] + A["end_margin"], e["span"][1] - A["end_margin"]
        y = lo if last is None else max(lo, last + A["wire_pitch"])
        moved = True
        while moved:  # step over every blocked interval y falls into
            moved = False
            for b1, b2 in e.get("blocked", ()):
                if b1 < y < b2:
                    y, moved = b2, True
        if y > hi:
            raise RuntimeError(f"no room for a wire to {e['inst']}.{e['pin']} on its trunk {e['span']}")
        e["y"] = y
        last = y


def assemble(cell: str, schematic: Path, subdirs: dict[str, Path], order: list[str], out: Path) -> dict:
    """Top cell `cell` of the schematic, instances of the built cells in subdirs ({cellname: dir with
    <cell>.mag and layout.json}) stacked in `order` (bottom to top). Returns info like generate()."""
    out.mkdir(parents=True, exist_ok=True)
    ports, insts = parse_spice(schematic, cell)
    for sub, d in subdirs.items():  # every .mag of the subcells beside the top (one search path)
        for f in Path(d).glob("*.mag"):
            dst = out / f.name
            if dst.exists() and dst.read_bytes() != f.read_bytes():
                raise RuntimeError(f"two different cells named {f.stem} in {list(subdirs.values())}")
            shutil.copy(f, dst)
    infos = {sub: json.loads((Path(d) / "layout.json").read_text()) for sub, d in subdirs.items()}
    art = Art()
    y, off = 0, {}
    for sub in order:
        b = [iu(v) for v in infos[sub]["bbox_um"]]
        off[sub] = (-b[0], y - b[1])
        art.uses.append((sub, f"x{sub}", off[sub][0], off[sub][1]))
        y += b[3] - b[1] + A["cell_gap"]
    byinst = {}
    for x in insts:
        if x.model not in subdirs:
            raise ValueError(f"{x.name}: {x.model} is not one of the built cells {sorted(subdirs)}")
        if x.model in byinst.values():
            raise ValueError(f"{x.model} instantiated twice: the stacker places each cell once")
        byinst[x.name] = x.model
    ends: list[dict] = []
    nets: dict[str, list[dict]] = {}
    for x in insts:
        sub = x.model
        pins = infos[sub]["ports"]
        if len(pins) != len(x.nets):
            raise ValueError(f"{x.name}: {len(x.nets)} nets for the {len(pins)} ports of {sub}")
        dx, dy = off[sub]
        for pin, net in zip(pins, x.nets):
            t = infos[sub]["routes"][pin]["trunk"]
            tb = [iu(v) for v in t]
            e = dict(inst=x.name, pin=pin, net=net, x=(tb[0] + tb[2]) // 2 + dx, span=(tb[1] + dy, tb[3] + dy))
            # the cell's own metal4 wires (from its `beside` groups) that reach left of this trunk:
            # the wire here must pass them at metal4 spacing, pads included
            clear = A["wire_w"] // 2 + R["via_ext"] + iu(0.30) + iu(0.05)
            e["blocked"] = sorted((iu(w[1]) + dy - clear, iu(w[3]) + dy + clear)
                                  for r in infos[sub]["routes"].values() for w in r.get("m4", ())
                                  if iu(w[0]) + dx <= e["x"] + clear)
            ends.append(e)
            nets.setdefault(net, []).append(e)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise RuntimeError(f"ports of {cell} reach no cell: {missing}")
    _assign_rows(ends)
    x0 = min(off[s][0] + iu(infos[s]["bbox_um"][0]) for s in order) - A["chan_gap"]
    order_nets = ports + sorted(n for n in nets if n not in ports)
    line_x = {n: x0 - i * A["line_pitch"] - A["line_w"] // 2 for i, n in enumerate(order_nets)}
    hw = A["wire_w"] // 2
    for n in order_nets:
        es = nets[n]
        ys = [e["y"] for e in es]
        lx = line_x[n]
        y1, y2 = min(ys) - R["via3"] // 2 - R["via_ext"], max(ys) + R["via3"] // 2 + R["via_ext"]
        if y2 - y1 < iu(2.0):
            y2 = y1 + iu(2.0)
        box = (lx - A["line_w"] // 2, y1, lx + A["line_w"] // 2, y2)
        art.paint("metal3", *box)
        art.labels.append((n, "metal3", box, n in ports))
        art.routes[n] = {"tracks": [], "trunk": box}
        for e in es:
            art.paint("metal4", lx - hw - R["via_ext"], e["y"] - hw, e["x"] + hw + R["via_ext"], e["y"] + hw)
            _via(art, "via3", lx, e["y"])
            _via(art, "via3", e["x"], e["y"])
            art.routes[n]["tracks"].append((lx, e["y"] - hw, e["x"], e["y"] + hw))
    xs = [b[0] for _, b in art.paints] + [off[s][0] + iu(infos[s]["bbox_um"][0]) for s in order]
    x2 = max(off[s][0] + iu(infos[s]["bbox_um"][2]) for s in order)
    art.bbox = (min(xs), 0, x2, y - A["cell_gap"])
    fmt = lambda b: " ".join(um(v) for v in b)
    e = _jenv()
    (out / "cell.tcl").write_text(e.get_template("layout/cell.tcl.j2").render(
        cell=cell, uses=[(c, n, um(x), um(yy)) for c, n, x, yy in art.uses],
        paints=[(l, fmt(b)) for l, b in sorted(art.paints, key=lambda p: p[0] in _CONTACTS)],
        labels=[(n, l, fmt(b), (ports.index(n) + 1) if p else 0) for n, l, b, p in art.labels]))
    (out / f"{cell}.mag").unlink(missing_ok=True)
    run_magic(out / "cell.tcl", out, out / "cell.log")
    info = dict(cell=cell, bbox_um=[v * GRID for v in art.bbox], ports=ports,
                area_um2=(art.bbox[2] - art.bbox[0]) * (art.bbox[3] - art.bbox[1]) * GRID * GRID,
                routes={n: {"tracks": [[v * GRID for v in b] for b in r["tracks"]],
                            "trunk": [v * GRID for v in r["trunk"]]} for n, r in art.routes.items()},
                groups=[], subcells={s: {"dir": str(subdirs[s]), "offset_um": [v * GRID for v in off[s]]} for s in order})
    (out / "layout.json").write_text(json.dumps(info, indent=1, sort_keys=True))
    return info


def frontend_netlists(switch: str, out: Path, spec: dict | None = None) -> dict[str, Path]:
    """Schematic netlists of the front end: th_<switch> (trackhold sizes), the central op-amp
    (build/netlists/opamp_<topo>.spice as the flow wrote it) and frontend_<switch> (cells/frontend.spice.j2)."""
    from . import trackhold as th
    from .netlist import render
    from .spec import load
    place = load_placement(placement_path(f"frontend_{switch}"))
    spec = spec or load()
    topo = place["opamp"]
    out.mkdir(parents=True, exist_ok=True)
    thp = th.render_cell(switch, th.size_switches(spec)[switch], out / f"th_{switch}.spice")
    opp = Path(place.get("opamp_netlist") or BUILD / "netlists" / f"opamp_{topo}.spice")
    if not opp.is_absolute():
        opp = ROOT / opp
    fe = out / f"frontend_{switch}.spice"
    render("cells/frontend.spice.j2", out=fe, switch=switch, topo=topo,
           th_text=thp.read_text(), opamp_text=opp.read_text())
    return {"th": thp, "opamp": opp, "frontend": fe, "place": place}


