taygeta-sense pdstep: pd raised in one step of a read of 1, on the whole slice with its sequencer
* the whole schematic slice (cells/column.spice) with the sequencer through d_cosim
* (benches/seq.inc; make seq-lib first), clk 250 mhz, rails from their regulated levels as in
* read.sp. the slice wakes (pd falls at 10 ns), writes 1 (op 0) and reads it (op 1); the pin pd
* rises again in the middle of period pdstep of the read (0 to 7 = c0 to c7, 8 = the idle
* period after it) and stays high. second review, case 4: the read runs to its end as the
* sequencer states (pd is taken only then), dout_q captures the 1, every line ends low, no
* wordline pulse follows, and the cell keeps its data.
*
* figures
*   pdstep_errors  failed checks: the read not whole (pre low for 32 ns), dout_q not 1 at c5
*                  + 2 ns, pd_int not high within four periods of the read's end, a line
*                  (wl pre psg bst res sae sap) above 10 % of vdd after power-down entry, a
*                  wordline rise after the read
*   sn_loss_mv     vdd less the storage node 40 ns after power-down entry

.include benches/slice.inc

.param tck=4n
Vdd  vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 2n 100p 100p 1.9n {tck})
Vpdi pdi 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

* the pattern as in read.sp: state 1 writes 1, state 2 reads, state 3 drops req
apre [pre_c] [pre_d] pat_adc
as0 s_in pre_d NULL NULL s0 NULL pat_ff1
as1 s0 pre_d NULL NULL s1 NULL pat_ff0
as2 s1 pre_d NULL NULL s2 NULL pat_ff0
as3 s2 pre_d NULL NULL s3 NULL pat_ff0
azero s_in pat_zero
awe s1 we_d pat_buf
adin s1 din_d pat_buf
areq s3 req_d pat_inv
* the read's periods: a one-hot shift on falling clk edges (mid-period), started as pre falls
* in state 2; flop k sets pk in the middle of period k, and pk holds
aclk [clk] [clk_d] pat_adc
ackn clk_d clkn_d pat_inv
ainv pre_d preb_d pat_inv
ast [s2 preb_d] st_d pat_and
ask0 st_d clkn_d NULL NULL q0 NULL pat_ffn
ask1 q0 clkn_d NULL NULL q1 NULL pat_ffn
ask2 q1 clkn_d NULL NULL q2 NULL pat_ffn
ask3 q2 clkn_d NULL NULL q3 NULL pat_ffn
ask4 q3 clkn_d NULL NULL q4 NULL pat_ffn
ask5 q4 clkn_d NULL NULL q5 NULL pat_ffn
ask6 q5 clkn_d NULL NULL q6 NULL pat_ffn
ask7 q6 clkn_d NULL NULL q7 NULL pat_ffn
ask8 q7 clkn_d NULL NULL q8 NULL pat_ffn
aone one pat_one
ah0 one q0 NULL NULL h0 NULL pat_ff0
ah1 one q1 NULL NULL h1 NULL pat_ff0
ah2 one q2 NULL NULL h2 NULL pat_ff0
ah3 one q3 NULL NULL h3 NULL pat_ff0
ah4 one q4 NULL NULL h4 NULL pat_ff0
ah5 one q5 NULL NULL h5 NULL pat_ff0
ah6 one q6 NULL NULL h6 NULL pat_ff0
ah7 one q7 NULL NULL h7 NULL pat_ff0
ah8 one q8 NULL NULL h8 NULL pat_ff0
apat [we_d din_d req_d h0 h1 h2 h3 h4 h5 h6 h7 h8] [we din req p0 p1 p2 p3 p4 p5 p6 p7 p8] pat_dac
.model pat_ffn d_dff ic=0 clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p
* pd at the pin: high until the wake, then high again from the middle of period pdstep
Bpd pd 0 v = max(v(pdi), v(p0)*(abs({pdstep}-0)<0.5) + v(p1)*(abs({pdstep}-1)<0.5) + v(p2)*(abs({pdstep}-2)<0.5) + v(p3)*(abs({pdstep}-3)<0.5) +
+ v(p4)*(abs({pdstep}-4)<0.5) + v(p5)*(abs({pdstep}-5)<0.5) + v(p6)*(abs({pdstep}-6)<0.5) + v(p7)*(abs({pdstep}-7)<0.5) + v(p8)*(abs({pdstep}-8)<0.5))

