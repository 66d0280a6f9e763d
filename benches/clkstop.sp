taygeta-sense clkstop: clk stopped in idle, then restarted with req high, on the whole slice
* the whole slice with its sequencer (benches/seq.inc; make seq-lib first), rails from their
* regulated levels as in read.sp. the slice wakes (pd falls at 10 ns) and writes 1 (op 0); in
* the idle period after it the clock at the pin stops in a low phase while req stays high. the
* pump stops with it, vpp decays under the generator's draw and vpp_ok falls. after tstop the
* clock runs again, and the read of the 1 (op 1) is asked for at once (second review, case 5):
* it must wait until vpp_ok is back, then read and restore the 1.
*
* figures
*   clkstop_errors  failed checks: vpp_ok did not fall during the stop (the case was not
*                   reached), the read started before vpp_ok rose again, vpp less vdd less the
*                   access device's threshold below 300 mv as its wordline rose, dout_q not 1,
*                   the cell not restored to within 50 mv of vdd 1 ns after the wordline fell
*   vpp_restart_v   vpp as the clock restarts
*   t_wait_ns       clock restart to the read's first edge (pre falling)

.include benches/slice.inc

.param tck=4n tstop=2u
Vdd  vdd 0 {vdd}
Vclk clkp 0 pulse(0 {vdd} 2n 100p 100p 1.9n {tck})
Vpd  pd  0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

* the pattern: state 1 writes 1, state 2 reads it, state 3 drops req. the clock gate at the pin
* closes on the first falling clock edge in state 2 and opens on the first falling edge tstop
* later, so every pin pulse is whole
apre [pre_c] [pre_d] pat_adc
aclk [clkp] [clkp_d] pat_adc
as0 s_in pre_d NULL NULL s0 NULL pat_ff1
as1 s0 pre_d NULL NULL s1 NULL pat_ff0
as2 s1 pre_d NULL NULL s2 NULL pat_ff0
as3 s2 pre_d NULL NULL s3 NULL pat_ff0
azero s_in pat_zero
awe s1 we_d pat_buf
adin s1 din_d pat_buf
areq s3 req_d pat_inv
ackn clkp_d clkn_d pat_inv
astp s2 clkn_d NULL NULL stp NULL pat_ff0
alate s2 s2l pat_late
arun s2l clkn_d NULL NULL rst NULL pat_ff0
arsb rst rstb pat_inv
agate [stp rstb] stpb pat_nand
aand [clkp_d stpb] gclk_d pat_and
aend req_d end_d pat_end
apat [we_d din_d req_d end_d gclk_d] [we din req run clk] pat_dac
.model pat_late d_buffer rise_delay={tstop} fall_delay=100p
.model pat_end d_buffer rise_delay=100p fall_delay=40n

* the access device's threshold at v_sb = vdd (w=0.42 l=0.5), 100 na*w/l, as in read.sp
Iat vdd gat {100n*0.42/0.5}
Xat gat gat vdd 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5

.ic v(xcol.vpp)={vdd+2.0} v(vblp)={vdd/2} v(xcol.vpsg)={vdd/2+1.3}
+ v(xcore.xcell.sn)=0

.options method=gear
.save v(vdd) v(clk) v(run) v(pre_c) v(dout_q) v(vpp_ok) v(wl) v(xcol.vpp) v(gat)
+ v(xcore.xcell.sn)

.control
set num_threads=1
* step control: spice's own trtol of 7 (the xspice parts would set 1), which halves the run;
* this deck's figures (times, error counts, stored levels) moved by 1.4 mv or less at tt, unlike
* the read's window margins; tstep does not cap the step below 200 ps (doc/benches.rst)
set xtrtol=7
stop when v(run) < 0.1
tran 200p 4u
let nerr = 0
let vd = v(vdd)[0]
let vh = vd/2
let tend = time[length(time) - 1]
* op 0 (the write) and op 1 (the read) start as pre falls; the clock stops after op 0
let t0 = -1
let t1 = -1
let tsp = -1
let trs = -1
meas tran t0 when v(pre_c)=$&vh fall=1
meas tran t1 when v(pre_c)=$&vh fall=2
if ( t0 < 0 ) | ( t1 < 0 )
  echo "clkstop: the write or the read never started"
  quit 1
end
* the last pin clock fall before the stop, and the first rise after it
let tw0 = t0 + 32e-9
meas tran tsp when v(clk)=$&vh fall=1 td=$&tw0
let tw1 = tsp + 100e-9
meas tran trs when v(clk)=$&vh rise=1 td=$&tw1
if ( tsp < 0 ) | ( trs < 0 ) | ( trs > t1 )
  echo "clkstop: the clock did not stop after the write, or did not restart before the read"
  quit 1
end
* vpp_ok fell during the stop, and was high again before the read started
let tvf = -1
let tvr = -1
meas tran tvf when v(vpp_ok)=$&vh fall=1 td=$&tsp
if ( tvf < 0 ) | ( tvf > trs )
  echo "clkstop: vpp_ok did not fall while the clock was stopped (case not reached)"
  let nerr = nerr + 1
else
  meas tran tvr when v(vpp_ok)=$&vh rise=1 td=$&tvf
  if ( tvr < 0 ) | ( tvr > t1 )
    echo "clkstop: the read started before vpp_ok rose again"
    let nerr = nerr + 1
  end
end
let vrs = -1
meas tran vrs find v(xcol.vpp) at=$&trs
* the read: headroom as its wordline rises, dout_q, the restored 1
let twl = -1
let hd = -1
let qk = -1
let twf = -1
let vsn = -1
meas tran twl when v(wl)=$&vh rise=1 td=$&t1
if twl > 0
  let nhead = v(xcol.vpp) - v(gat)
  meas tran hd find nhead at=$&twl
end
let tq = t1 + 26e-9
meas tran qk find v(dout_q) at=$&tq
meas tran twf when v(wl)=$&vh fall=1 td=$&t1
if twf > 0
  let tsn = twf + 1e-9
  meas tran vsn find v(xcore.xcell.sn) at=$&tsn
end
if ( twl < 0 ) | ( twf < 0 ) | ( vsn < -0.5 ) | ( qk < -0.5 ) | ( vrs < 0 )
  echo "clkstop: a measure of the read failed"
  quit 1
end
if hd*1e3 < 300
  echo "clkstop: vpp headroom below 300 mv as the read's wordline rose"
  let nerr = nerr + 1
end
if qk < vh
  echo "clkstop: dout_q did not capture the 1"
  let nerr = nerr + 1
end
if (vd - vsn)*1e3 > 50
  echo "clkstop: the 1 was not restored within 50 mv"
  let nerr = nerr + 1
end
let twt = (t1 - trs)*1e9
echo "vpp_restart_v = $&vrs"
echo "t_wait_ns = $&twt"
echo "clkstop_errors = $&nerr"
.endc
.end
