* taygeta-sense: the digital primitives of the slice decks' own patterns (included by
* benches/slice.inc and benches/rows.sp), 100 ps on every bridge and gate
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
