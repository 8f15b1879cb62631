# datasheet_short: the study outputs of one real short-form run

Copied as they were from `build/` after `FULLRATE_JOBS=2 python -m fullrate check` (the spec and netlists
of this commit): `check/figures/` (the op-amp and buffered hold-path tables and the switch-only tables
written by `flow.switch_only`), `th/study.json` (switch-only hold path), `sampler/study.json` and
`sampler/ktc.json` (differential sampler, short form), `sizes.json` (`build/netlists/sizes.json`).
`tests/test_datasheet_runs.py` builds the datasheet from them (no simulation). Regenerate them the same
way after a change of the spec or of a study's output format.
