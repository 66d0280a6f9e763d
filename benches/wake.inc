* taygeta-sense: the wake and the first reads after it, shared by the wake decks (wake.sp from every
* internal rail at 0 V, wakedc.sp from the slice's power-down DC state). After benches/slice.inc;
* the deck gives the start state. CLK 250 MHz.
*
* PD falls at 10 ns. The sequencer then runs its wake order: the clock gate opens, the reset is
* released, GEN_EN, GEN_FAST, PUMP_EN and PRE rise together, and RDY rises once VPP_OK has been
* high for the settle count (doc/sequencer.rst). REQ is high from the start, so the first
* operation starts on the first edge with RDY high and the others follow one every 36 ns:
*   op 0 write 1, ops 1 and 2 read, op 3 write 0, ops 4 and 5 read, op 6 write 1, ops 7 to 13 read
* (W1 R R W0 R R W1 R, then six more reads). REQ falls as PRE rises after op 13. Every read after
* RDY counts: a wrong bit is a failure, never a later start (VPSG follows VPP and must have
* settled by RDY, R23). The transient stops as soon as REQ has fallen, or at 3 us if it never does.
*
* Figures:
*   t_wake_ns   PD falling through VDD/2 to DOUT rising through VDD/2 in op 1 (the first read's
*               data valid and correct). Limit 2000 ns.
*   bit_errors  wrong reads: DOUT_Q wrong as its operation ends (PRE rising, two periods after
*               the c6 capture edge), a read with no SAE edge, or a read not run
*   dvsa1_mv    V_SA - V_/SA at the SAE edge, the lowest over the nine reads of 1
*   dvsa0_mv    V_/SA - V_SA at the SAE edge, the lowest over the two reads of 0
*   vpsg_err_mv |VPSG - (VBLP + V_GS of a replica of Q at iqref)| at the first PSG edge
*   vpsg_low_mv (VBLP + V_GS of that replica) less VPSG, the largest at the PSG edges of the reads
*               of 1 (positive: VPSG below its target)
* Also printed, to show where the time goes (all from PD falling):
*   t_gen_ns    GEN_EN rising (wake order started)
*   t_vppok_ns  VPP_OK rising (first time); n_vppok its rising edges before RDY
*   t_rdy_ns    RDY rising (first time)
*   t_write_ns  PRE falling on the write's first edge
*   vpp_v vblp_v vpsg_v   the rails as the write starts
*   v1_write_v  the storage node 1 ns after the write's wordline has fallen
* The deck exits non-zero (quit 1) on a wrong bit or on any measure that fails.

.param tck=4n iqref=15u
Vdd  vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 2n 100p 100p 1.9n {tck})
* PD falls at 10 ns (inside a CLK low phase): the wake starts.
Vpd  pd  0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

* the pattern: one-hot chain stepped by each rise of PRE (the wake edge, then the end of each
* operation); operation k runs in state k+1. WE is high in the writes' states 1, 4 and 7; DIN is 0
* in states 4 to 6 (the write of 0 and its reads) and 1 elsewhere; state 15 drops REQ. WE and DIN
* change only as PRE rises, between operations. 100 ps on every bridge.
apre [pre_c] [pre_d] pat_adc
as0 s_in pre_d NULL NULL s0 NULL pat_ff1
as1 s0 pre_d NULL NULL s1 NULL pat_ff0
as2 s1 pre_d NULL NULL s2 NULL pat_ff0
as3 s2 pre_d NULL NULL s3 NULL pat_ff0
as4 s3 pre_d NULL NULL s4 NULL pat_ff0
as5 s4 pre_d NULL NULL s5 NULL pat_ff0
as6 s5 pre_d NULL NULL s6 NULL pat_ff0
as7 s6 pre_d NULL NULL s7 NULL pat_ff0
as8 s7 pre_d NULL NULL s8 NULL pat_ff0
as9 s8 pre_d NULL NULL s9 NULL pat_ff0
as10 s9 pre_d NULL NULL s10 NULL pat_ff0
as11 s10 pre_d NULL NULL s11 NULL pat_ff0
as12 s11 pre_d NULL NULL s12 NULL pat_ff0
as13 s12 pre_d NULL NULL s13 NULL pat_ff0
as14 s13 pre_d NULL NULL s14 NULL pat_ff0
as15 s14 pre_d NULL NULL s15 NULL pat_ff0
azero s_in pat_zero
awe [s1 s4 s7] we_d pat_or
adin0 [s4 s5 s6] din0_d pat_or
adin din0_d din_d pat_inv
areq s15 req_d pat_inv
apat [we_d din_d req_d] [we din req] pat_dac

* replica of q (w=4.2 l=1.3) at iqref, source at vblp through an ideal buffer: the vpsg target
Eblp blpc 0 vblp 0 1
Iqr 0 gqr {iqref}
Xqr gqr gqr blpc 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3

.options method=gear
.save v(vdd) v(pd) v(req) v(pre_c) v(wl_c) v(dout) v(dout_q) v(rdy) v(vpp_ok) v(gen_en)
+ v(gen_fast) v(wl) v(xcol.vpp) v(vblp) v(xcol.vpsg) v(xcore.xcell.sn) v(psg_c) v(gqr)
+ v(xcore.sa) v(xcore.sab) v(sae)

