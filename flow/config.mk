# taygeta-sense: the access sequencer (rtl/seq.sv, module seq) through the stock
# OpenROAD flow ($FLOW_HOME, sky130hd). Read by flow/run.sh (make flow-bench),
# which sets WORK_HOME to build/flow: nothing is written under $FLOW_HOME.

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = sky130hd

# the sequencer alone; rtl/seq_cosim.sv is the d_cosim wrapper, not the design.
# slang reads the SystemVerilog (always_latch, sized casts) as the simulators do
export VERILOG_FILES       = $(FLOW_DIR)/../rtl/seq.sv
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(FLOW_DIR)/constraint.sdc
# the clock period for ABC, in ps (the flow would take the SDC's 4.0 as ps)
export ABC_CLOCK_PERIOD_IN_PS = 4000
# the flow unsets SDC_FILE before CTS; post_cts.tcl reads the SDC again by this name
export SEQ_SDC             = $(FLOW_DIR)/constraint.sdc

# both corners in every timing step, so that the flow repairs setup at the
# slow one and hold at the fast one (signoff help closing)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# about 150 cells: a small core, loosely filled, that routes clean
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# repair after the tree with the port budgets moved to the built tree: the
# flow's own repair is skipped, post_cts.tcl sources the SDC again and repairs
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
# per-corner slack of the routed, extracted design for the bench
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/final_slack.tcl

# margins over the flow's estimate, taken up by the routed parasitics
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# one thread in every tool (CI shares its cores)
export NUM_CORES = 1

# the tree builder's latency balancing (insertion delay) delays the clock gate's
# latch (cg_en, opened by CLK low) to the latency of the registers behind the
# gate, about 1.2 ns at the slow corner, until the gating check at GCLK's AND
# fails: no insertion delay, so the latch opens at the root's own latency
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# PD gates the clock ahead of the ports' reference pin (cg_en's enable), and
# the flow's report_checks -from then never ends: no metric reports
# (final_slack.tcl writes the figures)
export SKIP_REPORT_METRICS = 1
