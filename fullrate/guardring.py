"""Guard-ring check on a Magic layout: every sensitive group must sit inside a closed, contacted tap
ring of the right type whose metal reaches the port of the named supply.

It reads the layout itself (the top cell's .mag: paint, instances, port labels), not the generator's
description of it; the only input taken from the generator is *what* must be guarded: the group's
instances, the tap type (p for NMOS groups, n for PMOS groups in their nwell) and the supply net.

    python -m fullrate.guardring build/layout/<cell> [cell]
"""
from __future__ import annotations

import json
import sys
from collections import deque
from pathlib import Path

# Magic layer -> the conductors it belongs to (contacts join two)
CONDUCTORS = {
    "psubdiff": ("ptap",), "psubdiffcont": ("ptap", "li"),
    "nsubdiff": ("ntap",), "nsubdiffcont": ("ntap", "li"),
    "locali": ("li",), "viali": ("li", "m1"), "metal1": ("m1",), "via1": ("m1", "m2"),
    "metal2": ("m2",), "via2": ("m2", "m3"), "metal3": ("m3",), "via3": ("m3", "m4"), "metal4": ("m4",),
}
LABEL_LAYER = {"metal1": "m1", "metal2": "m2", "metal3": "m3", "metal4": "m4", "locali": "li"}


def read_top(mag: Path):
    """Paint rects per layer, instance bboxes and labels of one .mag (units 0.005 um)."""
    scale, layer = 2, None
    rects: dict[str, list] = {}
    insts: dict[str, tuple] = {}
    labels: list = []
    cur = None
    tr = None
    for ln in Path(mag).read_text().splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0] == "magscale":
            scale = 2 * int(t[1]) // int(t[2])
        elif ln.startswith("<< "):
            layer = ln[3:-3].strip()
        elif t[0] == "rect" and layer:
            rects.setdefault(layer, []).append(tuple(int(v) * scale for v in t[1:5]))
        elif t[0] == "use":
            cur = t[2] if len(t) > 2 else t[1]
        elif t[0] == "transform" and cur:
            tr = [int(v) * scale if i in (2, 5) else int(v) for i, v in enumerate(t[1:7])]
        elif t[0] == "box" and cur and tr:
            x1, y1, x2, y2 = (int(v) * scale for v in t[1:5])
            a, b, c, d, e, f = tr
            xs = [a * x + b * y + c for x in (x1, x2) for y in (y1, y2)]
            ys = [d * x + e * y + f for x in (x1, x2) for y in (y1, y2)]
            insts[cur] = (min(xs), min(ys), max(xs), max(ys))
            cur, tr = None, None
        elif t[0] in ("rlabel", "flabel"):
            # rlabel layer x1 y1 x2 y2 pos text | flabel layer s x1 y1 x2 y2 ... text
            nums = t[2:6] if t[0] == "rlabel" else t[3:7]
            labels.append((t[1], tuple(int(v) * scale for v in nums), t[-1]))
    return rects, insts, labels


def _touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _overlap_area(a, b):
    return max(0, min(a[2], b[2]) - max(a[0], b[0])) * max(0, min(a[3], b[3]) - max(a[1], b[1]))


class Nets:
    """Union-find over (conductor, rect) nodes; contacts put one rect on two conductors."""

    def __init__(self, rects):
        self.nodes = []  # (conductor, rect, layer)
        for layer, rs in rects.items():
            for cond in CONDUCTORS.get(layer, ()):
                for r in rs:
                    self.nodes.append((cond, r, layer))
        self.parent = list(range(len(self.nodes)))
        by: dict[str, list[int]] = {}
        for i, (c, r, _) in enumerate(self.nodes):
            by.setdefault(c, []).append(i)
        for idx in by.values():  # same conductor: touching rects join (sweep in x)
            idx.sort(key=lambda i: self.nodes[i][1][0])
            active: list[int] = []
            for i in idx:
                r = self.nodes[i][1]
                active = [j for j in active if self.nodes[j][1][2] >= r[0]]
                for j in active:
                    if _touch(r, self.nodes[j][1]):
                        self._union(i, j)
                active.append(i)
        pos: dict[tuple, list[int]] = {}
        for i, (c, r, layer) in enumerate(self.nodes):  # a contact rect is one node per conductor
            pos.setdefault((layer, r), []).append(i)
        for ids in pos.values():
            for j in ids[1:]:
                self._union(ids[0], j)

    def _find(self, i):
        while self.parent[i] != i:
            self.parent[i] = self.parent[self.parent[i]]
            i = self.parent[i]
        return i

    def _union(self, i, j):
        self.parent[self._find(i)] = self._find(j)

    def net_of(self, cond, rect):
        for i, (c, r, _) in enumerate(self.nodes):
            if c == cond and r == rect:
                return self._find(i)
        return None

    def label_net(self, labels, name):
        """Root of the net carrying port label `name`, or None."""
        for layer, box, text in labels:
            if text != name:
                continue
            cond = LABEL_LAYER.get(layer)
            for i, (c, r, _) in enumerate(self.nodes):
                if c == cond and _touch(r, box):
                    return self._find(i)
        return None


def _components(rs):
    n, parent = len(rs), list(range(len(rs)))

    def f(i):
        while parent[i] != i:
            i = parent[i]
        return i
    for i in range(n):
        for j in range(i + 1, n):
            if _touch(rs[i], rs[j]):
                parent[f(i)] = f(j)
    out: dict[int, list] = {}
    for i in range(n):
        out.setdefault(f(i), []).append(rs[i])
    return list(out.values())


