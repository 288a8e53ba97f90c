# yocin: `make bench` runs the main job, `make test` passes the tests; each does its own set-up.
PY      ?= python3
VENV    := .venv
# the tree's own sources, never an installed copy (a signoff fault runs on a copy of the project)
YOCIN   := env PYTHONPATH=src $(VENV)/bin/python -m yocin
CORNER  ?= tt_025C_1v80
CELLS   ?= sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand4_1 sky130_fd_sc_hd__a221oi_2 \
           sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__sdfxtp_1
JOBS    ?= $(shell $(PY) -c 'import os; print(len(os.sched_getaffinity(0)))')

.PHONY: venv tools extract nominal characterize liberty lib bench bench-all baseline test pytest signoff signoff-built kitcap effort clean

venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PY) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $$($(PY) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(p["dependencies"] + p["optional-dependencies"]["test"]))')
	touch $@

# every tool the flow runs; a missing one stops here with its name
tools:
	@for t in ngspice magic sta yosys signoff; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done

extract: venv tools
	$(YOCIN) extract

# the corner's nominal job (block 0), where its result is missing or stale; characterize and bench read it
nominal: venv tools
	$(YOCIN) nominal --corner $(CORNER)

# the sessions, each cell in pin groups (one pin a group), every job in one pool of $(JOBS), longest first,
# into build/lib/<corner>/ (nothing under lib/ is touched)
characterize: venv tools
	$(YOCIN) characterize --corner $(CORNER) --cells $(CELLS) --jobs $(JOBS) --out build/lib

# Liberty and cap.json again from stored results, no simulation
liberty: venv
	$(YOCIN) liberty --corner $(CORNER) --cells $(CELLS) --out build/lib

# commit step: the built models of the listed cells into lib/<corner>/
lib: characterize
	mkdir -p lib/$(CORNER)
	for c in $(CELLS); do cp build/lib/$(CORNER)/$$c.lib build/lib/$(CORNER)/$$c.cap.json lib/$(CORNER)/; done

# R5, the main job: the bench jobs (short sessions of their own, plan bench) at tt_025C_1v80 with the four change
# sets of bench/changesets.toml against bench/baseline.csv; a verdict per change set, non-zero exit when one
# differs from its expectation. Report and histograms under build/bench/.
BENCH_OUT ?= build/bench
BENCH_NICE ?=
bench: venv tools
	$(BENCH_NICE) $(YOCIN) bench --jobs $(JOBS) --report $(BENCH_OUT)/bench-tt_025C_1v80.md --png $(BENCH_OUT)/bench-tt_025C_1v80.png

# outside CI: every change set over its whole scope (rerun at the 15 PVT points); the committed short report
bench-all: venv tools
	$(YOCIN) bench --points all --jobs $(JOBS) --report reports/bench-all.md --png $(BENCH_OUT)/bench-all.png

# outside CI: bench/baseline.csv anew at the 15 PVT points (reference numerics), from a committed tree
baseline: venv tools
	$(YOCIN) bench --write-baseline --points all --jobs $(JOBS)

# R3: g, p, tau from the stored sessions and the FO4 second simulation; fails on a miss of the second
# simulation or on a missed fit that signoff/pending does not list. The committed report:
# make effort EFFORT_REPORT=reports/effort-$(CORNER).md
EFFORT_REPORT ?= build/reports/effort-$(CORNER).md
effort: characterize
	$(YOCIN) effort --corner $(CORNER) --cells $(CELLS) --report $(EFFORT_REPORT)

pytest: venv
	$(VENV)/bin/pytest -q

kitcap: venv
	$(YOCIN) kitcap --corner $(CORNER) --lib-dir lib

# signoff rebuilds the [[rebuilt]] cells from build/lib, so characterize first; only SIGNOFF PASS passes
define SIGNOFF_RUN
signoff run signoff/yocin.toml | tee build/signoff.out
@tail -n 1 build/signoff.out | grep -q '^SIGNOFF PASS' || { echo "signoff did not end in SIGNOFF PASS" >&2; exit 1; }
endef
signoff: characterize
	$(SIGNOFF_RUN)

# signoff on what `make test`'s characterisation and bench left in build/ (no characterisation again)
signoff-built: tools
	$(SIGNOFF_RUN)

# The characterisation (with effort) and the bench side by side, after the nominal job both read: the
# characterisation's pin-group jobs hold the cores, the longest (a221oi_2's C1 group, after its line job) CI's
# critical path, and the bench's jobs take what they leave, niced so that they never slow them. Then signoff,
# whose bench row takes the bench's tt rerun results (--resume, same fingerprint).
test: tools pytest kitcap nominal
	$(MAKE) -j2 --output-sync=target effort bench BENCH_NICE="nice -n 10"
	$(MAKE) signoff-built

clean:
	rm -rf build
