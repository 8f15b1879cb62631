"""Data flows one way through the package: no module imports one that imports it back (directly or
through others), function-level imports included. The planted cycles below must be found."""
import ast
from pathlib import Path

PKG = Path(__file__).resolve().parent.parent / "fullrate"


def import_graph() -> dict[str, set[str]]:
    mods = {p.stem for p in PKG.glob("*.py")}
    g = {m: set() for m in mods}
    for p in PKG.glob("*.py"):
        for node in ast.walk(ast.parse(p.read_text())):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                if node.module:
                    g[p.stem].add(node.module.split(".")[0])
                else:
                    g[p.stem] |= {a.name for a in node.names if a.name in mods}
            elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("fullrate."):
                g[p.stem].add(node.module.split(".")[1])
            elif isinstance(node, ast.Import):
                g[p.stem] |= {a.name.split(".")[1] for a in node.names if a.name.startswith("fullrate.")}
    for m in g:
        g[m] &= mods
        g[m].discard(m)
        g[m].discard("__init__")
    return g


def find_cycle(g: dict[str, set[str]]) -> list[str] | None:
    state: dict[str, int] = {}
    stack: list[str] = []

    def visit(m):
        state[m] = 1
        stack.append(m)
        for n in sorted(g.get(m, ())):
            if state.get(n) == 1:
                return stack[stack.index(n):] + [n]
            if n not in state:
                c = visit(n)
                if c:
                    return c
        stack.pop()
        state[m] = 2
        return None

    for m in sorted(g):
        if m not in state:
            c = visit(m)
            if c:
                return c
    return None


def test_no_import_cycle():
    c = find_cycle(import_graph())
    assert c is None, " -> ".join(c)


def test_flow_order():
    g = import_graph()
    # layout -> verify -> post-layout -> check: the later step imports the earlier, never the reverse
    assert "verify" not in g["layout"] and "postlayout" not in g["check"] and "postlayout" not in g["verify"]


def test_planted_cycles_are_found():
    g = import_graph()
    for a, b in (("check", "postlayout"), ("layout", "verify"), ("sim", "check")):
        h = {k: set(v) for k, v in g.items()}
        h[a].add(b)
        assert find_cycle(h), f"planted {a} -> {b} not found"