def encloses(ring_rects, target) -> bool:
    """True if the union of ring_rects separates `target` (a box) from the outside.

    Flood fill on the grid of all rectangle edges: start in the target, move through cells that no
    ring rect covers; reaching the grid border means the ring is open (or does not surround it).
    """
    xs = sorted({v for r in ring_rects for v in (r[0], r[2])} | {target[0], target[2]})
    ys = sorted({v for r in ring_rects for v in (r[1], r[3])} | {target[1], target[3]})
    xs = [xs[0] - 10] + xs + [xs[-1] + 10]
    ys = [ys[0] - 10] + ys + [ys[-1] + 10]
    nx, ny = len(xs) - 1, len(ys) - 1

    def blocked(i, j):
        cx, cy = (xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2
        return any(r[0] <= cx <= r[2] and r[1] <= cy <= r[3] for r in ring_rects)
    cx, cy = (target[0] + target[2]) / 2, (target[1] + target[3]) / 2
    start = (max(i for i in range(nx) if xs[i] <= cx), max(j for j in range(ny) if ys[j] <= cy))
    if blocked(*start):
        return False
    seen, q = {start}, deque([start])
    while q:
        i, j = q.popleft()
        if i in (0, nx - 1) or j in (0, ny - 1):
            return False
        for a, b in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
            if (a, b) not in seen and not blocked(a, b):
                seen.add((a, b))
                q.append((a, b))
    return True


def check(mag: Path, groups: list[dict]) -> dict:
    """groups: [{name, insts, tap ('p'|'n'), net}]. Returns {"ok", "groups": {name: {...}}}."""
    rects, insts, labels = read_top(mag)
    nets = Nets(rects)
    res = {}
    for g in groups:
        r = {"ok": False}
        res[g["name"]] = r
        missing = [i for i in g["insts"] if i not in insts]
        if missing or not g["insts"]:
            r["error"] = f"instances not in layout: {missing}"
            continue
        bbs = [insts[i] for i in g["insts"]]
        target = (min(b[0] for b in bbs), min(b[1] for b in bbs), max(b[2] for b in bbs), max(b[3] for b in bbs))
        diff, cont = ("psubdiff", "psubdiffcont") if g["tap"] == "p" else ("nsubdiff", "nsubdiffcont")
        tap = rects.get(diff, []) + rects.get(cont, [])
        ring = None
        for comp in _components(tap):
            # every instance must be shut in (tap strips between rows may split the inside)
            if all(encloses(comp, b) for b in bbs):
                ring = comp
                break
        if ring is None:
            r["error"] = f"no closed {g['tap']}-tap ring round the group"
            continue
        rb = (min(x[0] for x in ring), min(x[1] for x in ring), max(x[2] for x in ring), max(x[3] for x in ring))
        r["ring_um"] = [v * 0.005 for v in rb]
        # contacted: licon along every side of the ring, and li over it carrying mcon to metal1
        conts = [c for c in rects.get(cont, []) if any(_touch(c, x) for x in ring)]
        band = 200  # 1 um from each outer edge
        sides = {
            "left": (rb[0], rb[1], rb[0] + band, rb[3]), "right": (rb[2] - band, rb[1], rb[2], rb[3]),
            "bottom": (rb[0], rb[1], rb[2], rb[1] + band), "top": (rb[0], rb[3] - band, rb[2], rb[3])}
        r["contacted_sides"] = {}
        for s, box in sides.items():
            span = (box[2] - box[0]) if s in ("top", "bottom") else (box[3] - box[1])
            cov = sum((min(c[2], box[2]) - max(c[0], box[0])) if s in ("top", "bottom")
                      else (min(c[3], box[3]) - max(c[1], box[1])) for c in conts if _overlap_area(c, box) > 0)
            r["contacted_sides"][s] = round(cov / span, 2)
        if min(r["contacted_sides"].values()) < 0.5:
            r["error"] = f"ring not contacted along every side: {r['contacted_sides']}"
            continue
        if g["tap"] == "n":
            wells = rects.get("nwell", [])
            if not any(w[0] <= rb[0] and w[1] <= rb[1] and w[2] >= rb[2] and w[3] >= rb[3] for w in wells):
                r["error"] = "n-tap ring not inside one nwell"
                continue
        root = nets.net_of("ptap" if g["tap"] == "p" else "ntap", ring[0])
        sup = nets.label_net(labels, g["net"])
        if sup is None:
            r["error"] = f"no port label {g['net']}"
            continue
        if root != sup:
            r["error"] = f"ring is not connected to {g['net']}"
            continue
        r["ok"] = True
    return {"ok": bool(res) and all(v["ok"] for v in res.values()), "groups": res}


def groups_from(layout_json: Path) -> list[dict]:
    info = json.loads(Path(layout_json).read_text())
    return [{k: g[k] for k in ("name", "insts", "tap", "net")} for g in info["groups"]]


def check_dir(d: Path, cell: str, groups: list[dict] | None = None) -> dict:
    d = Path(d)
    return check(d / f"{cell}.mag", groups if groups is not None else groups_from(d / "layout.json"))


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    d = Path(argv[0])
    cell = argv[1] if len(argv) > 1 else d.name
    r = check_dir(d, cell)
    for name, g in r["groups"].items():
        print(f"{name:12s} {'PASS' if g['ok'] else 'FAIL'} {g.get('error', '')}")
    print("GUARDRING", "PASS" if r["ok"] else "FAIL")
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
