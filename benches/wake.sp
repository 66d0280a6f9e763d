taygeta-sense wake: the slice leaves power-down with its rails at 0, then writes 1 and reads it
* The whole schematic slice (cells/column.spice) with the sequencer through
* d_cosim (benches/seq.inc; `make seq-lib` first). CLK 250 MHz.
*
* Start: the slice has been in power-down long enough for its internal rails
* to have leaked away: VPP, VBLP, VPSG, the pump's middle rail, the bitlines,
* the SA nodes and the critical cell's storage node start at 0 V (.ic at 0;
* the operating point is solved with them held there, so every logic node and
* latch of the slice starts from its defined power-down state, with PD high).
* PD falls at 10 ns. The sequencer then runs its wake order: the clock gate
* opens, the reset is released, GEN_EN, GEN_FAST, PUMP_EN and PRE rise
* together, GEN_FAST falls after the settle count, and RDY rises once the
* count has run and VPP_OK has been high on two edges.
*
* The pattern, as in read.sp: a one-hot chain stepped by each rise of PRE.
* REQ is high from the start, so the first operation starts on the first
* edge with RDY high:
*   op 0 write 1, op 1 read, op 2 write 0, op 3 read; REQ falls when the last
*   read ends. Every read after RDY counts: a wrong one is a failure, never a
*   later start (VPSG follows VPP and must have settled by RDY, R23).
* The transient stops as soon as REQ has fallen, or at 2.4 us if it never does.
*
* Figures:
*   t_wake_ns   PD falling through VDD/2 to DOUT rising through VDD/2 in the
*               read (the read's data valid and correct). Limit 2000 ns.
*   bit_errors  wrong reads: DOUT never rises in the read of 1, or DOUT_Q is
*               wrong 2 ns after either read's capture edge c5
*   vpsg_err_mv |VPSG - (VBLP + V_GS of a replica of Q at iqref)| at the first
*               PSG edge
* Also printed, to show where the time goes (all from PD falling):
*   t_gen_ns    GEN_EN rising (wake order started)
*   t_vppok_ns  VPP_OK rising (first time)
*   t_rdy_ns    RDY rising (first time)
*   t_write_ns  PRE falling on the write's first edge
*   vpp_v vblp_v vpsg_v   the rails as the write starts
*   v1_write_v  the storage node 1 ns after the write's wordline has fallen
* The deck exits non-zero (quit 1) on a wrong bit or on any measure that fails.

.include benches/slice.inc

.param tck=4n iqref=15u
Vdd  vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 2n 100p 100p 1.9n {tck})
* PD falls at 10 ns (inside a CLK low phase): the wake starts.
Vpd  pd  0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

* the pattern: one-hot chain stepped by each rise of PRE (the wake edge,
* then the end of each operation). State 1 holds the write's WE = DIN = 1,
* state 2 the read's WE = 0 (DIN stays 1), state 3 drops REQ. WE and DIN
* change only as PRE rises, between operations. 100 ps on every bridge.
apre [pre_c] [pre_d] pat_adc
as0 s_in pre_d NULL NULL s0 NULL pat_ff1
as1 s0 pre_d NULL NULL s1 NULL pat_ff0
as2 s1 pre_d NULL NULL s2 NULL pat_ff0
as3 s2 pre_d NULL NULL s3 NULL pat_ff0
as4 s3 pre_d NULL NULL s4 NULL pat_ff0
as5 s4 pre_d NULL NULL s5 NULL pat_ff0
azero s_in pat_zero
* s0 is the state before the wake; operation k runs in state k+1
awe [s1 s3] we_d pat_or
adin [s1 s2] din_d pat_or
areq s5 req_d pat_inv
apat [we_d din_d req_d] [we din req] pat_dac

* replica of q (w=4.2 l=1.3) at iqref, source at vblp through an ideal buffer: the vpsg target
Eblp blpc 0 vblp 0 1
Iqr 0 gqr {iqref}
Xqr gqr gqr blpc 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3

* the start from power-down with the internal rails leaked to 0 V
.ic v(xcol.vpp)=0 v(vblp)=0 v(xcol.vpsg)=0 v(xcol.xpump.s1)=0
+ v(bl)=0 v(blb)=0 v(xcore.sa)=0 v(xcore.sab)=0
+ v(xcore.xcell.sn)=0

.options method=gear
.save v(vdd) v(pd) v(req) v(pre_c) v(wl_c) v(dout) v(dout_q) v(rdy) v(vpp_ok) v(gen_en)
+ v(gen_fast) v(wl) v(xcol.vpp) v(vblp) v(xcol.vpsg) v(xcore.xcell.sn) v(psg_c) v(gqr)

.control
set num_threads=1
* step control: spice's own trtol of 7 (the xspice parts would set 1), which halves the run;
* this deck's figures (times, error counts, stored levels) moved by 1.4 mv or less at tt, unlike
* the read's window margins; tstep does not cap the step below 200 ps (doc/benches.rst)
set xtrtol=7
* end the run once the read is over (REQ falls as PRE rises after it)
stop when v(req) < 0.2
tran 200p 2400n
* A failed meas keeps a vector's old value: each measure is preset to -1 (a
* time or level it can never take here) and checked.
let nfail = 0
let vd = v(vdd)[0]
let vh = vd/2
let tend = time[length(time) - 1]
let tendn = tend*1e9
echo "wake: transient ended at $&tendn ns"

