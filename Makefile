# taygeta-sense: make targets. Sign-off is the installed `signoff` command;
# these targets build what its benches need and call it.
SHELL     := /bin/bash
CONFIG    := signoff/taygeta.toml
CORNER    ?= tt
SEED      ?= 1
CORNERS   := tt,ss_cold,ff_hot,sf_cold,fs_hot
PYTHON    ?= python3

.PHONY: all read corners mismatch wake pd pump offset retention test signoff pytest \
        column-layout tau-window readme clean

all: read

include mk/seq.mk

# The slice's benches run the sequencer through d_cosim: build its library first.
read: seq-lib
	signoff sim $(CONFIG) read --corner $(CORNER) | tee build/read.$(CORNER).log
	$(PYTHON) scripts/figures.py build/read.$(CORNER).log read \
	  dvbl0_mv dvbl1_mv dvsa0_mv dvsa1_mv t_access_ns energy_pj bit_errors

# Process corners, each at both supply and both temperature ends.
corners: seq-lib
	signoff sim $(CONFIG) read --corner $(CORNERS) --at vdd=1.62,1.98 --at temp=-40,85 \
	  | tee build/corners.log

# The read with one mismatch draw (seed SEED) across the corners.
mismatch: seq-lib
	signoff sim $(CONFIG) read --corner $(CORNERS) --at vdd=1.62,1.98 --at temp=-40,85 \
	  --at MC_MM_SWITCH=1 --seed $(SEED) | tee build/mismatch.$(SEED).log

wake: seq-lib
	signoff sim $(CONFIG) wake --corner $(CORNER)

pd: seq-lib
	signoff sim $(CONFIG) pd --corner $(CORNER)

pump offset retention:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

column-layout:
	@echo "make column-layout: the drawn sense core (layout/core.tcl) is not built yet; see signoff/pending." >&2
	@exit 1

tau-window:
	@echo "make tau-window: the column model and its tau-window sweep are not built yet; see signoff/pending." >&2
	@exit 1

# The README's test command: the whole sign-off, then the project's own scripts' tests.
test: signoff pytest

signoff: seq-lib
	signoff run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	  { echo "make test: sign-off did not end SIGNOFF PASS or OPEN" >&2; exit 1; }

pytest:
	$(PYTHON) -m pytest -q tests

# Regenerates the README's table from the last signoff run (spec/values.csv).
readme:
	$(PYTHON) scripts/readme_table.py spec/values.csv README.md

clean:
	rm -rf build
