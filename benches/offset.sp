taygeta-sense offset: input-referred offset of the sense core on a searched bitline ramp
* the sense core (cells/core.spice) with the column's drivers, generator and bitline loads; a
* warm-up of 18 sense cycles (36 ns, the read's phases) at -96 mv, a bisection of 6 cycles
* over -96..+96 mv, then a ramp of 0.96 mv steps across the flip and 2 to 6 steps beyond it.
* the steps and checks are described in doc/benches.rst.
*
* figures
*   vos_mv        imposed v(bl) - v(blb) at the flip: the middle of the band, signed (positive:
*                 bl must be that much above blb to read 1)
*   vos_band_mv   the band: from the last cycle that reads 0 to the first of the cycles that
*                 read 1 from there on (one step when nothing lies between them)
*   n_unresolved  cycles in the band with dout at no rail
*   n_stray       cycles in the band that read at a rail (a 0 after a 1, a 1 before a 0)
*   gain_ss       slope of v(sa) - v(sab) at the sae edge against the imposed differential,
*                 least squares over the fine ramp's cycles 2 to 6 steps beyond both edges
*   n_fit         cycles in that fit
*   vos_srch_mv   the middle of the search's last bracket (3 mv wide): the flip of single
*                 cycles without a run of near-flip cycles before them
*   dvblp_mv      vblp as the band's first 1 begins, less vblp as the fine ramp begins
*   n_late        ramp cycles whose dout was not yet on the rail of its decision 0.1 ns before
*                 res and sap rise (the read's capture at c5)
*   n_cycles      cycles after the warm-up (search and fine ramp)
*   vblp_v vpsg_v the rails as pre falls in the first cycle after the warm-up

.include cells/column.spice

.param tcyc=36n t0=10n tr=100p nwarm=18
.param tbst=4n tstp=8n tpsg=12n tsae=16n tres=20n tbsf=28n tend=32n
.csparam tcyc=tcyc t0=t0 tstp=tstp tpsg=tpsg tres=tres tbsf=tbsf nwarm=nwarm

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

* the test step: a unit pulse from c2 to 1 ns after pre rises, scaled by the cycle's amplitude
* a (va0, set between cycles while the pulse is 0); +a/2 couples into bl and -a/2 into blb
Va0  a0 0 0
Vstp stp 0 pulse(0 1 {t0+tstp} {tr} {tr} {tend-tstp+1n-tr} {tcyc})
Bsp sp 0 v = 0.5*v(a0)*v(stp)
Bsn sn 0 v = -0.5*v(a0)*v(stp)
Ccp sp bl 5f
Ccn sn blb 5f

.options method=gear
.save v(vdd) v(bl) v(blb) v(dout) v(vblp) v(vpsg) v(sae) v(xcore.sa) v(xcore.sab)

.control
set num_threads=1
* the plan, in volts of imposed bitline differential
let vspan = 96e-3
let u = 0.96e-3
let nsrch = 6
let zlo = 2
let zhi = 6
let nfmax = 80
let nrstmax = 2
* coupling ratio assumed for the first cycle only; later cycles use the measured one
let rguess = 0.03
let ntot = nwarm + nsrch + nfmax
let tstop = t0 + ntot*tcyc
let dimp = vector(ntot)
let ddec = vector(ntot)
let dsae = vector(ntot)
let dvbl = vector(ntot)
let nfail = 0
let ratio = rguess
let a = -vspan/rguess
alter va0 dc = $&a
let phase = 0
let ks = 0
let lo = 0
let hi = vspan
let tg = 0
let base = 0
let fs = -1
let nrst = 0
let kn = -1
let krun = -1
let nrun = 0
let late = 0
let kend = -1
let done = 0
* a failed measure keeps its preset 1e3, which no real value reaches
let k = 0
while k < ntot
  let tk = t0 + (k + 1)*tcyc - 0.05e-9
  delete all
  stop when time > $&tk
  if k = 0
    tran 1n $&tstop
  else
    resume
  end
  let vd = v(vdd)[0]
  let hv = vd/2
  let dbl = v(bl) - v(blb)
  let dsa = v(xcore.sa) - v(xcore.sab)
  let tc = t0 + k*tcyc
  let tb0 = tc + tstp - 0.1e-9
  let tb1 = tc + tstp + 0.5e-9
  let tq = tc + tres - 0.1e-9
  let td = tc + tbsf - 0.2e-9
  let tw = tc + tpsg
  let db0 = 1e3
  let db1 = 1e3
  let dq = 1e3
  let dd = 1e3
  let dl = 1e3
  let ts = 1e3
  let ds = 1e3
  let vb = 1e3
  meas tran db0 find dbl at=$&tb0
  meas tran db1 find dbl at=$&tb1
  meas tran dq find v(dout) at=$&tq
  meas tran dd find v(dout) at=$&td
  meas tran dl find dbl at=$&td
  meas tran vb find v(vblp) at=$&tc
  meas tran ts when v(sae)=$&hv rise=1 td=$&tw
  if ts < tq
    meas tran ds find dsa at=$&ts
  end
  let mf = 0
  if ( db0 > 1e2 ) | ( db1 > 1e2 ) | ( dq > 1e2 ) | ( dd > 1e2 )
    let mf = 1
  end
  if ( dl > 1e2 ) | ( ds > 1e2 ) | ( vb > 1e2 )
    let mf = 1
  end
  if mf > 0
    echo "offset: a measure failed in cycle $&k"
    let nfail = nfail + 1
    break
  end
  let dimp[$&k] = db1 - db0
  let dsae[$&k] = ds
  let dvbl[$&k] = vb
  let dk = dimp[$&k]
  let dkmv = dk*1e3
  let kend = k
  if abs(dk) > 20e-3
    let ratio = dk/a
  end
  * decision: 0, 1, or -1 (dout at no rail); dout must agree with the latch
  let dec = -1
  if dd > 0.8*vd
    let dec = 1
    if dl < -vd/2
      echo "offset: cycle $&k: dout = $&dd V reads 1 while the latch holds 0 (bl - blb = $&dl V)"
      let nfail = nfail + 1
    end
  end
  if dd < 0.2*vd
    let dec = 0
    if dl > vd/2
      echo "offset: cycle $&k: dout = $&dd V reads 0 while the latch holds 1 (bl - blb = $&dl V)"
      let nfail = nfail + 1
    end
  end
  let ddec[$&k] = dec
  if phase > 0
    if ( dec = 1 ) & ( dq < 0.8*vd )
      let late = late + 1
    end
    if ( dec = 0 ) & ( dq > 0.2*vd )
      let late = late + 1
    end
  end
  if nfail > 0
    break
  end

  * the plan: the next cycle's target differential tg
  if phase = 0
    if dec <> 0
      echo "offset: warm-up cycle $&k ($&dkmv mV) reads $&dec, not 0 (offset below the ramp)"
      let nfail = nfail + 1
      break
    end
    let tg = -vspan
    if k = nwarm - 1
      if dkmv > -0.9*vspan*1e3
        echo "offset: the ramp starts at $&dkmv mV"
        let nfail = nfail + 1
        break
      end
      let phase = 1
      let lo = dk
      let tg = (lo + hi)/2
    end
  else
    if phase = 1
      * the search: a cycle that reads 0 lies below the flip, any other at or above it
      if dec = 0
        let lo = dk
      else
        let hi = dk
      end
      let ks = ks + 1
      let tg = (lo + hi)/2
      if ks = nsrch
        let phase = 2
        let base = lo
        let vos_srch_mv = (lo + hi)/2*1e3
        let fs = k + 1
        let tg = base - 6*u
      end
    else
      * the fine ramp from fs: 2u steps from base - 6u up to base - u, 1u steps across the
      * flip, 2u steps once three cycles in a row read 1; stop zhi steps above the first of them
      if ( dec <> 0 ) & ( kn < 0 )
        let kn = k
        let stpn = 0
        if k > fs
          let km = k - 1
          let stpn = (dk - dimp[$&km])*1e3
        end
        * zeros in the fit zone below this first non-0
        let nz = 0
        if k > fs
          let km = k - 1
          let zb = dimp[$&km]
          let j = fs
          while j < k
            let dj = dimp[$&j]
            if ( dj >= zb - (zhi + 0.3)*u ) & ( dj <= zb - (zlo - 0.3)*u )
              let nz = nz + 1
            end
            let j = j + 1
          end
        end
        if ( k = fs ) | ( stpn > 1 ) | ( nz < 2 )
          * the flip lies below this segment's start: ramp again from lower down
          let nrst = nrst + 1
          if nrst > nrstmax
            echo "offset: cycle $&k ($&dkmv mV): the flip lies below the fine ramp again"
            let nfail = nfail + 1
            break
          end
          echo "offset: cycle $&k ($&dkmv mV) reads $&dec early in the fine ramp; it starts lower"
          let base = dk - 4*u
          let fs = k + 1
          let kn = -1
          let krun = -1
          let nrun = 0
          let tg = base - 6*u
        end
      end
      if fs <= k
        if dec = 1
          if nrun = 0
            let krun = k
          end
          let nrun = nrun + 1
        else
          let nrun = 0
          let krun = -1
        end
        if nrun > 0
          let dup = (dk - dimp[$&krun])/u
          if ( nrun >= 3 ) & ( dup >= zhi - 0.3 )
            let done = 1
            break
          end
        end
        if k - fs >= nfmax - 1
          echo "offset: no stable 1 within $&nfmax fine cycles (up to $&dkmv mV)"
          let nfail = nfail + 1
          break
        end
        let stp1 = u
        if tg + 2*u <= base - u + 0.1*u
          let stp1 = 2*u
        end
        if nrun >= 3
          let stp1 = 2*u
        end
        let tg = tg + stp1
      end
    end
  end
  let a = tg/ratio
  alter va0 dc = $&a
  let k = k + 1
end
if ( nfail = 0 ) & ( done = 0 )
  echo "offset: the ramp ended without a flip (last cycle $&dkmv mV)"
  let nfail = nfail + 1
end
if nfail > 0
  echo "offset: $&nfail failure(s)"
  quit 1
end

* the band: from the last 0 below the first non-0 to the first of the final run of 1s
let klo = kn - 1
let khi = krun
let dlo = dimp[$&klo]
let dhi = dimp[$&khi]
let nunres = 0
let nstray = 0
let j = klo + 1
while j < khi
  if ddec[$&j] < 0
    let nunres = nunres + 1
  else
    let nstray = nstray + 1
  end
  let j = j + 1
end
* the steps into and out of the band's edges (within the band the ramp takes 1u steps unless
* a run of three 1s had begun)
let jn = klo + 1
let jh = khi - 1
let s1 = (dimp[$&jn] - dlo)*1e3
let s2 = (dhi - dimp[$&jh])*1e3
if ( s1 > 1 ) | ( s1 <= 0 ) | ( s2 > 1 ) | ( s2 <= 0 )
  echo "offset: the band's edges step by $&s1 and $&s2 mV"
  quit 1
end

* the small-signal gain: least squares over fine cycles zlo to zhi steps beyond both edges
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let nbel = 0
let nabv = 0
let j = fs
while j <= kend
  let dj = dimp[$&j]
  let inb = ( j <= klo ) & ( dj >= dlo - (zhi + 0.3)*u ) & ( dj <= dlo - (zlo - 0.3)*u )
  let ina = ( j >= khi ) & ( dj >= dhi + (zlo - 0.3)*u ) & ( dj <= dhi + (zhi + 0.3)*u )
  if inb | ina
    let yj = dsae[$&j]
    let sx = sx + dj
    let sy = sy + yj
    let sxx = sxx + dj*dj
    let sxy = sxy + dj*yj
    if inb
      let nbel = nbel + 1
    else
      let nabv = nabv + 1
    end
  end
  let j = j + 1
end
if ( nbel < 2 ) | ( nabv < 2 )
  echo "offset: the gain fit has $&nbel cycles below the band and $&nabv above"
  quit 1
end
let n_fit = nbel + nabv
let gain_ss = (n_fit*sxy - sx*sy)/(n_fit*sxx - sx*sx)

let tf = t0 + nwarm*tcyc
let vblp_v = 1e3
let vpsg_v = 1e3
meas tran vblp_v find v(vblp) at=$&tf
meas tran vpsg_v find v(vpsg) at=$&tf
if ( vblp_v > 1e2 ) | ( vpsg_v > 1e2 )
  echo "offset: the rails were not measured"
  quit 1
end
let vos_mv = (dhi + dlo)/2*1e3
let vos_band_mv = (dhi - dlo)*1e3
let n_unresolved = nunres
let n_stray = nstray
let n_late = late
let dvblp_mv = (dvbl[$&khi] - dvbl[$&fs])*1e3
let n_cycles = kend + 1 - nwarm
echo "vos_band_mv = $&vos_band_mv"
echo "n_unresolved = $&n_unresolved"
echo "n_stray = $&n_stray"
echo "gain_ss = $&gain_ss"
echo "n_fit = $&n_fit"
echo "vos_srch_mv = $&vos_srch_mv"
echo "dvblp_mv = $&dvblp_mv"
echo "n_late = $&n_late"
echo "n_cycles = $&n_cycles"
echo "vblp_v = $&vblp_v"
echo "vpsg_v = $&vpsg_v"
echo "vos_mv = $&vos_mv"
.endc
.end
