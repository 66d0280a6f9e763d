# taygeta-sense: make targets. Sign-off is the installed `signoff` command;
# these targets build what its benches need and call it.
SHELL      := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG     := signoff/taygeta.toml
LIMITS     := signoff/taygeta.limits.toml
CORNER     ?= tt
SEED       ?= 1
CORNERS    := tt,ss_cold,ff_hot,sf_cold,fs_hot
POINTS     := --at vdd=1.62,1.98 --at temp=-40,85
PYTHON     ?= python3
RUNS       = build/signoff/taygeta.sim.$(1)/spec/$(1)
READ_FIGS  := dvbl0_mv dvbl1_mv dvsa0_mv dvsa1_mv gain0 gain1 t_access_ns bit_errors

.PHONY: all read corners mismatch print-runs wake wakedc burst burst-points rows pd pdstep energy pump offset retention core-rows core-typ crossings test signoff pytest model model-bench \
        column-layout tau-window readme clean flow flow-bench

all: read

include mk/seq.mk
include mk/layout.mk

# the corner's own supply and temperature only; the figures come from the runs' logs: the read's,
# then the energy bench's on the same pattern. it exits 0 when the read works (the runs gave
# their figures and no bit error); rows that signoff finds missed at this point are printed, and
# are on signoff/pending
read: seq-lib layout-gds
	@mkdir -p build
	@st=0; signoff sim $(CONFIG) read --corner $(CORNER) --samples 0 \
	  $$($(PYTHON) scripts/corner_point.py $(LIMITS) $(CORNER)) | tee build/read.$(CORNER).log || st=$$?; \
	  [ $$st -le 1 ] || { echo "make read: signoff sim failed ($$st)" >&2; exit $$st; }; \
	  est=0; signoff sim $(CONFIG) energy --corner $(CORNER) --samples 0 \
	  | tee build/energy.$(CORNER).log || est=$$?; \
	  [ $$est -le 1 ] || { echo "make read: signoff sim of the energy failed ($$est)" >&2; exit $$est; }; \
	  logs=($(call RUNS,read)/*/run.log); elogs=($(call RUNS,energy)/*/run.log); \
	  [ $${#logs[@]} -eq 1 ] && [ -f "$${logs[0]}" ] || { echo "make read: no single run log" >&2; exit 1; }; \
	  [ $${#elogs[@]} -eq 1 ] && [ -f "$${elogs[0]}" ] || { echo "make read: no single energy log" >&2; exit 1; }; \
	  echo "read at $(CORNER) ($${logs[0]}, $${elogs[0]}):"; \
	  $(PYTHON) scripts/figures.py "$${logs[0]}" $(READ_FIGS) || exit 1; \
	  $(PYTHON) scripts/figures.py "$${elogs[0]}" energy_pj || exit 1; \
	  grep -qx 'bit_errors = 0' "$${logs[0]}" || { echo "make read: bit errors at $(CORNER)" >&2; exit 1; }; \
	  if [ $$st -ne 0 ] || [ $$est -ne 0 ]; then echo "make read: the read works; signoff found rows missed at this point:"; \
	    grep -hE '^row .*(missed|not measured)' build/read.$(CORNER).log build/energy.$(CORNER).log || true; fi

# every process corner at both supply and both temperature ends; the read's figures at each point
# (signoff's verdicts on the rows are in the log; print-runs fails where a run gave no figures)
corners: seq-lib layout-gds
	@mkdir -p build
	@st=0; signoff sim $(CONFIG) read --corner $(CORNERS) $(POINTS) --samples 0 \
	  | tee build/corners.log || st=$$?; [ $$st -le 1 ] || exit $$st
	@$(MAKE) -s print-runs BENCH=read FIGS="$(READ_FIGS)"

# the same with mismatch drawn from seed SEED (two samples, signoff's least), through the
# project's read_mismatch row
mismatch: seq-lib layout-gds
	@mkdir -p build
	@st=0; signoff sim $(CONFIG) read --corner $(CORNERS) $(POINTS) --samples 2 --seed $(SEED) \
	  | tee build/mismatch.$(SEED).log || st=$$?; [ $$st -le 1 ] || exit $$st
	@$(MAKE) -s print-runs BENCH=read FIGS="$(READ_FIGS)"

print-runs:
	@bad=0; for log in $(call RUNS,$(BENCH))/*/run.log; do \
	  echo "$(BENCH) at $$(basename $$(dirname $$log)):"; \
	  $(PYTHON) scripts/figures.py "$$log" $(FIGS) || bad=1; \
	done; exit $$bad

wake wakedc pd pdstep energy rows: seq-lib layout-gds
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# a written 1 read back-to-back 48 times (benches/burst.sp): at CORNER (burst), and at the 1.62 V
# points of fs, sf and ff at both temperature ends (burst-points), where burst_signal_1_low's
# point was found
BURST_FIGS := dvsa1_mv dvsa1_first_mv dvsa1_last_mv vpsg_low_mv vblp_low_mv bit_errors
burst: seq-lib layout-gds
	signoff sim $(CONFIG) burst --corner $(CORNER)

burst-points: seq-lib layout-gds
	@mkdir -p build
	@st=0; signoff sim $(CONFIG) burst --corner fs_hot,sf_cold,ff_hot --at vdd=1.62 --at temp=-40,85 \
	  --samples 0 | tee build/burst-points.log || st=$$?; [ $$st -le 1 ] || exit $$st
	@$(MAKE) -s print-runs BENCH=burst FIGS="$(BURST_FIGS)"

pump offset retention: layout-gds
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the blocks' shortest benches at the crossings (signoff/crossings.toml: transistors against the
# poly resistors and MIM capacitors at the other end, 1.62 V, -40 and 85 C); outside CI, recorded
# in doc/corners.rst
XCORNERS := ss_cold_rlow,ss_hot_rlow,ff_hot_rhigh,ff_cold_rhigh
crossings: layout-gds
	@st=0; for b in blk_wldrv blk_vgen blk_pump_pd blk_core; do \
	  signoff sim signoff/crossings.toml $$b --corner $(XCORNERS) --samples 0 -j 4 || st=1; done; exit $$st

# the sense core's schematic alone at typical (tt, 1.8 V, 27 C): its rows there. the planted
# circuit faults are schematic faults and aim at it (the benches otherwise simulate the extracted
# core, which a patched schematic does not change)
core-typ:
	signoff sim $(CONFIG) blk_core --schematic --corner tt --samples 0 --at vdd=1.8 --at temp=27

# the sense core alone at the four supply and temperature points of every corner; fails when one of its rows (core_read,
# core_boost, core_restore) misses
core-rows: layout-gds
	signoff sim $(CONFIG) blk_core --corner $(CORNERS) $(POINTS) --samples 0

# the sequencer (rtl/seq.sv) through the stock OpenROAD flow at $(FLOW_HOME), sky130hd, slow and
# fast corners (flow/config.mk, flow/constraint.sdc), all of it under build/flow. flow-bench is the
# bench `flow`'s command: it prints setup_slack_ns, hold_slack_ns and drc_violations, and fails
# when a step or a report does; `make flow` runs that bench through signoff
flow-bench:
	flow/run.sh

flow:
	signoff sim $(CONFIG) flow

# the column model against the transistors at typical (the lock's model_agreement): the block
# decks of benches/model/, the model (model/column.sv) under Icarus and the read, one command bench
model: seq-lib layout-gds
	signoff sim $(CONFIG) model --corner tt

# the bench `model`'s command (scripts/model_bench.py needs numpy: $(PYTHON), which .ci/run sets to
# its own environment and which reaches this make through MAKEFLAGS)
model-bench:
	$(PYTHON) scripts/model_bench.py

tau-window:
	@echo "make tau-window: the tau-window sweep on the column model (model/column.sv) is not built yet; see signoff/pending." >&2
	@exit 1

# the README's test command: the whole sign-off of the slice and of the drawn core, then the
# project's own scripts' tests
test: signoff layout-signoff pytest

# the slice simulates the extracted core (signoff/taygeta.toml gives core its layout)
signoff: seq-lib layout-gds
	@mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	  { echo "make test: sign-off did not end SIGNOFF PASS or OPEN" >&2; exit 1; }

pytest:
	$(PYTHON) -m pytest -q tests

# the README's results: signoff's own table of the last `signoff run`
readme:
	$(PYTHON) scripts/readme_table.py build/signoff/taygeta/spec/table.md README.md \
	  $$(git rev-parse --short HEAD)

clean:
	rm -rf build
