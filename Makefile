# FullrateHoldStudy flow. `make run` = the full study at the default spec; `make test` = the tests.
PY      ?= python3.11
VENV    := .venv
VPY     := $(VENV)/bin/python
SPEC    ?= spec/frontend.yaml

.PHONY: run test check quick unmet release bench design op milestone devices layout frontend frontend-nominal datasheet compare clean venv

venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	$(PY) -m venv $(VENV)
	$(VPY) -m pip install -q --upgrade pip
	$(VPY) -m pip install -q -r requirements.txt
	touch $@

run: venv
	$(VPY) -m fullrate run $(SPEC)

# one pytest process per core (pytest-xdist; each builds into build/test/<worker>), a file's tests together
test: venv
	$(VPY) -m pytest -q -n $$(nproc) --dist loadfile --durations=15

check: venv
	$(VPY) -m fullrate check $(SPEC)

# the central block at tt only, every row beside its limit (seconds: for sizing iterations)
quick: venv
	$(VPY) -m fullrate quick $(SPEC)

# the list of figures not yet met and of what is not built (reports/unmet.yaml, written by `make run`)
# and the release line
unmet: venv
	$(VPY) -m fullrate unmet $(SPEC)

# CI's form of `make frontend`: front ends laid out and extracted, post-layout hold-path FFT at tt only
frontend-nominal: venv
	$(VPY) -m fullrate frontend --nominal $(SPEC)

# the study's time beside raw ngspice on the same decks (reports/benchmark.md); not a test
bench: venv
	$(VPY) -m fullrate.benchmark

# tag the published baseline and datasheet; refused (exit 1: the tag line never runs) while reports/unmet.yaml
# holds an entry that is not a valid out-of-reach row (fullrate/unmet.py release_allowed)
release: venv
	$(VPY) -m fullrate release $(SPEC)
	git tag -a "release-$$(date +%Y%m%d)" -m "FullrateHoldStudy release: reports/baseline.csv, reports/datasheet.md"

devices design op milestone layout frontend: venv
	$(VPY) -m fullrate $@ $(SPEC)

clean:
	rm -rf build

# reports/datasheet.md from build/ results (build/full when present, else build/check) + tt plot decks
datasheet: venv
	$(VPY) -m fullrate.datasheet $(SPEC)

# compare two run records (default: the last two in build/runs/); make compare A=<record> B=<record>
compare: venv
	$(VPY) -m fullrate.compare $(A) $(B)

# planted faults on copies under build/faults/ (FAULTS_ARGS e.g. --only cc_third,m1_wide or --layout-netlist F)
.PHONY: faults
faults: venv
	$(VPY) -m fullrate.faults $(FAULTS_ARGS) $(SPEC)

# the differential bottom-plate sampler: 45-corner FFT, CM-step Monte Carlo, kT/C static check (daily);
# sampler-post: layout, DRC, LVS, extraction and the post-layout FFT at the short-form corners
.PHONY: sampler sampler-post
sampler: venv
	$(VPY) -m fullrate.sampler --all --ktc
sampler-post: venv
	$(VPY) -m fullrate.sampler --report-only --post

# hold-path error budget (noiseless diagnostic decks, short form + worst corners): reports/holdpath-budget.md
# HOLD_BUFFER selects the op-amp (default: the flow's central block)
.PHONY: holdpath
holdpath: venv
	$(VPY) -m fullrate design $(SPEC)
	$(VPY) -m fullrate.holdpath $(if $(HOLD_BUFFER),--buffer $(HOLD_BUFFER)) $(SPEC)

# flip-around hold (th_flip + the op-amp in its loop): pre-layout FFT over 45 corners (FLIP_ARGS e.g. --opamp opamp_a)
.PHONY: flip
flip: venv
	$(VPY) -m fullrate design $(SPEC)
	$(VPY) -m fullrate.flip --all $(FLIP_ARGS) $(SPEC)

# flip-around hold: layout, DRC (Magic + KLayout), LVS, extraction, post-layout FFT at spec switches.flip.post_corners
.PHONY: flip-layout
flip-layout: venv
	$(VPY) -m fullrate design $(SPEC)
	$(VPY) -m fullrate.flip --layout $(FLIP_ARGS) $(SPEC)
