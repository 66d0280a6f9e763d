taygeta-sense rows: reads that alternate between two rows of the same bitline
* The slice of benches/slice.inc (the sequencer through d_cosim, `make seq-lib` first; the column's
* periphery; the sense core) with a second row on BL: a cell1t1c, row B, on a wordline driver of
* WL's sizes on the column's VPP. The SoC selects the row: its decode (a kit and2_1 a row, on the
* sequencer's supply) gates the sequencer's WL command into the row's driver; row A is the critical
* cell of the core. Row B's junction adds to the 63 lumped rows on BL (one 0.42 um access device).
* CLK 250 MHz. Start: the operating point of the slice with PD high and CLK at 0, as wakedc.sp's
* (a power-down long enough for every node to settle), both storage nodes at 0. PD falls at 10 ns
* and the sequencer runs its wake order; REQ is high from the start, so the first operation starts
* on the first edge with RDY high and the others follow one another as RDY allows (one every 36 ns):
*   op 0 W1 A, op 1 W0 B, op 2 R B, op 3 R A, op 4 R B, op 5 R A, op 6 W1 A, op 7 R A
* A read of A's 1 right after a read of B's 0 (ops 3, 5) starts from the SA nodes that the read of
* the 0 left (SA low), and a read of B's 0 after a read of A's 1 (op 4) from the opposite ones:
* whatever the one idle period of precharge leaves of them adds to the next read's signal.
* The run stops 40 ns after REQ has fallen (the pattern is over), or at 2.5 us.
*
* Figures (the signal signed so that the right polarity is positive):
*   dvsa1_mv        V_SA - V_/SA at the SAE edge, the lower of the two reads of A's 1 that follow a
*                   read of B's 0 (ops 3, 5)
*   dvsa1_w_mv      the same for the read of A's 1 after its write (op 7)
*   dvsa0_mv        V_/SA - V_SA at the SAE edge, the lower of the two reads of B's 0 (ops 2, 4)
*   sa_residue_mv   |V_SA - V_/SA| as PRE falls, the largest over the operations after the first:
*                   what the precharge left of the operation before
*   bit_errors      wrong DOUT_Q as a read ends (PRE rising), a read with no PSG or SAE edge, or an
*                   operation not run
* The deck exits non-zero (quit 1) on a measure that failed or when not every read gave a signal.

.include benches/seq.inc
.include cells/column.spice
.include benches/pat.inc

.param tck=4n
Vdd  vdd 0 {vdd}
Vdds vdds 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 2n 100p 100p 1.9n {tck})
Vpd  pd  0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

