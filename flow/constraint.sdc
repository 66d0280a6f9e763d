# taygeta-sense access sequencer (rtl/seq.sv): constraints for the stock flow.
# Read with an ideal clock up to placement, and again after the clock tree
# (post_cts.tcl sets ::clock_tree_built), where the port budgets count from the
# built tree's mean arrival at the registers (/opt/signoff/sdc.tcl).
current_design seq
source /opt/signoff/sdc.tcl

# CLK comes from the SoC's 4 ns (250 MHz) domain: every step of an operation
# is one period (doc/sequencer.rst)
create_clock -name clk -period 4.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % on every delay, early and late, cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# every input is driven by a standard buffer of the SoC or of the slice; every
# output drives one gate input and its wire, about 10 fF
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set soc_in  [get_ports {req we din}]
set soc_out [get_ports {rdy dout_q}]
set col_out [get_ports {pre bst wl psg sae sap res we_col pump_en gen_en gen_fast}]
set outside [at_mean_arrival clk]

# SoC's inputs: launched by the SoC's registers on the same CLK; their
# clock-to-output and wiring to the macro take up to 1.5 ns, leaving the
# sequencer 2.5 ns for the decode from REQ to the operation's registers (about
# 1.8 ns at the slow corner, WE_COL's the longest), and may be as short as
# nothing (min 0)
set_input_delay {*}$outside -max 1.5 $soc_in
set_input_delay {*}$outside -min 0.0 $soc_in

# DOUT comes from the slice's sense amplifier: SAE rises after the c4 edge (its
# register, buffer and gate wait for the PSG line to fall), the latch resolves
# and the DOUT gate rises, and DOUT_Q takes it on the c6 edge, two periods
# after the c4 edge (doc/sequencer.rst). DOUT is valid within 6.5 ns of the c4
# edge: 2.5 ns max counted from the c5 edge, which leaves 1.5 ns to the capture
# for the input path, the flop's setup and the uncertainty (the read bench's
# row dout_capture holds DOUT at VDD/2 1.5 ns or more before the c6 edge at
# every read point). It holds until SAE falls after c7, but min 0 is kept as
# the safe side
set_input_delay {*}$outside -max 2.5 [get_ports dout]
set_input_delay {*}$outside -min 0.0 [get_ports dout]

# VPP_OK (the pump detector's comparator) and PD (the SoC's power-down
# request) are asynchronous to CLK: each is taken by a two-edge synchroniser
# (vok_s1 and RDY; pd_s1 and pd_s2) and clears its registers asynchronously,
# and PD only opens the clock gate's latch while CLK is low (cg_en can rise
# only then). Their paths keep a bound of half a period from the pin (the
# clock's latency takes no part: -clock alone, no reference pin)
set async_in [get_ports {vpp_ok pd}]
set_input_delay 0.0 -clock clk $async_in
set_max_delay 2.0 -ignore_clock_latency -from $async_in
# asynchronous inputs: no hold relation to CLK (above)
set_false_path -hold -from $async_in

# RDY and DOUT_Q go to SoC registers on the same CLK: the macro's register
# and wiring get the first half of the period, the SoC's wiring and setup the
# second (2.0 ns); min 0 at the SoC's register
set_output_delay {*}$outside -max 2.0 $soc_out
set_output_delay {*}$outside -min 0.0 $soc_out

# the column's controls go to the slice's drivers and level shifters: each
# control is valid at the pin within 1.5 ns of its CLK edge at the slow corner
# (max 2.5 ns), about the register's clock-to-output and the pin's buffer, so
# the drivers (WL's budget 1.5 ns) act inside the first half of the step
set_output_delay {*}$outside -max 2.5 $col_out
set_output_delay {*}$outside -min 0.0 $col_out

# PD_INT is the slice's power-down level, set by pd_st on a CLK edge and
# cleared by the clock gate's latch in a low phase of CLK; the analog blocks
# take hundreds of ns to stop or start, so no step of an operation waits on it.
# It keeps a bound of one period from its register or latch, and no hold
set_max_delay 4.0 -ignore_clock_latency -to [get_ports pd_int]

# The clock gate closes on power-down entry: slp rises on a falling GCLK
# edge and clears cg_en through the latch, which the gating check wants done
# before CLK's next rise at GCLK's AND, half a period after slp's edge through
# the gated tree's latency. A later close lets one more GCLK edge (and a short
# high phase) through, which changes nothing: pd_int rose with pd_st half a
# period before, so rs holds rst_n low and every register of the gated tree is
# held in reset or has D = Q (pd_st, slp, pd_s1, pd_s2 at 1), and PUMP_EN is
# low at the pump. So the close, slp's rise and cg_en's fall, has one more
# period (setup 2, hold where it was); cg_en's rise on wake keeps one cycle
set slp_reg [get_cells {slp$_DFF_NN0_}]
set cg_q    [get_pins {cg_en$_DLATCH_P_/Q}]
if {[llength $slp_reg] != 1 || [llength $cg_q] != 1} {
  error "constraint.sdc: slp's register or cg_en's latch not found by name"
}
# power-down entry: slp's rise (the only edge it takes on GCLK) may close the gate a period later
set_multicycle_path -setup 2 -from $slp_reg
set_multicycle_path -hold 1 -from $slp_reg
# power-down entry: cg_en's fall, the gate closing, may reach GCLK's AND a period later
set_multicycle_path -setup 2 -fall_through $cg_q
set_multicycle_path -hold 1 -fall_through $cg_q

# GCLK is the gated clock to the slice's pump, which returns nothing timed to
# it (VPP_OK is synchronised above): no output budget