.ic v(xcol.vpp)={vdd+2.3} v(vblp)={vdd/2} v(xcol.vpsg)={vdd/2+1.3}
+ v(xcore.xcell.sn)=0

.options method=gear
.save v(vdd) v(pd) v(req) v(pd_int) v(pre_c) v(wl_c) v(dout_q) v(wl) v(pre) v(psg)
+ v(bst) v(res) v(sae) v(sap) v(xcore.xcell.sn)

.control
set num_threads=1
* step control: spice's own trtol of 7 (the xspice parts would set 1), which halves the run;
* this deck's figures (times, error counts, stored levels) moved by 1.4 mv or less at tt, unlike
* the read's window margins; tstep does not cap the step below 200 ps (doc/benches.rst)
set xtrtol=7
* the run's length: req falls as pre rises at the end of the read; the run goes on 150 ns past
* it, which holds power-down entry (within four periods of the read's end), the 40 ns hold of
* the cell and 30 more periods with no wordline pulse. a read that never ends runs to 1.6 us
stop when v(req) < 0.2
tran 200p 1600n
let treq = time[length(time) - 1]
if treq < 1.59e-6
  let tstop2 = treq + 150e-9
  delete all
  stop when time > $&tstop2
  resume
end
* a failed meas keeps its preset, a value it cannot take here
let nerr = 0
let vd = v(vdd)[0]
let vh = vd/2
let tend = time[length(time) - 1]
let t1 = -1
let te1 = -1
let tpd = -1
meas tran t1 when v(pre_c)=$&vh fall=2
if t1 < 0
  echo "pdstep: the read never started"
  quit 1
end
meas tran te1 when v(pre_c)=$&vh rise=1 td=$&t1
meas tran tpd when v(pd_int)=$&vh rise=1 td=100n
if ( te1 > 0 ) & ( abs(te1 - t1 - 32e-9) > 0.5e-9 )
  echo "pdstep: the read was cut short or stretched"
  let nerr = nerr + 1
end
let tend1 = t1 + 32e-9
if te1 < 0
  echo "pdstep: pre did not rise after the read (power-down taken at its end, or the read cut)"
end
let tq = t1 + 26e-9
let qk = -1
meas tran qk find v(dout_q) at=$&tq
if qk < vh
  echo "pdstep: dout_q did not capture the 1"
  let nerr = nerr + 1
end
if ( tpd < 0 ) | ( tpd > tend1 + 4*4e-9 + 0.5e-9 ) | ( tpd < tend1 - 0.5e-9 )
  echo "pdstep: power-down not entered within four periods of the read's end"
  let nerr = nerr + 1
  let sl = -1
else
  let tw0 = tpd + 2e-9
  if tend - tw0 < 40e-9
    echo "pdstep: the run ended too soon after power-down entry"
    quit 1
  end
  foreach nd wl pre psg bst res sae sap
    let vmx = -1
    meas tran vmx max v($nd) from=$&tw0 to=$&tend
    if ( vmx < -0.5 ) | ( vmx > 0.1*vd )
      echo "pdstep: $nd not low in power-down (max $&vmx V)"
      let nerr = nerr + 1
    end
  end
  let tsn = tpd + 40e-9
  let vsn = -1
  meas tran vsn find v(xcore.xcell.sn) at=$&tsn
  if vsn < 0
    echo "pdstep: storage node not measured"
    quit 1
  end
  let sl = (vd - vsn)*1e3
end
* no wordline rise after the read's
let nwl = 0
let twl3 = -1
meas tran twl3 when v(wl)=$&vh rise=3
if twl3 > 0
  echo "pdstep: a wordline pulse followed the read"
  let nerr = nerr + 1
end
if sl < 0
  echo "pdstep: no power-down entry, so no stored level"
  quit 1
end
echo "sn_loss_mv = $&sl"
echo "pdstep_errors = $&nerr"
.endc
.end
