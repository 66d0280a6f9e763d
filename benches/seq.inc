* taygeta-sense: the access sequencer (rtl/seq.sv behind rtl/seq_cosim.sv) as
* an analog-pin subcircuit for the benches, through ngspice's d_cosim with the
* Verilator library that `make seq-lib` builds. Analog nodes in, analog nodes
* out (0 .. vdd). d_cosim's first node of each list is the MSB of the
* wrapper's vector. 100 ps on every bridge; d_cosim's own output delay
* (default 1 ns) is the parameter tcq, a register's clock-to-Q.
* d_cosim draws no supply current: the sequencer's share of energy and
* power-down current is not in these benches (see signoff/pending).
.subckt seqd clk pd req we din vpp_ok dout rdy dout_q pump_en gen_en gen_fast pre res bst wl psg sae sap we_col pd_int gclk
+ params: tcq=100p
aadc [clk pd req we din vpp_ok dout] [clk_d pd_d req_d we_d din_d vok_d dout_d] seq_adc
aseq [clk_d pd_d req_d we_d din_d vok_d dout_d]
+    [rdy_d doutq_d pumpen_d genen_d genfast_d pre_d res_d bst_d wl_d psg_d sae_d sap_d wecol_d pdint_d gclk_d] seq_dig
adac [rdy_d doutq_d pumpen_d genen_d genfast_d pre_d res_d bst_d wl_d psg_d sae_d sap_d wecol_d pdint_d gclk_d]
+    [rdy dout_q pump_en gen_en gen_fast pre res bst wl psg sae sap we_col pd_int gclk] seq_dac
.model seq_dig d_cosim simulation="$ROOT/build/seq/seq_cosim.so" delay={tcq}
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends seqd

* the sequencer at its pins, as the column sees it: each output that goes to the column through
* the kit's sky130_fd_sc_hd__buf_2 (the flow's output buffer) on the sequencer's supply vdds, and
* the two inputs that come from the column (dout, vpp_ok) each loaded by one
* sky130_fd_sc_hd__inv_1 (the sequencer's input gate). vdds is the same vdd on a source of its
* own, so that the slice's energy and power-down current stay the slice's (the sequencer's
* share: signoff/pending). tcq = 750 ps: the kit's dfrtp_1 clock-to-Q into a buf_2's input at
* ss -40 C 1.60 V (its liberty, into about 2 fF: 0.66 ns rising, 0.75 falling), at every corner: the
* controls come no earlier than from the slowest register, which is the safe side of DOUT's
* margin to its capture edge (the clock's latency moves the controls and the capture alike).
* rdy and dout_q go to the deck, unbuffered
.subckt seqp clk pd req we din vpp_ok dout rdy dout_q pump_en gen_en gen_fast pre res bst wl psg
+ sae sap we_col pd_int gclk vdds
Xseq clk pd req we din vpp_ok dout rdy dout_q s_pump_en s_gen_en s_gen_fast s_pre s_res s_bst
+ s_wl s_psg s_sae s_sap s_we_col s_pd_int s_gclk seqd tcq=750p
Xo1 s_pump_en 0 0 vdds vdds pump_en sky130_fd_sc_hd__buf_2
Xo2 s_gen_en 0 0 vdds vdds gen_en sky130_fd_sc_hd__buf_2
Xo3 s_gen_fast 0 0 vdds vdds gen_fast sky130_fd_sc_hd__buf_2
Xo4 s_pre 0 0 vdds vdds pre sky130_fd_sc_hd__buf_2
Xo5 s_res 0 0 vdds vdds res sky130_fd_sc_hd__buf_2
Xo6 s_bst 0 0 vdds vdds bst sky130_fd_sc_hd__buf_2
Xo7 s_wl 0 0 vdds vdds wl sky130_fd_sc_hd__buf_2
Xo8 s_psg 0 0 vdds vdds psg sky130_fd_sc_hd__buf_2
Xo9 s_sae 0 0 vdds vdds sae sky130_fd_sc_hd__buf_2
Xo10 s_sap 0 0 vdds vdds sap sky130_fd_sc_hd__buf_2
Xo11 s_we_col 0 0 vdds vdds we_col sky130_fd_sc_hd__buf_2
Xo12 s_pd_int 0 0 vdds vdds pd_int sky130_fd_sc_hd__buf_2
Xo13 s_gclk 0 0 vdds vdds gclk sky130_fd_sc_hd__buf_2
Xi1 dout 0 0 vdds vdds dout_in sky130_fd_sc_hd__inv_1
Xi2 vpp_ok 0 0 vdds vdds vok_in sky130_fd_sc_hd__inv_1
.ends seqp
