* taygeta-sense: the whole slice for the slice benches (read, energy, wake, pd, pdstep, clkstop):
* the sequencer through d_cosim at its pins (benches/seq.inc), the column's periphery
* (cells/column.spice) and the sense core, placed here so that its inner nodes (xcore.sa,
* xcore.xcell.sn) stay reachable.
* the deck gives vdd, clk, pd, req, we and din; the slice gives the rest of the nets named below.
.include benches/seq.inc
.include cells/column.spice

* the sequencer at its pins (benches/seq.inc: its registers' clock-to-Q, the kit's buf_2 on every
* control and the kit's inv_1 on dout and vpp_ok), on its own supply vdds at vdd
Vdds vdds 0 {vdd}
Xseq clk pd req we din vpp_ok dout rdy dout_q pump_en gen_en gen_fast pre_c res_c bst_c wl_c psg_c
+ sae_c sap_c we_c pd_int gclk vdds seqp
Xcol gclk pd_int pump_en gen_en gen_fast pre_c res_c bst_c wl_c psg_c sae_c sap_c we_c vpp_ok
+ bl blb wl pre res psg bst sae sap wecol vblp vdd 0 column
Xcore bl blb wl pre res psg bst sae sap wecol din pd_int dout vblp vdd 0 core

* digital primitives of the decks' own patterns, 100 ps on every bridge and gate
.model pat_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model pat_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model pat_ff1 d_dff ic=1 clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p
.model pat_ff0 d_dff ic=0 clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p
.model pat_buf d_buffer rise_delay=100p fall_delay=100p
.model pat_inv d_inverter rise_delay=100p fall_delay=100p
.model pat_or d_or rise_delay=100p fall_delay=100p
.model pat_and d_and rise_delay=100p fall_delay=100p
.model pat_nand d_nand rise_delay=100p fall_delay=100p
.model pat_one d_pullup
.model pat_zero d_pulldown
