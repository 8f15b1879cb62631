# FullrateHoldStudy

A converter front end on SKY130 1.8 V, designed, simulated and signed off from one written
specification: three compensation variants of a two-stage Miller op-amp ((a) res_high_po Rz,
(b) tracking triode-NMOS Rz, (c) indirect compensation through a cascode node) and a 1 pF
track-and-hold with a bootstrapped NMOS switch against a plain transmission gate, held to one table
over 45 corners and Monte Carlo, before and after extraction.

## Where the study stands

Two op-amps are signed off (`reports/signoff.yaml`): **opamp_a** and **opamp_b** meet all nine rows at all
45 corners, in the Monte Carlo over the table (64 samples, 3-sigma values; the offset row everywhere on the
upper end of its sigma's 95 % interval, 64 samples) and after extraction (tt, ss/125/1.62, ff/-40/1.98),
with layouts clean in Magic and KLayout DRC and matched by netgen. CI fails if either regresses.
`reports/unmet.yaml` (full run of 2026-12-17) holds 10 (block, row) pairs not yet met and 18 entries not
built: the brief's 3.3 V thick-oxide option (described in the spec, `supply_options.hv33`: its nine op-amp
rows, its hold path's SNDR, and layout, DRC, LVS and post-layout of both). Worst value against the limit
(the brief's figure equals the limit for every row but the sampler's added rows):

- **opamp_a** (signed off): thinnest margins DC gain 60.3 dB at fs/125/1.62 (>= 60), post-layout PM
  60.2 deg at ss/125/1.62 (>= 60), Monte Carlo settling 19.85 ns at sf/-40/1.62 (<= 20).
- **opamp_b** (signed off, the central block): post-layout PM 61.9 deg at ss/125/1.62 (>= 60) and offset
  upper end 1.97 mV at tt (<= 2; 64 samples of the extracted netlist); Monte Carlo offset upper end
  1.95 mV at sf/-40/1.62 (1.87 at tt).
- **opamp_c**: offset upper end 2.21 mV at tt in the corner table and 2.31 mV at sf/-40/1.62 in the Monte
  Carlo (<= 2; sigma 1.83 mV); after extraction settling at ss/125/1.62 is 20.8 ns (<= 20). Every other row
  is met at all 45 corners, in the Monte Carlo and after extraction.
- **Hold path** (bootstrap switch buffered by opamp_b): fails at all 45 corners, 42.5 dB at tt, 22.5 dB
  worst (sf/-40/1.62); the transmission gate 27.1 at tt, 21.7 worst; after extraction 35.9 and 23.6 dB
  worst. The error budget (`reports/holdpath-budget.md`) names the terms: the follower's charge kicked
  back onto the 1 pF node and its input window at the 1.62 V extremes.
- **Flip-around hold** with opamp_b (track 5.1 ns, vref 0.55 V, its clock phases made in the cell from one
  50 MHz clock): **45 of 45 corners meet 54 dB before layout**, 57.8 dB worst (sf/125/1.62), phases in order
  at every corner. After extraction 2 of 6 corners: tt 59.4, ff/-40/1.98 60.0; ss/125/1.62 49.5,
  sf/125/1.62 49.8, ss/-40/1.62 50.0, sf/-40/1.62 50.1 dB. The budget at ss/125/1.62
  (`reports/holdpath-flip-budget.md`) spreads the loss over the charge moved onto C in hold, hold settling
  and the load switch, each near 54 dB.
- **Differential bottom-plate sampler**: both cells meet SNDR at all 45 corners and the common-mode row;
  the device-rating row (an added row, <= 1.98 V) fails at the 15 corners with a 1.98 V supply (2.11 / 2.12 V).
- Every op-amp row is measured twice at the three short-form corners (`reports/figures/opamp_*-xc.md`):
  each difference inside its stated band.

Datasheet: `reports/datasheet.md`; every table: `reports/figures/`; layouts: `reports/layout.md`,
`reports/layout/`; the reasons behind each sizing: `reports/design-log.md`.

## Two commands on a fresh machine

```
make run     # the full study at the default spec (creates .venv, installs requirements.txt)
make test    # the tests (same set-up, then pytest)
```

Measured on this machine on 2026-12-17 (8 cores). `make run` ran alone on it; `make test` with other
simulations beside it (load 6-8). The 2-core figures come from CI dry runs on a clean clone with `../shared`
beside it, pinned with `taskset` to 2 cores, HOME empty (times include creating the venv there):

| command | 8 cores | 2 cores |
|---|---|---|
| `make run` | 33 min 4 s (1984 s, 1.01x its deck floor: 2236 decks, 15 678 deck-seconds) | not measured: its deck-seconds put its floor near 2 h 10 min |
| `make test` (558 tests, one pytest-xdist process per core) | 3 min 30 s (5 processes) | 392 s (551 tests), 524 s (558, loaded) |
| `make check` | not measured alone | 309 s |
| `bash .ci/run` | not measured | 1303 s (21.7 min) at b5864d3 (a 5-process test run on the other cores during its tests); 1048 s at f37ad48, load 3-7; 1611 s at the session's start, load 10-16 |

What `make run` spends its time on: op-amp benches at 45 corners with their cross-checks, the Monte Carlo
over the table, the differential sampler, the hold paths (buffered, and switch-only at 45 corners) and the
flip-around hold (its six extracted decks take 470-610 s each).
Every flow step ends with a line giving its decks' summed seconds, the floor they set on the workers and
the wall time (`fullrate/sim.py` load_line); `reports/benchmark.md` (`make bench`) sets the study's time
beside raw ngspice on the same decks.

`make run` exits non-zero while the list of figures not yet met (`reports/unmet.yaml`) holds a row
(a not-built entry or a row shown out of reach included):
the study's answer is then "not signed off", and a script that runs it must see that. It writes every
report first (figures, layouts, post-layout tables, the list, the datasheet). It also exits non-zero
when a deck fails to run (named in the output, never dropped).

Every run is bounded by counts, never by seconds, so a loaded or slow machine gives the same answer as an
idle one (`fullrate/sim.py`): each transient deck stops after a timepoint budget (`stop after N` in its
`.control`, N = 100 x tstop / maximum step, `sim.tran_budget`; the decks take 1.0-5.6x tstop / maximum step,
and opamp_b's start-up ramp 39.4x at fs/27/1.8 and 1.98, where the buffer rings while the supply passes 0.63-1.39 V)
and prints the timepoints it took; a deck that reaches its budget fails by name with that count. Every deck
states ngspice's DC and operating-point iteration counts (`.options itl1=100 itl2=50 itl4=10 gminsteps=1
srcsteps=1`, ngspice 45's own values); Monte Carlo and sweeps run their stated sample and point counts.
ngspice, Magic, netgen, KLayout and OpenVAF run without a wall-clock limit: they are deterministic, so a
hang is a bug to report, not a figure.

## The list of figures not yet met

`reports/unmet.yaml` is the one list of what the brief asks for and the study does not yet deliver; it
is empty only when every row, cell and fault of the brief is built and met. Every entry has `block`,
`row`, `kind`, `name` and `reason`; the file's header gives the fields of each kind.

- `kind: measured`: one entry per (block, row) that fails somewhere in the full study: every corner
  where it fails, the worst value beside the limit and the brief's figure, and a reason read from the
  measurements. `make run` rewrites these from its results; nobody edits their figures. Every other
  run is held against them: `make check` (and so CI) fails on a failing row that is not listed (a new
  miss or a regression) and on a listed corner that now passes (a stale list hides progress until
  `make run` regenerates it).
- `kind: not built`: derived, never typed in. From the spec: a supply option with `built: false`
  (`supply_options` in `spec/frontend.yaml`: its supply and corner supplies, devices, the table blocks
  it is held to and the layout views it needs) gives one entry per table row of each of its blocks and
  one per view; today the 3.3 V thick-oxide option: the nine op-amp rows (gain, GBW, PM, output range,
  slew, settling, offset, current, area) and the hold path's SNDR, at 45 corners (2.97 / 3.3 / 3.63 V),
  with `nfet_g5v0d10v5` / `pfet_g5v0d10v5` at L >= 0.5 um, and the layout, DRC, LVS and post-layout
  views of the op-amp and the hold path. From the code: each planted fault the brief names
  (`fullrate/faults.py` BRIEF_FAULTS, in the brief's words) that `make faults` does not plant. A run
  that measures a not-built row makes its entry stale (a failing one is a new miss).
- `out_of_reach:` on a measured entry: a row that analysis and three recorded attempts show out of
  reach: `analysis` (the measured reason), `best` (the best figure reached, still past the limit) and
  `attempts`, each `{change, figure, log}` with `log` the start of one heading of
  `reports/design-log.md`. It stays on the list and is printed as unmet, marked OUT OF REACH with its
  best figure. An incomplete record (fewer than three attempts, no analysis, a log reference that is
  not one heading of the design log, a best figure that meets the limit) counts as a plain unmet row,
  and the printout says why. No row is marked out of reach today.

`cause:` (a designer's diagnosis) and `out_of_reach:` are the only hand-written fields; both survive
regeneration. `make unmet` prints the list, one line per entry (not-built ones marked NOT BUILT), ending
in `release blocked: N rows not met (B not built, K shown out of reach ...)`; CI prints the same at the
end of its summary. `python -m fullrate unmet --refresh` rewrites only the not-built entries after a
spec change (the measured ones stay as the last full run wrote them); a test fails while the committed
list differs from what the spec and `fullrate/faults.py` derive. `make release` (tags the baseline and
datasheet) refuses (exit 1, so make never reaches its `git tag` line) while the list holds an entry
that is not a valid out-of-reach row; it is allowed on an empty list or one whose every entry is.

What the brief names and the study builds (checked line by line; none of it is on the list): the three
op-amps and both switches sized, laid out and extracted (`reports/layout/`); figures per topology and
corner (`reports/figures/`); every bench the brief names (`fullrate/benches.py`: loop gain, PSRR, CMRR,
.noise, slew and settling, ICMR, output range, start-up; the hold-path FFT; kT/C from `.noise`,
`tests/test_ktc.py`); guard-ring check (`fullrate/guardring.py`); LEF (`reports/layout/*.lef`); the
Verilog-A model compiled by OpenVAF (`models/opamp.va`, `fullrate/vamodel.py`, `reports/vamodel.md`); the
datasheet; the milestone review (`reports/milestone-1.md`); the differential bottom-plate sampler and the
flip-around hold of the next release; the planted faults (Cc cut to a third, bootstrap capacitor
shrunk, an input device mis-sized in the netlist and in the layout, gate short, net shorted, net opened,
spacing cut; `make faults`). The brief's memory pattern test does not apply: the study has no memory.
The brief names no xschem schematics (the netlists are SPICE from jinja2 templates).

## Installing the tools on a fresh Debian machine

The flow needs Python 3.11 (with `venv`), ngspice 45, Magic 8.3, netgen 1.5, KLayout 0.30 and OpenVAF on
the PATH, and the SKY130 kit at `$PDK_ROOT/sky130A` (default `/opt/pdk`). `bash .ci/setup` (CI's first step,
run by `.ci/run` under an empty HOME of its own) installs each Debian package below when it is absent, stops
with one line naming a tool Debian does not serve, checks Python 3.11, creates `.venv`, and runs
`python -m fullrate check-spec`, which checks the kit and each tool's major version and names what is wrong
in one line (exit 2). `tests/test_ci_setup.py` holds this table and `.ci/setup` to the same packages and tools.

| tool | how | note |
|---|---|---|
| make, git | `apt-get install make`, `apt-get install git` | |
| Python 3.11 | `apt-get install python3.11`, `apt-get install python3.11-venv` | CI uses `/usr/bin/python3.11`; `make` takes `PY=...` for another 3.11 |
| Python packages | `make` creates `.venv` and installs `requirements.txt` from PyPI | jinja2, numpy, scipy, pandas, matplotlib, pytest, PyYAML; pytest-xdist runs the tests one process per core |
| KLayout 0.30 | `apt-get install klayout` (Debian 13 serves 0.30.x) | the kit's DRC deck runs in batch (`klayout -b`) |
| netgen 1.5 | `apt-get install netgen-lvs` (serves 1.5.133); this study ran with 1.5.321 built from source (opencircuitdesign) | the kit's `sky130A_setup.tcl` is read by both |
| ngspice 45 | built from source (Debian 13 serves 44.2, refused by the version check: the decks use ngspice 45 behaviour) | `./configure --with-x=no --enable-osdi && make && make install`; no `-march=native` |
| Magic 8.3 | built from source (not served by Debian 13) | `./configure && make && make install` |
| OpenVAF | built from source: OpenVAF-reloaded with cargo (not on PyPI or Debian) | any `openvaf` on the PATH that compiles `models/opamp.va` |
| SKY130 kit | open_pdks `sky130A` (for example with the `ciel` or `volare` PyPI tools) | set `PDK_ROOT`; nothing of the kit is copied into this repository |

## Run-to-run noise of the hold-path SNDR

There is none: the same spec and seed give the same figures to the last digit (one ngspice build).
Every FFT deck (hold path `benches/holdfft.spice.j2`, flip-around `flipfft`, sampler `sampler_fft`)
adds the kT/C noise through an ngspice `TRRANDOM` source: Gaussian values held for NT each (917 ps on the hold path and the
flip-around, T/4.618 = 4.33 ns in the sampler), drawn after a `setseed` that derives from the spec seed
and the deck's bench, cell and corner (`trackhold.noise_seed`, CRC-32). Each corner draws its own noise;
the pre- and post-layout decks of one corner, and a planted fault and its nominal twin, draw the same, so
their difference is the layout's or the fault's. (`TRNOISE`, used before, ignores `setseed` in ngspice 45:
two runs of the same decks at tt differed by 1.3 dB for the bootstrapped switch alone, 0.4 dB for the
flip-around hold and 0.8 dB for the sampler.) The held source costs no time points: 41 235 against
TRNOISE's 41 216 for the bootstrapped sampler at tt, 27 831 against 27 840 for the buffered hold path.

The source's rms is sized from `.noise` of the sampling network for the held source's one-sided density
2 NA^2 NT sinc^2(f NT) (`trackhold.held_noise_gain`, checked against the exact variance of held values
through an RC in `tests/test_noise_repeat.py`), so that the held samples' spread equals the `.noise`
figure: the static check (DC input, 256 held samples; `tests/test_ktc.py`, `tests/test_sampler.py`)
holds it within 15 % of `.noise` and 25 % of kT/C (tt: 1.07 x `.noise` for th_bootstrap, 1.007 with
1024 samples; 1.08 / 0.97 for the two sampler cells); it fails with the source removed (a standing test
case) and failed with the source sized for the old interpolated shape (1.29 x `.noise`).

`tests/test_noise_repeat.py` runs a hold-path deck in two processes and requires identical RESULT lines
(and different samples for the spec seed + 1). `make compare` holds dB figures to 0.01 dB
(`fullrate/compare.py` TOLERANCES): any move it shows is real.

What one draw is worth: a 64-point FFT estimates the noise from about 31 bins, so a noise-limited SNDR
(the bootstrapped switch alone, the flip-around hold, the sampler: 67-71 dB at tt) would read about
0.8 dB (1 sigma) differently with another draw. A figure that meets its limit by less than that meets
it for this draw. The buffered hold-path rows (42.5 dB and 27.1 dB at tt) are set by distortion and
moved by less than 0.1 dB between draws.

## Other targets

| target | what |
|---|---|
| `make check` | the short form CI runs: tt and two extreme corners, the hold path, a fixed-seed Monte Carlo; held against the table and `reports/unmet.yaml` |
| `make quick` | the central block at tt only, every row beside its limit (seconds; for sizing iterations) |
| `make layout` | the central block opamp_b: layout, DRC in Magic and KLayout, netgen LVS, guard rings, extraction, post-layout short form |
| `make frontend` / `make frontend-nominal` | both front ends (switch + buffer) laid out, verified and extracted; post-layout hold-path FFT at the short-form corners / at tt only (CI) |
| `make faults` | planted faults that the checks must catch |
| `make bench` | the study's time beside raw ngspice on the same decks (`reports/benchmark.md`); not a test |
| `make compare [A=.. B=..]` | run-to-run differences; `A=reports/baseline.csv` compares against the published full run |
| `make unmet`, `make release` | the list of figures not yet met and of what is not built; tag a release (refused while the list holds an entry that is not a valid out-of-reach row) |
| `make datasheet` | `reports/datasheet.md` from the last results (`build/full` after `make run`, else `build/check`): a headline (blocks signed off, the entries of `reports/unmet.yaml`, the hold path that answers the SNDR row or the closest), one red line per (block, row), each block's conditions as its decks ran; `make run` and `make check` write every study it reads, and `make run` exits non-zero on an empty section |
| `make holdpath`, `make flip`, `make flip-layout`, `make sampler`, `make sampler-post` | the hold-path error budget; the flip-around hold (45 corners; layout and post-layout); the differential sampler (45 corners; layout and post-layout) |

## Every op-amp row measured twice

`fullrate/crosscheck.py` measures each op-amp table row a second time, by another bench or method with
its own deck (`benches/xc_*.spice.j2`) and its own post-processing, at tt and the two short-form extremes
(in `make check` and `make run`; the offset rows at tt, where the offset Monte Carlo runs), and holds the
difference to a stated band (the module's docstring gives each method and why its band is what it is):
DC gain, GBW, PM and gain margin from a 1 MH / 1 uF loop break at the inverting input against the
loop-gain probe (the break's PM is 1.0-3.2 deg higher: the probe's output also drives the inverting input's
gate; the break deck measures that loading, Zin and Zout, and the rest of the difference is held to
+-0.5 deg), GBW against DC gain x the dominant pole of `.pz`; the output range's ends from an inverting
gain of -1 (op and an AC point per step) against the open-loop sweep (+-2 mV); slew and settling of each
edge from the step waveform written out and scanned in Python against ngspice's `.measure` (and the
rising edge's `deriv` peak), with the reported slew the slower edge and the settling the later one;
the offset Monte Carlo's 64 samples against the Monte Carlo loop-gain decks with the same seeds and
against a Pelgrom estimate from the kit's `sw_mm_vth0` coefficients (within 1.5 x); the operating-point
current against the mean of a quiet transient. A difference outside its band is a FAIL row of block
`opamp_<t>-xc`, named, and fails the run like a table row; `reports/figures/opamp_<t>-xc.md` gives every
pair and the datasheet both figures and their difference at tt. `tests/test_crosscheck.py` plants a
factor 2, a swapped edge, a swapped sign and a maximum for a minimum, and each fails its check.
Cost: 48 decks, 89 deck-seconds in `make check` (of 613 in all on a machine at load 8-9, floor 306 s on
2 workers; opamp_c's inverting sweep takes 10-11 s of them, its saturated points need gmin stepping),
the same 48 in `make run`.

## Flow

`spec/frontend.yaml` (the one input) -> `fullrate/devices.py` (device data from ngspice operating
points, `reports/devices.md`) -> `fullrate/design.py` (the coded hand relations) and
`fullrate/sizing.py` (sizes) -> `cells/*.spice.j2` (netlists in `build/netlists/`, byte-identical
for the same spec and seed) -> `fullrate/opcheck.py` (tt region table, `reports/op.md`) ->
`fullrate/milestone.py` (`reports/milestone-1.md`, the limit review) -> benches (`benches/*.spice.j2`,
`fullrate/benches.py`) -> `fullrate/check.py` (every figure against the table, `fullrate/unmet.py`) ->
layout (`layout/`, `fullrate/layout.py`, Magic Tcl) -> `fullrate/verify.py` (DRC / LVS / extraction)
-> `fullrate/postlayout.py` (re-simulation). A later step imports an earlier one, never the reverse
(`tests/test_imports.py`).

Every deck loads the kit's models through one project entry point, `build/models/sky130_continuous.lib`,
rendered from the kit's own `combined/sky130.lib.spice` sections without their `corners/` includes (the
legacy discrete models no device here uses): netlist loading about 1.0 s instead of 5.9 s per deck
(measured on a loaded machine), with RESULT values identical to the kit's library
(`tests/test_models.py`, which also fails on a planted dropped include).

One set of ngspice workers serves the whole process (`fullrate/sim.py`): the stages of `make run`
(op-amps: layouts, 45 corners, Monte Carlo, post-layout; front ends and hold path; sampler) and of
`make check` (op-amps with the hold path; sampler) run side by side in threads and share the cores,
and queued decks start longest-expected first (each deck's seconds in the last run,
`build/timings.json`). A deck file two stages ask for at once runs once (`tests/test_scheduler.py`).

Steps one at a time: `.venv/bin/python -m fullrate {check-spec|devices|design|op|milestone|check|quick|layout|frontend|run|unmet|release} [spec.yaml]`.
A malformed spec (the YAML line is named), an empty spec, an unknown corner, a missing or incomplete kit,
or a missing tool or one of the wrong major version gives one error line naming it (exit 2).
Set `FULLRATE_JOBS` to limit parallel simulations (default: all cores); `FULLRATE_BUILD` moves `build/`.
Output is coloured only on a terminal and never under `CI=true`.

The spec is held against the user's brief, read from `$FULLRATE_SHARED/reference/brief.txt` (default: the
folder `shared/` beside the clone): `fullrate/brief.py` parses its table, corner list and bench conditions and
`tests/test_brief.py` fails (never skips) when the brief is missing or a `brief:` figure, sign, corner or
bench condition of the spec disagrees with it; `spec.validate` refuses a limit eased past its `brief:` figure
whatever `revised:` says. The offset row is judged everywhere (corner tables, short form, post-layout, Monte
Carlo) on the upper end of the sigma's 95 % chi-square interval.

Generated output goes to `build/` (ignored); short reports to `reports/`. GDS, waveforms and
extraction output are never committed.