let tpd = -1
let tgen = -1
let tvok = -1
let trdy = -1
meas tran tpd when v(pd)=$&vh fall=1
meas tran tgen when v(gen_en)=$&vh rise=1
meas tran tvok when v(vpp_ok)=$&vh rise=1
meas tran trdy when v(rdy)=$&vh rise=1
if tpd < 0
  echo "wake: PD never fell"
  quit 1
end
if tgen < 0
  echo "wake: GEN_EN never rose (the sequencer did not wake)"
  let nfail = nfail + 1
end
if tvok < 0
  echo "wake: VPP_OK never rose (the pump did not reach its target)"
  let vppend = v(xcol.vpp)[length(time) - 1]
  echo "wake: VPP at the end = $&vppend V"
  let nfail = nfail + 1
end
if trdy < 0
  echo "wake: RDY never rose"
  let nfail = nfail + 1
end
if nfail > 0
  echo "wake: $&nfail measure(s) failed"
  quit 1
end

* the write (op 0) and the read (op 1): PRE falls on each first edge
let tw = -1
let tr = -1
meas tran tw when v(pre_c)=$&vh fall=1
meas tran tr when v(pre_c)=$&vh fall=2
if ( tw < 0 ) | ( tr < 0 )
  echo "wake: the write or the read never started"
  quit 1
end
if tw < trdy
  echo "wake: the write started before RDY rose"
  let nfail = nfail + 1
end
let vppv = -1
let vblpv = -1
let vpsgv = -1
meas tran vppv find v(xcol.vpp) at=$&tw
meas tran vblpv find v(vblp) at=$&tw
meas tran vpsgv find v(xcol.vpsg) at=$&tw

* the written 1 on the storage node, 1 ns after the write's wordline has fallen
let twf = -1
meas tran twf when v(wl)=$&vh fall=1 td=$&tw
if twf < 0
  echo "wake: the write's wordline never fell"
  quit 1
end
let tsn = twf + 1e-9
let v1w = -1
meas tran v1w find v(xcore.xcell.sn) at=$&tsn

* the read: DOUT rising after its wordline command, DOUT_Q after c5
let berr = 0
let twl = -1
let tdo = -1
let tt = tr + 1e-9
meas tran twl when v(wl_c)=$&vh rise=1 td=$&tt
if twl < 0
  echo "wake: the read's wordline command never rose"
  quit 1
end
meas tran tdo when v(dout)=$&vh rise=1 td=$&twl
if tdo < 0
  echo "wake: DOUT never rose in the read (wrong bit)"
  let berr = berr + 1
end
* dout_q once the capture in c5 is done (doc/sequencer.rst): 26 ns after pre's command fell
let tq = tr + 26e-9
if tq > tend
  echo "wake: the run ended before the read's capture edge"
  quit 1
end
let qk = -1
meas tran qk find v(dout_q) at=$&tq
if qk < 0
  echo "wake: DOUT_Q not measured"
  quit 1
end
if qk < vh
  echo "wake: DOUT_Q is 0 after the read of 1 (wrong bit)"
  let berr = berr + 1
end

* the second read (op 3, a stored 0): it counts as well
let tr2 = -1
meas tran tr2 when v(pre_c)=$&vh fall=4
let tq2 = tr2 + 26e-9
if ( tr2 < 0 ) | ( tq2 > tend )
  echo "wake: the read of 0 never ran"
  let berr = berr + 1
else
  let qk2 = -1
  meas tran qk2 find v(dout_q) at=$&tq2
  if qk2 < 0
    echo "wake: DOUT_Q not measured in the read of 0"
    quit 1
  end
  if qk2 > vh
    echo "wake: DOUT_Q is 1 after the read of 0 (wrong bit)"
    let berr = berr + 1
  end
end

* vpsg against its target at the first psg edge
let tp1 = -1
meas tran tp1 when v(psg_c)=$&vh rise=1
let verr = -1
if tp1 > 0
  let vp1 = -1
  let vt1 = -1
  meas tran vp1 find v(xcol.vpsg) at=$&tp1
  meas tran vt1 find v(gqr) at=$&tp1
  if ( vp1 > 0 ) & ( vt1 > 0 )
    let verr = abs(vp1 - vt1)*1e3
  end
end
if verr < 0
  echo "wake: the vpsg error at the first psg edge was not measured"
  quit 1
end

let tgenn = (tgen - tpd)*1e9
let tvokn = (tvok - tpd)*1e9
let trdyn = (trdy - tpd)*1e9
let twn = (tw - tpd)*1e9
echo "t_gen_ns = $&tgenn"
echo "t_vppok_ns = $&tvokn"
echo "t_rdy_ns = $&trdyn"
echo "t_write_ns = $&twn"
echo "vpp_v = $&vppv"
echo "vblp_v = $&vblpv"
echo "vpsg_v = $&vpsgv"
echo "v1_write_v = $&v1w"
echo "vpsg_err_mv = $&verr"
echo "bit_errors = $&berr"
if berr > 0
  echo "wake: the read returned the wrong bit"
  quit 1
end
if nfail > 0
  echo "wake: $&nfail check(s) failed"
  quit 1
end
let twake = (tdo - tpd)*1e9
echo "t_wake_ns = $&twake"
.endc
.end
