taygeta-sense core: the sense core alone writes and reads its cell on ideal drives and rails
* the core (critical cell on bl, bctp, latch and column write) with ideal pulses at clk = 4 ns and
* rails that follow the corner: vblp = vdd/2, vpp = vdd + 2.1 v, vpsg = vblp + v_gs of a replica
* of q at iqref (the generator's target). bst swings 0 to vblp, res 0 to vdd. bitline loads: the
* other 127 rows' junctions and the wire, 120 ff lumped on each line.
* op k (0..5) starts at 8 + 36k ns: c0 pre falls, c1 bst rises, c2 wl rises, c3 psg for 4 ns,
* c4 sae 0.75 ns after psg falls (we and din on a write), c5 res and sap, c7 wl and bst fall,
* then sae, sap, res and we fall and pre rises. op 0 writes 1, ops 1 and 2 read, op 3 writes 0,
* ops 4 and 5 read.
*
* figures (the worst over the four reads)
*   bit_errors      dout wrong at the capture edge (end of c5)
*   dvsa0_mv dvsa1_mv  sa-node differential at sae, signed: > 0 the right polarity
*   sa_signal_mv    the lower of the two
*   sa_boost_mv     the lower sa node as psg rises, less vdd
*   m_inv_mv m_sat_mv m_dep_mv  the letter's window as in the read bench: inverted as psg rises,
*                   q saturated through the pulse, the lower node depleted as psg leaves vpsg
*   v1_restore_mv   vdd less the storage node 1 ns after wl falls, after each read of 1
*   v0_restore_mv   the storage node then, after each read of 0
.param iqref=15u tr=150p vpp={vdd+2.1}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vblp vblp 0 {vdd/2}
Vpd pd 0 0
Vpre pre 0 pulse({vpp} 0 8n {tr} {tr} {32.2n-tr} 36n)
Vbst bst 0 pulse(0 {vdd/2} 12n {tr} {tr} {24n-tr} 36n)
Vwl wl 0 pulse(0 {vpp} 16n {tr} {tr} {20n-tr} 36n)
Vsae sae 0 pulse(0 {vdd} 24.75n {tr} {tr} {15.25n-tr} 36n)
Vres res 0 pulse(0 {vdd} 28n {tr} {tr} {12n-tr} 36n)
Vsap sap 0 pulse(0 {vdd} 28n {tr} {tr} {12n-tr} 36n)
Vwe we 0 pwl(0 0 24n 0 24.15n {vdd} 40n {vdd} 40.15n 0 132n 0 132.15n {vdd} 148n {vdd} 148.15n 0)
* din changes in the idle period after the write, while pre holds the sa nodes
Vdin din 0 pwl(0 {vdd} 42n {vdd} 42.15n 0)
* psg: a 0..1 pulse scaled onto the replica rail
Vpsgp psgp 0 pulse(0 1 20n {tr} {tr} {4n-tr} 36n)
Iqr 0 gqr {iqref}
Xqr gqr gqr vblp 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3
Bpsg psg 0 v = v(gqr)*v(psgp)
Xcore bl blb wl pre res psg bst sae sap we din pd dout vblp vdd vss core
Cbl bl 0 120f
Cblb blb 0 120f
Cdout dout 0 5f
* thresholds at 100 na*w/l: the boost capacitor (w=4 l=2) with its source at vblp, bst's high
* level, and q (w=4.2 l=1.3) with its source at vblp
Ibc 0 gbc {100n*4/2}
Xbc gbc gbc vblp 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Iqt 0 gqt {100n*4.2/1.3}
Xqt gqt gqt vblp 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3
.ic v(xcore.xcell.sn)=0
.options method=gear
.save v(vdd) v(vblp) v(bl) v(blb) v(xcore.sa) v(xcore.sab) v(dout) v(xcore.xcell.sn) v(bst) v(psg)
+ v(gqr) v(gbc) v(gqt)
.control
set num_threads=1
tran 10p 224n
let nfail = 0
let vd = v(vdd)[0]
let minsa = (v(xcore.sa) + v(xcore.sab) - abs(v(xcore.sa) - v(xcore.sab)))/2
let dsa = v(xcore.sa) - v(xcore.sab)
let ninv = minsa - v(bst) - (v(gbc) - v(vblp))
let nsat = minsa - v(psg) + v(gqt) - v(vblp)
let berr = 0
let dvsa0 = 1e4
let dvsa1 = 1e4
let boost = 1e4
let minv = 1e4
let msat = 1e4
let mdep = 1e4
let r1 = -1e4
let r0 = -1e4
foreach k 1 2 4 5
  let t0 = (8 + 36*$k)*1e-9
  let bit = 1
  let s = 1
  if $k > 3
    let bit = 0
    let s = -1
  end
  * psg at 90 % of its rail (rise) and 50 mv below it (fall); sae at 24.75 ns; dout at 27.9 ns;
  * the storage node 1 ns after wl has fallen
  let ta = t0 + 12e-9 + 0.9*150e-12
  let tb = t0 + 16e-9 + 150e-12*0.05/2.2
  let tp = t0 + 12e-9
  let ts = t0 + 16.75e-9
  let tq = t0 + 23.9e-9
  let tn = t0 + 29.15e-9
  let vp = -1e4
  let vs = -1e4
  let mi = -1e4
  let ms = -1e4
  let md = -1e4
  let dq = -1e4
  let sn = -1e4
  meas tran vp find minsa at=$&tp
  meas tran mi find ninv at=$&tp
  meas tran ms min nsat from=$&ta to=$&tb
  meas tran md find ninv at=$&tb
  meas tran vs find dsa at=$&ts
  meas tran dq find v(dout) at=$&tq
  meas tran sn find v(xcore.xcell.sn) at=$&tn
  if ( vp < -1e3 ) | ( vs < -1e3 ) | ( mi < -1e3 ) | ( ms < -1e3 ) | ( md < -1e3 ) | ( dq < -1e3 ) | ( sn < -1e3 )
    echo "core: op $k: a measure failed"
    let nfail = nfail + 1
  end
  let q = 0
  if dq > vd/2
    let q = 1
  end
  if q <> bit
    let berr = berr + 1
  end
  if bit = 1
    if s*vs*1e3 < dvsa1
      let dvsa1 = s*vs*1e3
    end
    if (vd - sn)*1e3 > r1
      let r1 = (vd - sn)*1e3
    end
  else
    if s*vs*1e3 < dvsa0
      let dvsa0 = s*vs*1e3
    end
    if sn*1e3 > r0
      let r0 = sn*1e3
    end
  end
  if (vp - vd)*1e3 < boost
    let boost = (vp - vd)*1e3
  end
  if mi*1e3 < minv
    let minv = mi*1e3
  end
  if ms*1e3 < msat
    let msat = ms*1e3
  end
  if -md*1e3 < mdep
    let mdep = -md*1e3
  end
end
echo "bit_errors = $&berr"
let sig = dvsa0
if dvsa1 < sig
  let sig = dvsa1
end
echo "sa_signal_mv = $&sig"
echo "dvsa0_mv = $&dvsa0"
echo "dvsa1_mv = $&dvsa1"
echo "sa_boost_mv = $&boost"
echo "m_inv_mv = $&minv"
echo "m_sat_mv = $&msat"
echo "m_dep_mv = $&mdep"
echo "v1_restore_mv = $&r1"
echo "v0_restore_mv = $&r0"
if nfail > 0
  quit 1
end
.endc
.end
