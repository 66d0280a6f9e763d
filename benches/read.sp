taygeta-sense read: the slice with its sequencer writes and reads the critical cell
* The whole schematic slice (cells/column.spice) with the sequencer through
* d_cosim (benches/seq.inc; `make seq-lib` first). CLK 250 MHz. The internal
* rails start at their regulated levels (VPP, VBLP, VPSG), since `wake` covers
* the start from zero; the sequencer still goes through its wake order.
* REQ is held high until the pattern ends, so operations follow one another
* as RDY allows (one every 36 ns while it stays up):
*   op 0 write 1, op 1 read, op 2 read, op 3 write 0, op 4 read, op 5 read.
* Each write is followed by two reads, so a checked read also depends on the
* restore of the read before it (second review, case 3). The lumped rows hold
* the data that opposes a read of 1 on BL (cells/column.spice).
*
* Figures (signed so that the right polarity is positive; the worst read):
*   bit_errors   wrong dout_q after the four reads, plus missing operations
*   dvsa0_mv dvsa1_mv  SA-node differential at the SAE edge (SAE at VDD/2)
*   dvbl0_mv dvbl1_mv  bitline differential as the PSG command rises
*   t_access_ns  WL command (VDD/2) to DOUT at VDD/2 on a read of 1, or to the
*                low SA node at VDD/2 on a read of 0 (DOUT does not move then)
*   v1_loss_mv   VDD less the storage node 1 ns after the wordline has fallen
*                (VDD/2 on the line), after the write of 1 and after each read of it
*   v0_rise_mv   the storage node at the same point after the write of 0 and its reads
*   energy_pj    all charge from VDD over the four reads, times VDD, over four
*   vsa_boost_v  the boosted SA level as PSG rises (lowest)
*   vpsg_droop_mv  VPSG before the PSG edge less its lowest value in the pulse (R6)
*   t_psg_sae_ns   PSG line at VDD/2 falling to SAE at VDD/2 rising (R9; > 0)
*   boost_inv_c3_mv, boost_inv_c4_mv  SA less BST less the boost capacitor's
*                threshold at PSG rise and just before PSG falls, for a read of
*                0 (second review, case 1: > 0 is inverted, < 0 is depleted)
*   vpp_v        VPP as the first operation starts

.include benches/seq.inc
.include cells/column.spice

.param tck=4n
Vdd  vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 2n 100p 100p 1.9n {tck})
* PD falls at 10 ns: the sequencer leaves power-down, RDY rises 100 periods later.
Vpd  pd  0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

* ---- the pattern: a one-hot chain stepped by each rise of PRE (the wake, then
* the end of each operation). WE and DIN are taken with REQ on the edge that
* starts an operation and DIN drives the column write through c4..c6, so both
* change only as PRE rises, between operations. State k holds operation k's
* WE and DIN; state 6 drops REQ. Bench logic, 100 ps on every bridge.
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
azero s_in pat_zero
* s0 is the state before the wake; operation k runs in state k+1
awe [s1 s4] we_d pat_or
adin [s1 s2 s3] din_d pat_or
areq s7 req_d pat_inv
apat [we_d din_d req_d] [we din req] pat_dac
.model pat_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model pat_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model pat_ff1 d_dff ic=1 clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p
.model pat_ff0 d_dff ic=0 clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p
.model pat_or d_or rise_delay=100p fall_delay=100p
.model pat_inv d_inverter rise_delay=100p fall_delay=100p
.model pat_zero d_pulldown

Xseq clk pd req we din vpp_ok dout rdy dout_q pump_en gen_en gen_fast pre_c res_c bst_c wl_c psg_c
+ sae_c sap_c we_c pd_int gclk seqd
Xcol gclk pd_int pump_en gen_en gen_fast pre_c res_c bst_c wl_c psg_c sae_c sap_c we_c din dout vpp_ok
+ vdd 0 column

* Replica of the boost capacitor (W/L as in bctp) as a diode at 10 nA*W/L, source
* at the BST high level (VDD/2), body at 0: its gate-source voltage is the boost
* capacitor's inversion threshold at that body bias.
Vbrep brep 0 {vdd/2}
Ibrep 0 grep {10n*4/2}
Xbrep grep grep brep 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2

.ic v(xcol.vpp)={vdd+2.0} v(xcol.vblp)={vdd/2} v(xcol.vpsg)={vdd/2+1.3}
+ v(xcol.xcore.xcell.sn)=0

.options method=gear
.save v(vdd) i(vdd) v(xcol.vblp) v(xcol.res) v(pre_c) v(wl_c) v(psg_c) v(dout) v(dout_q) v(rdy)
+ v(xcol.bl) v(xcol.blb) v(xcol.xcore.sa) v(xcol.xcore.sab) v(xcol.bst) v(xcol.psg) v(xcol.sae)
+ v(xcol.wl) v(xcol.vpp) v(xcol.vpsg) v(xcol.xcore.xcell.sn) v(grep) v(brep)

.control
set num_threads=1
tran 20p 840n
* A failed meas keeps a vector's old value: each measure is preset to -1 (a
* time or level it can never take here) and checked.
let nfail = 0
let vd = v(vdd)[0]
let vh = vd/2
let tk = 36e-9
let dbl = v(xcol.bl) - v(xcol.blb)
let dsa = v(xcol.xcore.sa) - v(xcol.xcore.sab)
let vinv = v(xcol.xcore.sa) - v(xcol.bst) - (v(grep) - v(brep))

* ---- the operations' start times: PRE falls on the edge that starts each
let ts = -1
meas tran ts when v(pre_c)=$&vh fall=1
if ts < 0
  echo "read: no operation started"
  quit 1
