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

* the digital primitives of the decks' own patterns
.include benches/pat.inc
