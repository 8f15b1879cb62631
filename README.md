# FullrateHoldStudy

A converter front end on SKY130 1.8 V, designed, simulated and signed off from one written
specification: three compensation variants of a two-stage Miller op-amp ((a) res_high_po Rz,
(b) tracking triode-NMOS Rz, (c) indirect compensation through a cascode node) and a 1 pF
track-and-hold with a bootstrapped NMOS switch against a plain transmission gate, held to one table
over 45 corners and Monte Carlo, before and after extraction.

## Two commands on a fresh machine

```
make run     # the full study at the default spec (creates .venv, installs requirements.txt)
make test    # the tests (same set-up, then pytest)
```

Both need Python 3.11 (`python3`), ngspice 45, Magic 8.3, netgen, KLayout 0.30 and OpenVAF on the
PATH and the kit at `$PDK_ROOT/sky130A` (default `/opt/pdk`). The Python packages are pinned in
`requirements.txt` (jinja2, numpy, scipy, pandas, matplotlib, pytest, PyYAML: all served by PyPI).
Other targets: `make check` (the short form CI runs: tt and two extreme corners, the hold path, and
a fixed-seed Monte Carlo; exits non-zero when a block listed in `reports/signoff.yaml` misses a row,
a bench fails to run or the table loses a row), `make layout` (the central block opamp_b: layout,
DRC in Magic and KLayout, netgen LVS, guard rings, extraction, post-layout short form), `make faults`
(planted faults that the checks must catch), `make compare [A=.. B=..]` (run-to-run differences;
`A=reports/baseline.csv` compares against the published full run), `make datasheet`.

## Flow

`spec/frontend.yaml` (the one input) -> `fullrate/devices.py` (device data from ngspice operating
points, `reports/devices.md`) -> `fullrate/design.py` (the coded hand relations) and
`fullrate/sizing.py` (sizes) -> `cells/*.spice.j2` (netlists in `build/netlists/`, byte-identical
for the same spec and seed) -> `fullrate/opcheck.py` (tt region table, `reports/op.md`) ->
`fullrate/milestone.py` (`reports/milestone-1.md`, the limit review) -> benches (`benches/*.spice.j2`,
`fullrate/benches.py`) -> check against the table -> layout (`layout/`, Magic Tcl) -> DRC / LVS /
extraction -> re-simulation.

Steps one at a time: `.venv/bin/python -m fullrate {check-spec|devices|design|op|milestone|run} [spec.yaml]`.
A malformed spec, an unknown corner or a missing tool gives one error line naming it (exit 2).
Set `FULLRATE_JOBS` to limit parallel simulations (default: all cores); `FULLRATE_BUILD` moves `build/`.

`make run` builds all three layouts first (so the area rows are bounding boxes), runs every bench
at all 45 corners with the full Monte Carlo, the hold path with opamp_b as buffer, the post-layout
short form of all three op-amps, and writes `reports/figures/`, `reports/baseline.csv` and the
datasheet. Each run leaves a record in `build/runs/` for `make compare`.
It exits non-zero when a deck fails to run or a signed-off block misses a row; at the committed
sizing two post-layout output-range decks of opamp_c (unstable, phase margin below 0) time out, so
`make run` ends with exit 1 after writing every report (reports/design-log.md, session 2).

Generated output goes to `build/` (ignored); short reports to `reports/`. GDS, waveforms and
extraction output are never committed.