end
let seqerr = 0
let tstart = vector(7)
foreach k 1 2 3 4 5 6
  let tsk = -1
  let tek = -1
  meas tran tsk when v(pre_c)=$&vh fall=$k
  meas tran tek when v(pre_c)=$&vh rise=1 td=$&tsk
  if ( tsk < 0 ) | ( abs(tek - tsk - 32e-9) > 0.5e-9 )
    let seqerr = seqerr + 1
  end
  let tstart[$k] = tsk
end
let vppv = -1
meas tran vppv find v(xcol.vpp) at=$&ts

* ---- the reads: ops 1 and 2 hold a 1, ops 4 and 5 a 0
let berr = 0
let dvsa1 = 1e3
let dvsa0 = 1e3
let dvbl1 = 1e3
let dvbl0 = 1e3
let tacc = 0
let vboost = 1e3
let droop = 0
let gap = 1e3
let ereads = 0
let inv3 = -1e3
let inv4 = 1e3
foreach k 1 2 4 5
  let t0 = tstart[$k + 1]
  let bit = 1
  let s = 1
  if $k > 3
    let bit = 0
    let s = -1
  end
  let twl = -1
  let tpsg = -1
  let tpsgf = -1
  let tsae = -1
  let tdo = -1
  let tw = t0 + 1e-9
  meas tran twl when v(wl_c)=$&vh rise=1 td=$&tw
  let tw = t0 + 2e-9
  meas tran tpsg when v(psg_c)=$&vh rise=1 td=$&tw
  meas tran tpsgf when v(xcol.psg)=$&vh fall=1 td=$&tpsg
  meas tran tsae when v(xcol.sae)=$&vh rise=1 td=$&tpsg
  if bit = 1
    meas tran tdo when v(dout)=$&vh rise=1 td=$&twl
  else
    meas tran tdo when v(xcol.xcore.sa)=$&vh fall=1 td=$&twl
  end
  if ( twl < 0 ) | ( tpsg < 0 ) | ( tpsgf < 0 ) | ( tsae < 0 )
    echo "read: op $k has no WL, PSG or SAE edge"
    let nfail = nfail + 1
  end
  if tdo < 0
    echo "read: op $k: data never valid"
    let berr = berr + 1
    let tdo = t0 + tk
  end
  meas tran dsak find dsa at=$&tsae
  meas tran dblk find dbl at=$&tpsg
  meas tran vsak find v(xcol.xcore.sa) at=$&tpsg
  meas tran vpsg0 find v(xcol.vpsg) at=$&tpsg
  meas tran vpsgm min v(xcol.vpsg) from=$&tpsg to=$&tpsgf
  let tq = t0 + 22e-9
  meas tran qk find v(dout_q) at=$&tq
  let qbit = 0
  if qk > vh
    let qbit = 1
  end
  if qbit <> bit
    let berr = berr + 1
  end
  let dsam = s*dsak*1e3
  let dblm = s*dblk*1e3
  if bit = 1
    if dsam < dvsa1
      let dvsa1 = dsam
    end
    if dblm < dvbl1
      let dvbl1 = dblm
    end
  else
    if dsam < dvsa0
      let dvsa0 = dsam
    end
    if dblm < dvbl0
      let dvbl0 = dblm
    end
  end
  if (tdo - twl)*1e9 > tacc
    let tacc = (tdo - twl)*1e9
  end
  if vsak < vboost
    let vboost = vsak
  end
  if (vpsg0 - vpsgm)*1e3 > droop
    let droop = (vpsg0 - vpsgm)*1e3
  end
  if (tsae - tpsgf)*1e9 < gap
    let gap = (tsae - tpsgf)*1e9
  end
  let te = t0 + tk
  meas tran qread integ i(vdd) from=$&t0 to=$&te
  let ereads = ereads - qread*vd
  if $k = 4
    meas tran inv3 find vinv at=$&tpsg
    let tc4 = tpsgf - 0.3e-9
    meas tran inv4 find vinv at=$&tc4
  end
end

* ---- stored levels 1 ns after the wordline line has fallen through VDD/2
let v1loss = 0
let v0rise = 0
foreach k 0 1 2 3 4 5
  let t0 = tstart[$k + 1]
  let twf = -1
  meas tran twf when v(xcol.wl)=$&vh fall=1 td=$&t0
  if twf < 0
    echo "read: op $k: the wordline never fell"
    let nfail = nfail + 1
  end
  let tsn = twf + 1e-9
  meas tran vsn find v(xcol.xcore.xcell.sn) at=$&tsn
  if $k < 3
    if (vd - vsn)*1e3 > v1loss
      let v1loss = (vd - vsn)*1e3
    end
  else
    if vsn*1e3 > v0rise
      let v0rise = vsn*1e3
    end
  end
end

if nfail > 0
  echo "read: $&nfail measure(s) failed"
  quit 1
end
let bit_errors = berr + seqerr
let energy = ereads/4*1e12
let inv3m = inv3*1e3
let inv4m = inv4*1e3
echo "dvbl1_mv = $&dvbl1"
echo "dvbl0_mv = $&dvbl0"
echo "vsa_boost_v = $&vboost"
echo "vpsg_droop_mv = $&droop"
echo "t_psg_sae_ns = $&gap"
echo "boost_inv_c3_mv = $&inv3m"
echo "boost_inv_c4_mv = $&inv4m"
echo "vpp_v = $&vppv"
echo "v0_rise_mv = $&v0rise"
echo "sequence_errors = $&seqerr"
echo "dvsa0_mv = $&dvsa0"
echo "dvsa1_mv = $&dvsa1"
echo "t_access_ns = $&tacc"
echo "v1_loss_mv = $&v1loss"
echo "energy_pj = $&energy"
echo "bit_errors = $&bit_errors"
.endc
.end
