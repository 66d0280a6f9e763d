* taygeta-sense: the access sequencer (rtl/seq.sv behind rtl/seq_cosim.sv) as
* an analog-pin subcircuit for the benches, through ngspice's d_cosim with the
* Verilator library that `make seq-lib` builds. Analog nodes in, analog nodes
* out (0 .. vdd). d_cosim's first node of each list is the MSB of the
* wrapper's vector. 100 ps on every bridge; d_cosim's own output delay
* (default 1 ns) set to 100 ps, a flop's clock-to-Q.
* d_cosim draws no supply current: the sequencer's share of energy and
* power-down current is not in these benches (see signoff/pending).
.subckt seqd clk pd req we din vpp_ok dout rdy dout_q pump_en gen_en gen_fast pre res bst wl psg sae sap we_col pd_int gclk
aadc [clk pd req we din vpp_ok dout] [clk_d pd_d req_d we_d din_d vok_d dout_d] seq_adc
aseq [clk_d pd_d req_d we_d din_d vok_d dout_d]
+    [rdy_d doutq_d pumpen_d genen_d genfast_d pre_d res_d bst_d wl_d psg_d sae_d sap_d wecol_d pdint_d gclk_d] seq_dig
adac [rdy_d doutq_d pumpen_d genen_d genfast_d pre_d res_d bst_d wl_d psg_d sae_d sap_d wecol_d pdint_d gclk_d]
+    [rdy dout_q pump_en gen_en gen_fast pre res bst wl psg sae sap we_col pd_int gclk] seq_dac
.model seq_dig d_cosim simulation="$ROOT/build/seq/seq_cosim.so" delay=100p
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends seqd
