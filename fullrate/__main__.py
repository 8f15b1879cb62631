"""Command line: python -m fullrate <step> [--spec FILE]. Errors are one line on stderr, exit 2."""
from __future__ import annotations

import argparse
import sys

from . import spec as specmod
from .sim import ToolMissing


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="fullrate")
    ap.add_argument("step", choices=["check-spec", "devices", "design", "op", "milestone", "check", "quick", "layout", "frontend", "run", "unmet", "release"])
    ap.add_argument("spec_file", nargs="?", default=str(specmod.DEFAULT))
    ap.add_argument("--topologies", default=None,
                    help="layout: which op-amps (default: the central block in CI, all in run)")
    ap.add_argument("--nominal", action="store_true",
                    help="frontend: the post-layout hold-path FFT at the nominal corner only (CI)")
    ap.add_argument("--refresh", action="store_true",
                    help="unmet: rewrite the list's not-built entries from the spec and fullrate/faults.py "
                         "(measured entries stay as the last full run wrote them)")
    a = ap.parse_intermixed_args(argv)
    try:
        s = specmod.load(a.spec_file)
        if a.step not in ("unmet", "release"):
            from . import sim
            sim.check_kit()
            sim.check_tools()
        if a.step == "check-spec":
            print(f"spec ok: {a.spec_file} ({len(s['table'])} rows, {len(specmod.all_corners(s))} corners, seed {s['seed']}); "
                  f"kit {sim.PDK_ROOT / 'sky130A'}; tools ngspice 45, magic 8.3, klayout 0.30, netgen 1.5, openvaf")
            return 0
        if a.step in ("unmet", "release"):
            from . import unmet
            if a.refresh and a.step == "unmet":
                from . import faults
                unmet.refresh(unmet.not_built(s, faults.missing_brief_faults()))
            listed = unmet.load()
            print("\n".join(unmet.lines(listed) + [unmet.release_line(listed)]))
            # make release: the git tag line runs only after this exits 0
            return 1 if (a.step == "release" and not unmet.release_allowed()) else 0
        import time
        from . import flow, sim
        t0 = time.time()
        st = flow.run_step(a.step, s, a.topologies, a.nominal)
        flow.log(f"{a.step}: {sim.load_line(time.time() - t0)}")
        return st
    except (specmod.SpecError, ToolMissing) as e:
        print(str(e), file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
