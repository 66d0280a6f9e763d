taygeta-sense offset: input-referred offset of the sense core on a bitline ramp
* the sense core alone (cells/core.spice), its critical cell's wordline at vss, each bitline
* with the column's lumped load (cells/column.spice: 63 or 64 off access devices, 85 ff of wire,
* 10 ff between bl and blb). pre and psg come through wldrv on vpp and vpsg, bst through bstdrv
* on vblp, sae through saegate, res and sap through coldrv on vdd, as in the column. vblp and
* vpsg come from vgen (en high, fast low, from its operating point); vpp is ideal at vdd + 2 v.
*
* one sense cycle a step, the read's own periods (4 ns), times from the fall of pre:
*   0      c0: pre falls, bl/blb float at vblp, sa/sab at vdd
*   4 ns   c1: bst rises
*   8 ns   c2: the test step, where wl would rise: two ideal sources step by +a/2 and -a/2
*          and couple through 5 ff each into bl and blb (the same load on both)
*   12 ns  c3: psg rises for tau = 4 ns
*   16 ns  c4: psg falls; sae once the psg line is low
*   20 ns  c5: res and sap rise, the restore (c5, c6)
*   28 ns  c7: bst falls while the latch holds
*   32 ns  sae, sap, res fall and pre rises: one idle period of precharge
* no phase is shortened: the offset takes in what the bitlines and the sa nodes do while they
* float, and what the restore leaves on vblp for the next cycle.
*
* the ramp: a first cycle at a = 1 v measures the coupling ratio r. a fresh run then holds a at
* -vspan/r for nwarm cycles (650 ns: vpsg settles from its idle level to its level under
* back-to-back reads, ~0.2 v lower) and steps it by dstep/r a cycle, so that the imposed differential climbs from -vspan towards
* +vspan in steps of dstep. each cycle measures what its step imposed: bl - blb just after the
* step less just before it, so the precharge release and the drift in c0, c1 stay part of the
* offset. the decision is dout = nor(sab, pd) read 0.2 ns before bst falls (end of c6), and
* counts only at a rail: below 0.2 vdd 0, above 0.8 vdd 1, else unresolved. dout must agree
* with the state that the restore has put on the bitlines (|bl - blb| > vdd/2 the other way
* is a misread). the run stops nconf cycles after the first 1.
*
* the bench fails if: the first cycle reads other than 0 or imposes more than -40 mv; a step
* exceeds 1 mv; no cycle reads 1 up to the end of the ramp; a 0 or an unresolved cycle follows
* the first 1 (a second flip); a 0 follows an unresolved cycle; more than two cycles are
* unresolved; dout misreads the latch; a measure fails.
*
* figures
*   vos_mv       the imposed differential v(bl) - v(blb) at the flip: the middle of the last
*                cycle that read 0 and the first that read 1, signed (positive: bl must be that
*                much above blb to read 1)
*   vos_res_mv   the differential between those two cycles (one step, or more with unresolved
*                cycles between them)
*   n_unresolved cycles with dout at no rail (all between those two)
*   n_late       cycles whose dout 0.1 ns before res and sap rise (the read's capture at c5)
*                was not yet on the rail of its decision
*   n_cycles     ramp cycles run
*   vblp_v vpsg_v the rails as pre falls in the ramp's first cycle, after the warm-up

.include cells/column.spice

.param tcyc=36n t0=10n tr=100p nwarm=18
.param tbst=4n tstp=8n tpsg=12n tsae=16n tres=20n tbsf=28n tend=32n
.csparam tcyc=tcyc t0=t0 tstp=tstp tres=tres tbsf=tbsf nwarm=nwarm

Vdd  vdd  0 {vdd}
Vvss vss  0 0
Vpp  vpp  0 {vdd+2.0}
Vpd  pd   0 0
Ven  en   0 {vdd}
Vfast fast 0 0
* critical cell's wordline held low; no write
Vwl  wl   0 0
Vdin din  0 0
Vwec we_c 0 0

* vdd-level commands as the sequencer gives them, one sense cycle each tcyc
Vprec pre_c 0 pulse({vdd} 0 {t0} {tr} {tr} {tend-tr} {tcyc})
Vbstc bst_c 0 pulse(0 {vdd} {t0+tbst} {tr} {tr} {tbsf-tbst-tr} {tcyc})
Vpsgc psg_c 0 pulse(0 {vdd} {t0+tpsg} {tr} {tr} {4n-tr} {tcyc})
Vsaec sae_c 0 pulse(0 {vdd} {t0+tsae} {tr} {tr} {tend-tsae-tr} {tcyc})
Vresc res_c 0 pulse(0 {vdd} {t0+tres} {tr} {tr} {tend-tres-tr} {tcyc})
Vsapc sap_c 0 pulse(0 {vdd} {t0+tres} {tr} {tr} {tend-tres-tr} {tcyc})

* rails, drivers and the core as in cells/column.spice
Xgen  en fast vblp vpsg vpp vdd vss vgen
Xdpre pre_c pd pre vpp  vdd vss wldrv
Xdpsg psg_c pd psg vpsg vdd vss wldrv
XdBST bst_c pd bst vblp vdd vss bstdrv
XdRES res_c pd res vdd  vdd vss coldrv
XdSAP sap_c pd sap vdd  vdd vss coldrv
XdWE  we_c  pd we  vdd  vdd vss coldrv
XdSAE sae_c psg pd sae vdd vss saegate
Xcore bl blb wl pre res psg bst sae sap we din pd dout vblp vdd vss core
Cdout dout 0 5f

* the other 127 rows and the bitline wire, as in cells/column.spice
XrBL  bl  vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=63
XrBLB blb vss vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=64
CwBL  bl  vss 85f
CwBLB blb vss 85f
CwBB  bl  blb 10f

* the test step: a unit pulse from c2 to 1 ns after pre rises, scaled by the amplitude of the
* cycle, a0 + da*k (k counts the ramp's cycles, after nwarm cycles at a0, and changes only while
* the pulse is 0); +a/2 couples into bl and -a/2 into blb
Va0  a0 0 1
Vda  da 0 0
Vstp stp 0 pulse(0 1 {t0+tstp} {tr} {tr} {tend-tstp+1n-tr} {tcyc})
Bsp sp 0 v = 0.5*(v(a0) + v(da)*max(0, floor((time - {t0})/{tcyc}) - {nwarm}))*v(stp)
Bsn sn 0 v = -0.5*(v(a0) + v(da)*max(0, floor((time - {t0})/{tcyc}) - {nwarm}))*v(stp)
Ccp sp bl 5f
Ccn sn blb 5f

.options method=gear
.save v(vdd) v(bl) v(blb) v(dout) v(vblp) v(vpsg)

.control
set num_threads=1
let ncyc = 87
let dstep = 0.96e-3
let nconf = 10
let vspan = dstep*(ncyc - 1)/2
let nfail = 0
* a failed measure keeps its preset 1e3, which no real value reaches

* coupling ratio: one cycle at a = 1 v
let tcal = t0 + tcyc
tran 200p $&tcal
let dbl = v(bl) - v(blb)
let tb0 = t0 + tstp - 0.1e-9
let tb1 = t0 + tstp + 0.5e-9
let db0 = 1e3
let db1 = 1e3
meas tran db0 find dbl at=$&tb0
meas tran db1 find dbl at=$&tb1
if ( db0 > 1e2 ) | ( db1 > 1e2 )
  echo "offset: the coupling ratio was not measured"
  quit 1
end
let ratio = db1 - db0
if ratio < 1e-3
  echo "offset: no coupling ratio ($&ratio)"
  quit 1
end
let a0v = -vspan/ratio
let dav = dstep/ratio
alter va0 dc = $&a0v
alter vda dc = $&dav

* the ramp, one cycle at a time: the transient halts at the end of each cycle. the ramp's own
* vectors live in the constants plot, which every later plot still sees
setplot const
let tstop = t0 + (nwarm + ncyc)*tcyc
let tsave = t0 + nwarm*tcyc - 1e-9
let dimp = vector(ncyc)
let late = 0
let nunres = 0
let kb = -1
let kf = -1
let kend = -1
let vbprev = 0
let dlprev = 0
let k = 0
while k < ncyc
  let tk = t0 + (nwarm + k + 1)*tcyc - 0.05e-9
  delete all
  stop when time > $&tk
  if k = 0
    tran 200p $&tstop $&tsave
  else
    resume
  end
  let vd = v(vdd)[0]
  let dbl = v(bl) - v(blb)
  let tc = t0 + (nwarm + k)*tcyc
  let tb0 = tc + tstp - 0.1e-9
  let tb1 = tc + tstp + 0.5e-9
  let tq = tc + tres - 0.1e-9
  let td = tc + tbsf - 0.2e-9
  let db0 = 1e3
  let db1 = 1e3
  let dq = 1e3
  let dd = 1e3
  let dl = 1e3
  let vb = 1e3
  meas tran vb find v(vblp) at=$&tc
  meas tran db0 find dbl at=$&tb0
  meas tran db1 find dbl at=$&tb1
  meas tran dq find v(dout) at=$&tq
  meas tran dd find v(dout) at=$&td
  meas tran dl find dbl at=$&td
  if ( db0 > 1e2 ) | ( db1 > 1e2 ) | ( dq > 1e2 ) | ( dd > 1e2 ) | ( dl > 1e2 ) | ( vb > 1e2 )
    echo "offset: a measure failed in cycle $&k"
    let nfail = nfail + 1
    break
  end
  let dimp[$&k] = db1 - db0
  let dk = dimp[$&k]*1e3
  let kend = k
  if k = 0
    if dk > -40
      echo "offset: the ramp starts at $&dk mV, not at -40 mV or below"
      let nfail = nfail + 1
    end
  else
    let km = k - 1
    let stepk = (dimp[$&k] - dimp[$&km])*1e3
    if ( stepk > 1 ) | ( stepk < 0 )
      echo "offset: cycle $&k steps by $&stepk mV"
      let nfail = nfail + 1
    end
  end
  * decision: 0, 1, or -1 (dout at no rail)
  let dec = -1
  if dd > 0.8*vd
    let dec = 1
    if dq < 0.8*vd
      let late = late + 1
    end
    if dl < -vd/2
      echo "offset: cycle $&k: dout = $&dd V reads 1 while the latch holds 0 (bl - blb = $&dl V)"
      let nfail = nfail + 1
    end
  end
  if dd < 0.2*vd
    let dec = 0
    if dq > 0.2*vd
      let late = late + 1
    end
    if dl > vd/2
      echo "offset: cycle $&k: dout = $&dd V reads 0 while the latch holds 1 (bl - blb = $&dl V)"
      let nfail = nfail + 1
    end
  end
  if ( k = 0 ) & ( dec <> 0 )
    echo "offset: the first cycle ($&dk mV) does not read 0 (dout = $&dd V)"
    let nfail = nfail + 1
  end
  if dec = 0
    if kf >= 0
      echo "offset: cycle $&k ($&dk mV) reads 0 after a 1: a second flip"
      let nfail = nfail + 1
    end
    if nunres > 0
      echo "offset: cycle $&k ($&dk mV) reads 0 after an unresolved cycle"
      let nfail = nfail + 1
    end
    if ( kf >= 0 ) | ( nunres > 0 )
      let dvb = (vb - vbprev)*1e3
      echo "offset: the cycle before left bl - blb = $&dlprev V after the restore; vblp moved by $&dvb mV"
    end
    let kb = k
  end
  if dec < 0
    echo "offset: cycle $&k ($&dk mV): dout = $&dd V is at no rail"
    let nunres = nunres + 1
    if kf >= 0
      echo "offset: an unresolved cycle after a 1"
      let nfail = nfail + 1
    end
  end
  if ( dec = 1 ) & ( kf < 0 )
    let kf = k
  end
  let vbprev = vb
  let dlprev = dl
  if nfail > 0
    break
  end
  if kf >= 0
    if k - kf >= nconf
      break
    end
  end
  let k = k + 1
end
if ( nfail = 0 ) & ( kf < 0 )
  let dk = dimp[$&kend]*1e3
  echo "offset: no cycle reads 1 up to $&dk mV: the offset lies above the ramp"
  let nfail = nfail + 1
end
if nunres > 2
  echo "offset: $&nunres cycles unresolved"
  let nfail = nfail + 1
end
if nfail > 0
  echo "offset: $&nfail failure(s)"
  quit 1
end
let tf = t0 + nwarm*tcyc
let vblp_v = 1e3
let vpsg_v = 1e3
meas tran vblp_v find v(vblp) at=$&tf
meas tran vpsg_v find v(vpsg) at=$&tf
if ( vblp_v > 1e2 ) | ( vpsg_v > 1e2 )
  echo "offset: the rails were not measured"
  quit 1
end
let vos_mv = (dimp[$&kf] + dimp[$&kb])/2*1e3
let vos_res_mv = (dimp[$&kf] - dimp[$&kb])*1e3
let n_unresolved = nunres
let n_late = late
let n_cycles = kend + 1
echo "vos_res_mv = $&vos_res_mv"
echo "n_unresolved = $&n_unresolved"
echo "n_late = $&n_late"
echo "n_cycles = $&n_cycles"
echo "vblp_v = $&vblp_v"
echo "vpsg_v = $&vpsg_v"
echo "vos_mv = $&vos_mv"
.endc
.end
