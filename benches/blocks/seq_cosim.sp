seq_cosim bench: the access sequencer in ngspice through d_cosim (Verilator library), wake, write 1, read, power-down
* Needs `make seq-lib` (build/seq/seq_cosim.so, TAU = 1, SETTLE = 100).
* CLK 250 MHz; PD falls at 19 ns, inside a CLK high phase (the gate must wait
* for the low phase); VPP_OK rises at 20 ns, before the wake edge, so the settle
* count starts on the edge after the wake edge and RDY rises 100 periods later. REQ is held high from 100 ns with
* WE = DIN = 1: the write starts on the first edge after RDY; WE falls before
* the operation ends, so the next operation (after one idle period) is a read,
* whose DOUT (an ideal source, the stored 1) is valid from 1 ns after its SAE
* edge. REQ falls during the read. PD rises at 540 ns (idle): power-down.

* The sequencer with its bridges, as the slice benches instantiate it.
.include benches/seq.inc

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
Vpd pd 0 pwl(0 {vdd} 19n {vdd} 19.1n 0 540n 0 540.1n {vdd})
Vreq req 0 pwl(0 0 100n 0 100.1n {vdd} 480n {vdd} 480.1n 0)
Vwe we 0 pwl(0 {vdd} 450n {vdd} 450.1n 0)
Vdin din 0 {vdd}
Vvok vpp_ok 0 pwl(0 0 20n 0 20.1n {vdd})
Vdout dout 0 pwl(0 0 487n 0 487.1n {vdd} 500n {vdd} 500.1n 0)

Xseq clk pd req we din vpp_ok dout rdy dout_q pump_en gen_en gen_fast pre res bst wl psg sae sap we_col pd_int gclk seqd

.save v(vdd) v(clk) v(pd) v(req) v(rdy) v(dout_q) v(pump_en) v(gen_en) v(gen_fast) v(pre) v(res) v(bst)
+ v(wl) v(psg) v(sae) v(sap) v(we_col) v(pd_int) v(gclk)
.tran 10p 600n

.control
set num_threads=1
run
let fail = 0
meas tran vddv find v(vdd) at=1n
let vh = vddv/2
* every figure is measured into a fresh name and checked: a failed meas leaves it undefined or old
meas tran t_gen when v(gen_en)=$&vh rise=1
meas tran t_pdf when v(pd)=$&vh fall=1
meas tran t_pdi when v(pd_int)=$&vh fall=1
meas tran t_g1 when v(gclk)=$&vh rise=1
meas tran gclk_pd max v(gclk) from=0 to=18n
meas tran t_rdy when v(rdy)=$&vh rise=1
meas tran t_fast when v(gen_fast)=$&vh fall=1
meas tran t_pre0 when v(pre)=$&vh fall=1
meas tran t_wl when v(wl)=$&vh rise=1
meas tran t_psg1 when v(psg)=$&vh rise=1
meas tran t_psg0 when v(psg)=$&vh fall=1
meas tran t_sae when v(sae)=$&vh rise=1
meas tran t_wec1 when v(we_col)=$&vh rise=1
meas tran t_wec0 when v(we_col)=$&vh fall=1
meas tran t_q1 when v(dout_q)=$&vh rise=1
meas tran t_wl2 when v(wl)=$&vh rise=2
meas tran t_pre_end when v(pre)=$&vh rise=1 td=500n
meas tran t_pdi1 when v(pd_int)=$&vh rise=1 td=530n
meas tran q_end find v(dout_q) at=530n
meas tran gclk_pd2 max v(gclk) from=560n to=600n
meas tran wec_read max v(we_col) from=470n to=510n

if t_gen > 0 & t_pdf > 0
  let x = (t_gen - t_pdf)*1e9
  echo "t_pd_to_gen_en_ns = $&x"
else
  let fail = fail + 1
end
if t_pdi > 0
  let x = (t_pdi - t_pdf)*1e9
  echo "t_pd_to_pd_int_ns = $&x"
else
  let fail = fail + 1
end
if t_g1 > 0
  let x = t_g1*1e9
  echo "t_first_gclk_ns = $&x"
else
  let fail = fail + 1
end
let x = gclk_pd
echo "gclk_max_pd_before_wake_v = $&x"
if t_rdy > 0 & t_fast > 0
  let x = (t_rdy - t_gen)*1e9
  echo "t_gen_en_to_rdy_ns = $&x"
  let x = (t_fast - t_gen)*1e9
  echo "t_gen_fast_ns = $&x"
else
  let fail = fail + 1
end
if t_pre0 > 0 & t_wl > 0 & t_psg1 > 0 & t_psg0 > 0 & t_sae > 0
  let x = (t_wl - t_pre0)*1e9
  echo "t_pre_fall_to_wl_rise_ns = $&x"
  let td0 = t_pre0 - 1.5e-9
  meas tran t_edge when v(clk)=$&vh rise=1 td=$&td0
  if t_edge > 0 & t_edge < t_pre0
    let x = (t_wl - t_edge)*1e9
    echo "t_req_edge_to_wl_rise_ns = $&x"
    let x = (t_pre0 - t_edge)*1e9
    echo "t_clk_to_pre_fall_ns = $&x"
  else
    let fail = fail + 1
  end
  let x = (t_psg0 - t_psg1)*1e9
  echo "psg_width_ns = $&x"
  let x = (t_sae - t_psg0)*1e9
  echo "t_psg_fall_to_sae_ns = $&x"
else
  let fail = fail + 1
end
if t_wec1 > 0 & t_wec0 > 0 & t_q1 > 0
  let x = (t_wec0 - t_wec1)*1e9
  echo "we_col_width_ns = $&x"
  let x = (t_q1 - t_wl)*1e9
  echo "t_wl_to_dout_q_ns = $&x"
else
  let fail = fail + 1
end
if t_wl2 > 0 & t_pre_end > 0
  let x = (t_wl2 - t_wl)*1e9
  echo "op_spacing_ns = $&x"
else
  let fail = fail + 1
end
if t_pdi1 > 0
  let x = (t_pdi1 - 540e-9)*1e9
  echo "t_pd_to_pd_int_rise_ns = $&x"
else
  let fail = fail + 1
end
let x = q_end
echo "dout_q_after_read_v = $&x"
let x = gclk_pd2
echo "gclk_max_in_pd_v = $&x"
let x = wec_read
echo "we_col_max_in_read_v = $&x"
echo "measure_failures = $&fail"
if fail > 0
  quit 1
end
.endc
.end
