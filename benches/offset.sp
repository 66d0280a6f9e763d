taygeta-sense offset: input-referred offset of the sense core on a bitline ramp
* the sense core alone (cells/core.spice), its critical cell's wordline at vss, each bitline
* with the column's lumped load (cells/column.spice: 63 or 64 off access devices, 85 ff of wire,
* 10 ff between bl and blb). pre and psg come through wldrv on vpp and vpsg, bst through bstdrv
* on vblp, sae through saegate, res and sap through coldrv on vdd, as in the column. vblp and
* vpsg come from vgen (en high, fast low, from its operating point); vpp is ideal at vdd + 2 v.
*
* one sense cycle a step, 22 ns, times from the fall of pre (the read's c0):
*   0      pre falls: bl/blb float at vblp, sa/sab at vdd
*   1 ns   bst rises (c1)
*   3 ns   the test step: two ideal sources step by +a/2 and -a/2 and couple through 5 ff
*          each into bl and blb (the same load on both)
*   4 ns   psg rises for tau = 4 ns (c3)
*   8 ns   psg falls; sae once the psg line is low (c4)
*   12 ns  res and sap rise (c5, 4 ns after c4 as in a read): the restore
*   16 ns  bst falls while the latch holds (c7)
*   18 ns  sae, sap, res fall and pre rises; 4 ns of precharge, as the read's idle period
* c0 to c2 and the restore (c5, c6) are shortened; tau and c4 are the read's.
*
* the ramp: a first cycle at a = 1 v measures the coupling ratio r; the ramp then steps a by
* dstep/r a cycle from -vspan/r, so that the imposed differential climbs from -vspan to +vspan
* in steps of dstep (ncyc cycles). each cycle measures what its step imposed: bl - blb just
* after the step less just before it, so the precharge release stays part of the offset.
* the decision is dout = nor(sab) read 0.2 ns before bst falls, after 3.8 ns of restore; it
* counts only at a rail (below 0.2 vdd: 0, above 0.8 vdd: 1), otherwise the bench fails.
*
* the bench fails unless: the first cycle reads 0 and the last 1, with one flip between them;
* the imposed differential starts at or below -40 mv, ends at or above +40 mv, and no step
* exceeds 1 mv; every measure succeeds; every decision is at a rail.
*
* figures
*   vos_mv     the imposed differential v(bl) - v(blb) at the flip: the middle of the two
*              cycles around it, signed (positive: bl must be that much above blb to read 1)
*   vos_res_mv the step between those two cycles
*   n_late     cycles whose dout, 0.1 ns before res and sap rise (the read's capture at c5),
*              was not yet at the rail of the final decision (the flip's neighbours may be)

.include cells/column.spice

.param tcyc=28n t0=10n tr=100p
.param tbst=1n tstp=3n tpsg=4n tsae=8n tres=12n tbsf=20n tend=24n
.csparam tcyc=tcyc t0=t0 tstp=tstp tres=tres tbsf=tbsf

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

* the test step: a unit pulse from the step time to 1 ns after pre rises, scaled by the
* amplitude of the cycle, a0 + da*k (k = 0 from the first fall of pre; changed only while the
* pulse is 0); +a/2 couples into bl and -a/2 into blb
Va0  a0 0 1
Vda  da 0 0
Vstp stp 0 pulse(0 1 {t0+tstp} {tr} {tr} {tend-tstp+1n-tr} {tcyc})
Bsp sp 0 v = 0.5*(v(a0) + v(da)*floor((time - {t0})/{tcyc}))*v(stp)
Bsn sn 0 v = -0.5*(v(a0) + v(da)*floor((time - {t0})/{tcyc}))*v(stp)
Ccp sp bl 5f
Ccn sn blb 5f

.options method=gear
.save v(vdd) v(bl) v(blb) v(dout) v(vblp) v(vpsg)

.control
set num_threads=1
let ncyc = 95
let dstep = 0.9e-3
let vspan = dstep*(ncyc - 1)/2
let nfail = 0
* a failed measure keeps its preset 1e3, which no real value reaches

* coupling ratio: one cycle at a = 1 v
let tcal = t0 + tcyc
tran 100p $&tcal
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

* the ramp
let tstop = t0 + ncyc*tcyc
tran 100p $&tstop
let vd = v(vdd)[0]
let dbl = v(bl) - v(blb)
let dimp = vector(ncyc)
* decision of each cycle: 0, 1, or -1 while dout is at no rail
let dec = vector(ncyc)
let late = 0
let nmis = 0
let k = 0
while k < ncyc
  let tc = t0 + k*tcyc
  let tb0 = tc + tstp - 0.1e-9
  let tb1 = tc + tstp + 0.5e-9
  let tq = tc + tres - 0.1e-9
  let td = tc + tbsf - 0.2e-9
  let db0 = 1e3
  let db1 = 1e3
  let dq = 1e3
  let dd = 1e3
  let dl = 1e3
  meas tran db0 find dbl at=$&tb0
  meas tran db1 find dbl at=$&tb1
  meas tran dq find v(dout) at=$&tq
  meas tran dd find v(dout) at=$&td
  meas tran dl find dbl at=$&td
  if ( db0 > 1e2 ) | ( db1 > 1e2 ) | ( dq > 1e2 ) | ( dd > 1e2 ) | ( dl > 1e2 )
    echo "offset: a measure failed in cycle $&k"
    let nfail = nfail + 1
  end
  let dimp[$&k] = db1 - db0
  let dec[$&k] = -1
  if dd > 0.8*vd
    let dec[$&k] = 1
    if dq < 0.8*vd
      let late = late + 1
    end
    * the restore has taken the bitlines towards the latch's state: dout must agree with it
    if dl < -vd/2
      echo "offset: cycle $&k: dout = $&dd V reads 1 while the latch holds 0 (bl - blb = $&dl V)"
      let nmis = nmis + 1
    end
  end
  if dd < 0.2*vd
    let dec[$&k] = 0
    if dq > 0.2*vd
      let late = late + 1
    end
    if dl > vd/2
      echo "offset: cycle $&k: dout = $&dd V reads 0 while the latch holds 1 (bl - blb = $&dl V)"
      let nmis = nmis + 1
    end
  end
  let k = k + 1
end
if nmis > 0
  echo "offset: dout misreads the latch in $&nmis cycle(s)"
  let nfail = nfail + 1
end
if nfail > 0
  echo "offset: $&nfail failure(s)"
  quit 1
end

* the range and the steps
let dmin = dimp[0]*1e3
let dmax = dimp[ncyc - 1]*1e3
if ( dmin > -40 ) | ( dmax < 40 )
  echo "offset: the ramp spans $&dmin to $&dmax mV, not -40 to +40 mV"
  let nfail = nfail + 1
end
let k = 1
while k < ncyc
  let km = k - 1
  let stepk = abs(dimp[$&k] - dimp[$&km])*1e3
  if stepk > 1
    echo "offset: step $&k is $&stepk mV"
    let nfail = nfail + 1
  end
  let k = k + 1
end

* the flip, among the resolved decisions: kb the last 0 before it, kf the first 1 after it;
* a cycle left at no rail counts only between them (the latch's own metastable window)
if dec[0] <> 0
  echo "offset: the first cycle ($&dmin mV) does not read 0"
  let nfail = nfail + 1
end
if dec[ncyc - 1] <> 1
  echo "offset: the last cycle ($&dmax mV) does not read 1"
  let nfail = nfail + 1
end
let nflip = 0
let nunres = 0
let kprev = -1
let kb = -1
let kf = -1
let k = 0
while k < ncyc
  if dec[$&k] < 0
    let nunres = nunres + 1
  else
    if kprev >= 0
      if dec[$&k] <> dec[$&kprev]
        let nflip = nflip + 1
        let kb = kprev
        let kf = k
      end
    end
    let kprev = k
  end
  let k = k + 1
end
if nflip <> 1
  echo "offset: the decision flips $&nflip times"
  let nfail = nfail + 1
else
  if nunres > kf - kb - 1
    echo "offset: $&nunres cycles at no rail, not all at the flip"
    let nfail = nfail + 1
  end
  if kf - kb > 3
    echo "offset: $&nunres cycles at no rail at the flip"
    let nfail = nfail + 1
  end
end
if nfail > 0
  echo "offset: $&nfail failure(s)"
  quit 1
end
let vos_mv = (dimp[$&kf] + dimp[$&kb])/2*1e3
let vos_res_mv = (dimp[$&kf] - dimp[$&kb])*1e3
let n_unresolved = nunres
let n_late = late
echo "vos_res_mv = $&vos_res_mv"
echo "n_unresolved = $&n_unresolved"
echo "n_late = $&n_late"
echo "vos_mv = $&vos_mv"
.endc
.end
