# taygeta-sense: the access sequencer's builds. Included by the top Makefile
# (paths are relative to the project root, where make runs).
#
#   make seq-lib    Verilator library of rtl/seq_cosim.sv for ngspice's d_cosim
#                   (ngspice vlnggen), written to $(SEQ_LIB)
#   make seq-bench  self-checking bench tb/seq_tb.sv under Icarus at two
#                   parameter sets; prints "failures = N" (sign-off judges N), and
#                   exits non-zero only when a set gave no result
#   make seq-test   the same, and exits non-zero if N > 0 (the total that
#                   seq-bench writes to $(SEQ_DIR)/seq_tb.failures)
#
# Both need only the tools on PATH (ngspice, verilator, g++, iverilog); they
# read and write nothing under HOME.

SEQ_DIR     ?= build/seq
SEQ_LIB     := $(SEQ_DIR)/seq_cosim.so
SEQ_RTL     := rtl/seq.sv rtl/seq_cosim.sv
SEQ_TB      := tb/seq_tb.sv
# parameter sets of the bench: TAU:SETTLE:GEN (the default, and a wide PSG pulse with short counts)
SEQ_TB_SETS ?= 1:100:250 3:37:90

.PHONY: seq-lib seq-bench seq-test

seq-lib: $(SEQ_LIB)

# vlnggen names its output after the first argument ending in .v, and builds
# in the current directory: give it a .v link to the wrapper inside
# $(SEQ_DIR), and parse every file as SystemVerilog (-sv). No -march flags.
$(SEQ_LIB): $(SEQ_RTL)
	@rm -rf $(SEQ_DIR)/seq_cosim_obj_dir $(SEQ_DIR)/seq_cosim.so
	@mkdir -p $(SEQ_DIR)
	ln -sf $(CURDIR)/rtl/seq_cosim.sv $(SEQ_DIR)/seq_cosim.v
	cd $(SEQ_DIR) && HOME=$(CURDIR)/$(SEQ_DIR) ngspice vlnggen -- -sv -Wall \
	    --top-module seq_cosim $(CURDIR)/rtl/seq.sv seq_cosim.v > vlnggen.log 2>&1 \
	    || { tail -30 vlnggen.log; exit 1; }
	@test -f $(SEQ_LIB) || { tail -30 $(SEQ_DIR)/vlnggen.log; echo "seq-lib: $(SEQ_LIB) not built"; exit 1; }
	@echo "seq-lib: $(SEQ_LIB)"

seq-bench: $(SEQ_RTL) $(SEQ_TB)
	@mkdir -p $(SEQ_DIR)
	@total=0; bad=0; \
	for set in $(SEQ_TB_SETS); do \
	  tau=$$(echo $$set | cut -d: -f1); settle=$$(echo $$set | cut -d: -f2); gen=$$(echo $$set | cut -d: -f3); \
	  log=$(SEQ_DIR)/seq_tb_tau$$tau.log; \
	  if iverilog -g2012 -P seq_tb.TAU=$$tau -P seq_tb.SETTLE=$$settle -P seq_tb.GEN=$$gen \
	       -o $(SEQ_DIR)/seq_tb_tau$$tau $(SEQ_TB) rtl/seq.sv > $$log 2>&1 \
	     && vvp -n $(SEQ_DIR)/seq_tb_tau$$tau >> $$log 2>&1; then :; fi; \
	  n=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $$log | tail -1); \
	  if [ -z "$$n" ]; then bad=1; echo "seq_tb TAU=$$tau: no result (see $$log)"; tail -5 $$log; continue; fi; \
	  grep '^FAIL' $$log | head -20; \
	  c=$$(sed -n 's/^checks = \([0-9][0-9]*\)$$/\1/p' $$log | tail -1); \
	  echo "tau$${tau}_checks = $${c:-0}"; \
	  echo "tau$${tau}_failures = $$n"; \
	  total=$$((total + n)); \
	done; \
	[ $$bad -eq 0 ] || exit 1; \
	echo "$$total" > $(SEQ_DIR)/seq_tb.failures; \
	echo "failures = $$total"

# the total that this run of seq-bench wrote (it removes the old one first)
seq-test:
	@rm -f $(SEQ_DIR)/seq_tb.failures
	@$(MAKE) -s seq-bench
	@n=$$(cat $(SEQ_DIR)/seq_tb.failures); \
	test "$$n" -eq 0 || { echo "seq-test: $$n failures"; exit 1; }
