taygeta-sense burst: a written 1 read back-to-back 48 times, with REQ held high
* The whole slice (benches/slice.inc) with the sequencer through d_cosim (`make seq-lib` first),
* CLK 250 MHz. VPP, VBLP and VPSG start at their regulated levels, as in the read's pattern
* (benches/readpat.inc); the sequencer runs its wake order, and REQ is high from the start, so the
* operations follow one another as RDY allows (one every 36 ns): op 0 writes 1 into the critical
* cell, ops 1 to 48 read it. Every PSG and BST edge draws on VPSG and VBLP, so this is where their
* levels under a packet buffer's burst show in the stored 1's signal. The run stops 40 ns after
* REQ has fallen (the pattern is over), or at 3.3 us.
*
* Figures (the signal signed so that the right polarity is positive):
*   dvsa1_mv        V_SA - V_/SA at the SAE edge, the lowest over the 48 reads
*   dvsa1_first_mv  the same at the first read; dvsa1_last_mv at the 48th
*   vpsg_low_mv     (VBLP + V_GS of a replica of Q at iqref) less VPSG as PSG rises, the largest
*                   over the reads (positive: VPSG below its target)
*   vblp_low_mv     VDD/2 less VBLP as each read starts, the largest over the reads
*   nreads          reads that ran
*   bit_errors      wrong DOUT_Q as a read ends (PRE rising), a read with no SAE edge, or a read
*                   not run
* The deck exits non-zero (quit 1) on a wrong bit, a read that gave no signal, or a measure that
* failed.

.include benches/slice.inc

.param tck=4n iqref=15u
Vdd  vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 2n 100p 100p 1.9n {tck})
Vpd  pd  0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

* the pattern, stepped by each rise of PRE (the wake edge, then the end of each operation): WE is
* high in state 1 (op 0) alone, DIN is 1 throughout. A six-stage ripple counter of those rises
* drops REQ at its 50th (110010: q5, q4 and q1 high, first reached there), after op 48.
* 100 ps on every bridge
apre [pre_c] [pre_d] pat_adc
as0 s_in pre_d NULL NULL s0 NULL pat_ff1
as1 s0 pre_d NULL NULL s1 NULL pat_ff0
azero s_in pat_zero
aone one pat_one
ac0 one pre_d NULL NULL q0 nq0 pat_tff
ac1 one nq0 NULL NULL q1 nq1 pat_tff
ac2 one nq1 NULL NULL q2 nq2 pat_tff
ac3 one nq2 NULL NULL q3 nq3 pat_tff
ac4 one nq3 NULL NULL q4 nq4 pat_tff
ac5 one nq4 NULL NULL q5 nq5 pat_tff
adone [q1 q4 q5] req_d pat_nand
abuf s1 we_d pat_buf
abone one din_d pat_buf
aend req_d end_d pat_late
apat [we_d din_d req_d end_d] [we din req run] pat_dac
.model pat_tff d_tff ic=0 clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p
.model pat_late d_buffer rise_delay=100p fall_delay=40n

.ic v(xcol.vpp)={vdd+2.0} v(vblp)={vdd/2} v(xcol.vpsg)={vdd/2+1.3}
+ v(xcore.xcell.sn)=0

* replica of q (w=4.2 l=1.3) at iqref, source at vblp through an ideal buffer: the vpsg target
Eblp blpc 0 vblp 0 1
Iqr 0 gqr {iqref}
Xqr gqr gqr blpc 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3

.options method=gear
.save v(vdd) v(clk) v(req) v(run) v(pre_c) v(psg_c) v(dout) v(dout_q) v(sae) v(vblp)
+ v(xcol.vpsg) v(gqr) v(xcore.sa) v(xcore.sab) v(xcore.xcell.sn)

.control
set num_threads=1
* step control as the read's: trtol stays at the 1 that the xspice parts set (spice's own 7 moved
* the read's signal figures), and tstep does not cap the step below 200 ps (doc/benches.rst)
stop when v(run) < 0.1
tran 200p 3300n
* a failed meas keeps a vector's old value: each is preset to a value it cannot take and checked
let vd = v(vdd)[0]
let vh = vd/2
let tend = time[length(time) - 1]
let dsa = v(xcore.sa) - v(xcore.sab)
let vperr = v(gqr) - v(xcol.vpsg)

* the operations: PRE falls on the first edge of each and rises as it ends
let tstart = vector(49)
let tstop = vector(49)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48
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
if tstart[0] < 0
  echo "burst: the write never started"
  quit 1
end

* the reads: the SA-node signal at the SAE edge, DOUT_Q as the operation ends
let berr = 0
let nread = 0
let dvsa1 = 1e4
let dfirst = 1e4
let dlast = 1e4
let vplow = -1e4
let vblow = -1e4
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48
  let t0 = tstart[$k]
  let t1 = tstop[$k]
  if ( t0 < 0 ) | ( t1 < 0 ) | ( t1 > tend )
    echo "burst: read op $k did not run"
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
      echo "burst: read op $k has no PSG or SAE edge"
      let berr = berr + 1
    else
      let nread = nread + 1
      let dsak = 1e4
      let vpk = 1e4
      let vbk = -1
      let qk = -1
      meas tran dsak find dsa at=$&tsae
      meas tran vpk find vperr at=$&tpsg
      meas tran vbk find v(vblp) at=$&t0
      meas tran qk find v(dout_q) at=$&t1
      if ( abs(dsak) > 1e3 ) | ( abs(vpk) > 1e3 ) | ( vbk < 0 ) | ( qk < -0.5 )
        echo "burst: read op $k: a level measure failed"
        quit 1
      end
      if qk < vh
        echo "burst: read op $k returned 0"
        let berr = berr + 1
      end
      let dsam = dsak*1e3
      let vpm = vpk*1e3
      let vbm = (vh - vbk)*1e3
      if dsam < dvsa1
        let dvsa1 = dsam
      end
      if $k = 1
        let dfirst = dsam
      end
      if $k = 48
        let dlast = dsam
      end
      if vpm > vplow
        let vplow = vpm
      end
      if vbm > vblow
        let vblow = vbm
      end
      echo "burst: read op $k: dvsa $&dsam mV, vpsg below target $&vpm mV, vblp below vdd/2 $&vbm mV"
    end
  end
end
echo "nreads = $&nread"
echo "bit_errors = $&berr"
* the signal figures only when all 48 reads gave one
if nread < 48
  echo "burst: $&nread of 48 reads gave a signal"
  quit 1
end
echo "dvsa1_first_mv = $&dfirst"
echo "dvsa1_last_mv = $&dlast"
echo "vpsg_low_mv = $&vplow"
echo "vblp_low_mv = $&vblow"
echo "dvsa1_mv = $&dvsa1"
if berr > 0
  echo "burst: a read returned the wrong bit"
  quit 1
end
.endc
.end