* the slice, as benches/slice.inc places it, but for the WL command: the sequencer's wl_c goes
* through the SoC's row decode to row A's driver (the column's) and to row B's
Xseq clk pd req we din vpp_ok dout rdy dout_q pump_en gen_en gen_fast pre_c res_c bst_c wl_c psg_c
+ sae_c sap_c we_c pd_int gclk vdds seqp
Xcol gclk pd_int pump_en gen_en gen_fast pre_c res_c bst_c wla_c psg_c sae_c sap_c we_c vpp_ok
+ bl blb wl pre res psg bst sae sap wecol vblp vdd 0 column
Xcore bl blb wl pre res psg bst sae sap wecol din pd_int dout vblp vdd 0 core
Xsa wl_c sela 0 0 vdds vdds wla_c sky130_fd_sc_hd__and2_1
Xsb wl_c selb 0 0 vdds vdds wlb_c sky130_fd_sc_hd__and2_1
* row B: its driver as the column's WL driver (cells/column.spice), on the column's own VPP
Xdwlb wlb_c pd_int wlb xcol.vpp vdd 0 wldrv wpo=1 wno=1.5 wnu=0.7 wpg=0.5 wng=0.7
Xcellb bl wlb 0 0 cell1t1c

* a one-hot chain stepped by each rise of PRE (the wake, then the end of each operation); WE, DIN
* and the row selects change only then, between operations. State k holds operation k-1's; state 9
* drops REQ. 100 ps on every bridge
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
azero s_in pat_zero
awe [s1 s2 s7] we_d pat_or
adin [s1 s7] din_d pat_or
asela [s1 s4 s6 s7 s8] sela_d pat_or
aselb [s2 s3 s5] selb_d pat_or
areq s9 req_d pat_inv
aend req_d end_d pat_late
apat [we_d din_d req_d end_d sela_d selb_d] [we din req run sela selb] pat_dac
.model pat_late d_buffer rise_delay=100p fall_delay=40n

* both storage nodes start at 0; every other node at the power-down operating point
.ic v(xcore.xcell.sn)=0 v(xcellb.sn)=0

.options method=gear
.save v(vdd) v(clk) v(req) v(run) v(pre_c) v(psg_c) v(dout) v(dout_q) v(sae) v(pre)
+ v(wl) v(wlb) v(bl) v(blb) v(xcore.sa) v(xcore.sab) v(xcore.xcell.sn) v(xcellb.sn) v(xcol.vpp)

.control
set num_threads=1
* step control as the read's: trtol stays at the 1 that the xspice parts set, and tstep does not
* cap the step below 200 ps (doc/benches.rst)
stop when v(run) < 0.1
tran 200p 2500n
* a failed meas keeps a vector's old value: each is preset to a value it cannot take and checked
let vd = v(vdd)[0]
let vh = vd/2
let tend = time[length(time) - 1]
let dsa = v(xcore.sa) - v(xcore.sab)

* the operations: PRE falls on the first edge of each and rises as it ends
let tstart = vector(8)
let tstop = vector(8)
foreach k 0 1 2 3 4 5 6 7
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
  echo "rows: the first write never started"
  quit 1
end

let berr = 0
let nread = 0
let resid = -1
foreach k 1 2 3 4 5 6 7
  let t0 = tstart[$k]
  let t1 = tstop[$k]
  if ( t0 < 0 ) | ( t1 < 0 ) | ( t1 > tend )
    echo "rows: op $k did not run"
    let berr = berr + 1
  else
    let rk = 1e4
    meas tran rk find dsa at=$&t0
    if abs(rk) > 1e3
      echo "rows: op $k: the residue measure failed"
      quit 1
    end
    if abs(rk)*1e3 > resid
      let resid = abs(rk)*1e3
    end
    echo "rows: op $k: V_SA - V_/SA as PRE falls $&rk V"
  end
end

* the reads: ops 2 and 4 read B's 0, ops 3, 5 and 7 A's 1
let dvsa1 = 1e4
let dvsa1w = 1e4
let dvsa0 = 1e4
foreach k 2 3 4 5 7
  let t0 = tstart[$k]
  let t1 = tstop[$k]
  let bit = 1
  let s = 1
  if ( $k = 2 ) | ( $k = 4 )
    let bit = 0
    let s = -1
  end
  if ( t0 > 0 ) & ( t1 > 0 ) & ( t1 < tend )
    let tpsg = -1
    let tsae = -1
    let tt = t0 + 2e-9
    meas tran tpsg when v(psg_c)=$&vh rise=1 td=$&tt
    if tpsg > 0
      meas tran tsae when v(sae)=$&vh rise=1 td=$&tpsg
    end
    if ( tpsg < 0 ) | ( tsae < 0 ) | ( tsae > t1 )
      echo "rows: read op $k has no PSG or SAE edge"
      let berr = berr + 1
    else
      let nread = nread + 1
      let dsak = 1e4
      let qk = -1
      meas tran dsak find dsa at=$&tsae
      meas tran qk find v(dout_q) at=$&t1
      if ( abs(dsak) > 1e3 ) | ( qk < -0.5 )
        echo "rows: read op $k: a level measure failed"
        quit 1
      end
      let qbit = 0
      if qk > vh
        let qbit = 1
      end
      if qbit <> bit
        echo "rows: read op $k returned the wrong bit"
        let berr = berr + 1
      end
      let dsam = s*dsak*1e3
      if bit = 0
        if dsam < dvsa0
          let dvsa0 = dsam
        end
      else
        if $k = 7
          let dvsa1w = dsam
        else
          if dsam < dvsa1
            let dvsa1 = dsam
          end
        end
      end
      echo "rows: read op $k: dvsa $&dsam mV, DOUT_Q $&qbit"
    end
  end
end
echo "nreads = $&nread"
echo "bit_errors = $&berr"
echo "sa_residue_mv = $&resid"
* the signal figures only when all five reads gave one
if nread < 5
  echo "rows: $&nread of 5 reads gave a signal"
  quit 1
end
echo "dvsa0_mv = $&dvsa0"
echo "dvsa1_w_mv = $&dvsa1w"
echo "dvsa1_mv = $&dvsa1"
.endc
.end