.control
set num_threads=1
* step control: spice's own trtol of 7 (the xspice parts would set 1), which halves the run;
* this deck's figures (times, error counts, stored levels) moved by 1.4 mv or less at tt, unlike
* the read's window margins; tstep does not cap the step below 200 ps (doc/benches.rst)
set xtrtol=7
* end the run once the last read is over (REQ falls as PRE rises after it)
stop when v(req) < 0.2
tran 200p 3000n
* A failed meas keeps a vector's old value: each measure is preset to -1 (a
* time or level it can never take here) and checked.
let nfail = 0
let vd = v(vdd)[0]
let vh = vd/2
let tend = time[length(time) - 1]
let tendn = tend*1e9
echo "wake: transient ended at $&tendn ns"
let dsa = v(xcore.sa) - v(xcore.sab)
let vperr = v(gqr) - v(xcol.vpsg)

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
* VPP_OK's rising edges before RDY (more than one: the detector released during the settle count)
let nvok = 0
foreach k 1 2 3 4 5 6 7 8
  let tvk = -1
  meas tran tvk when v(vpp_ok)=$&vh rise=$k
  if ( tvk > 0 ) & ( tvk < trdy )
    let nvok = nvok + 1
  end
end

* the operations: PRE falls on the first edge of each, rises as it ends
let tstart = vector(14)
let tstop = vector(14)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let tsk = -1
  let tek = -1
  let nk = $k + 1
  meas tran tsk when v(pre_c)=$&vh fall=$&nk
  if tsk > 0
    meas tran tek when v(pre_c)=$&vh rise=1 td=$&tsk
  end
  let tstart[$k] = tsk
  let tstop[$k] = tek
end
let tw = tstart[0]
if tw < 0
  echo "wake: the first write never started"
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

* the reads: the SA-node signal at the SAE edge, DOUT_Q as the operation ends
let berr = 0
let dvsa1 = 1e4
let dvsa0 = 1e4
let vplow = -1e4
let tdo = -1
foreach k 1 2 4 5 7 8 9 10 11 12 13
  let bit = 1
  if ( $k = 4 ) | ( $k = 5 )
    let bit = 0
  end
  let t0 = tstart[$k]
  let t1 = tstop[$k]
  if ( t0 < 0 ) | ( t1 < 0 ) | ( t1 > tend )
    echo "wake: read op $k did not run"
    let berr = berr + 1
  else
    let tpsg = -1
    let tsae = -1
    let tt = t0 + 2e-9
    meas tran tpsg when v(psg_c)=$&vh rise=1 td=$&tt
    if tpsg > 0
      meas tran tsae when v(sae)=$&vh rise=1 td=$&tpsg
    end
    if ( tpsg < 0 ) | ( tsae < 0 ) | ( tsae > t1 )
      echo "wake: read op $k has no PSG or SAE edge"
      let berr = berr + 1
    else
      let dsak = 1e4
      let vpk = 1e4
      let qk = -1
      meas tran dsak find dsa at=$&tsae
      meas tran vpk find vperr at=$&tpsg
      meas tran qk find v(dout_q) at=$&t1
      if ( abs(dsak) > 1e3 ) | ( abs(vpk) > 1e3 ) | ( qk < -0.5 )
        echo "wake: read op $k: a level measure failed"
        quit 1
      end
      let qbit = 0
      if qk > vh
        let qbit = 1
      end
      if qbit <> bit
        echo "wake: read op $k returned the wrong bit"
        let berr = berr + 1
      end
      let dsam = dsak*1e3
      if bit = 1
        if dsam < dvsa1
          let dvsa1 = dsam
        end
        if vpk*1e3 > vplow
          let vplow = vpk*1e3
        end
        * the first read: DOUT rising after its wordline command, for the wake time
        if $k = 1
          let twl = -1
          meas tran twl when v(wl_c)=$&vh rise=1 td=$&tt
          if twl > 0
            meas tran tdo when v(dout)=$&vh rise=1 td=$&twl
          end
        end
      else
        if -dsam < dvsa0
          let dvsa0 = -dsam
        end
      end
      echo "wake: read op $k: bit $&bit, dvsa $&dsam mV, vpsg below target $&vpk V"
    end
  end
end
if tdo < 0
  echo "wake: DOUT never rose in the first read (wrong bit)"
  let berr = berr + 1
end

* vpsg against its target at the first psg edge
let tp1 = -1
meas tran tp1 when v(psg_c)=$&vh rise=1
let verr = -1
if tp1 > 0
  let vpe = 1e4
  meas tran vpe find vperr at=$&tp1
  if abs(vpe) < 1e3
    let verr = abs(vpe)*1e3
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
echo "n_vppok = $&nvok"
echo "t_rdy_ns = $&trdyn"
echo "t_write_ns = $&twn"
echo "vpp_v = $&vppv"
echo "vblp_v = $&vblpv"
echo "vpsg_v = $&vpsgv"
echo "v1_write_v = $&v1w"
echo "vpsg_err_mv = $&verr"
echo "vpsg_low_mv = $&vplow"
echo "dvsa1_mv = $&dvsa1"
echo "dvsa0_mv = $&dvsa0"
echo "bit_errors = $&berr"
if berr > 0
  echo "wake: a read returned the wrong bit"
  quit 1
end
if nfail > 0
  echo "wake: $&nfail check(s) failed"
  quit 1
end
let twake = (tdo - tpd)*1e9
echo "t_wake_ns = $&twake"
.endc
