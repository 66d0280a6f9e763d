taygeta-sense offset: input-referred offset of the sense core by bisection on a bitline step
* The sense core (cells/core.spice) alone, with its critical cell's wordline held
* at VSS so that the cell takes no part. Each bitline carries the lumped load of
* the column (cells/column.spice): 63 (BL) or 64 (BLB) off access devices with
* their drain junctions, 85 fF of wire to ground, and 10 fF between BL and BLB.
* Rails are ideal sources at the levels the slice regulates: VBLP = VDD/2,
* VPP = VDD + 2.0, VPSG = VDD/2 + 1.3. PRE and PSG come through the real
* level-shifting driver (wldrv) on VPP and VPSG, SAE through saegate (SAE only
* once the PSG line is low); BST is an ideal step to VDD/2. RES, SAP and WE
* stay low: the n-pair on SA/SAB takes the decision.
*
* One sense cycle (a trial), CLK steps of 4 ns as in the slice:
*   c0 (1 ns)  PRE falls: BL/BLB float at VBLP, SA/SAB at VDD
*   c1 (5 ns)  BST rises and boosts SA/SAB
*   c2 (9 ns)  the test signal: two ideal sources step by +a/2 and -a/2 and
*              couple through 5 fF each into BL and BLB (same load on both)
*   c3 (13 ns) PSG rises for 4 ns: the charge transfer
*   c4 (17 ns) PSG falls; SAE rises once the PSG line is low; the latch decides
* The decision is the sign of SA - SAB 3 ns after the SAE command (SA high is
* the decision for BL above BLB, a read of 1).
*
* Method: bisection on the step amplitude a, 8 trials (one transient each,
* `alter` of a DC source between them, the same mismatch sample throughout).
* The search starts from [-A, +A], with A chosen so that the imposed signal
* spans about +-47 mV; each trial measures the bitline differential that its
* step imposed (BL - BLB just after the step less just before it), so the
* figure does not depend on the coupling ratio. If the search ends at an edge
* of the range that no trial tested, that edge is run once to check that the
* decision flips inside the range; if it does not, the bench fails.
*
* Figure:
*   vos_mv  the imposed bitline differential V(BL) - V(BLB) at which the latch
*           decision flips, in mV, signed: the middle of the last bracket
*           (resolution about 0.4 mV). Positive: the core needs BL that much
*           above BLB to read a 1. It holds the whole core's offset, the
*           precharge release, the Q pair, the boost capacitors and the latch.
* Also printed: vos_res_mv (the width of the last bracket), ntrials.

.include cells/column.spice

* ---- supplies and rails (ideal)
Vdd  vdd  0 {vdd}
Vvss vss  0 0
Vblp vblp 0 {vdd/2}
Vpp  vpp  0 {vdd+2.0}
Vpsg vpsg 0 {vdd/2+1.3}
Vpd  pd   0 0
* critical cell's wordline held low; no restore, no p-latch, no write
Vwl  wl   0 0
Vres res  0 0
Vsap sap  0 0
Vwe  we   0 0
Vdin din  0 0

* ---- VDD-level commands (ideal, 100 ps edges)
Vprec pre_c 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Vpsgc psg_c 0 pwl(0 0 13n 0 13.1n {vdd} 17n {vdd} 17.1n 0)
Vsaec sae_c 0 pwl(0 0 17n 0 17.1n {vdd})

* BST: ideal, 0 to VDD/2 (the VBLP level) with a 150 ps edge, as in
* benches/blocks/core.sp. (The column's coldrv on the VBLP rail does not lift
* the boost capacitors: its pfets, body at VDD, source at VDD/2, stay nearly off.)
Vbst bst 0 pwl(0 0 5n 0 5.15n {vdd/2})

* ---- drivers as in the slice
Xdpre pre_c pd pre vpp  vdd vss wldrv
Xdpsg psg_c pd psg vpsg vdd vss wldrv
XdSAE sae_c psg pd sae vdd vss saegate

* ---- the sense core
Xcore bl blb wl pre res psg bst sae sap we din pd dout vblp vdd vss core
Cdout dout 0 5f

* ---- lumped bitline loads as in cells/column.spice: the other rows' access
* devices off, storage nodes at the column's worst data; wire estimates
XrBL  bl  vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=63
XrBLB blb vss vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=64
CwBL  bl  vss 85f
CwBLB blb vss 85f
CwBB  bl  blb 10f

* ---- test signal: the amplitude a is the DC value of Vamp (changed by alter);
* a unit step at c2 scales it; +a/2 couples into BL and -a/2 into BLB.
Vamp amp 0 0
Vstep stp 0 pwl(0 0 9n 0 9.1n 1)
Bsp sp 0 v = 0.5*v(amp)*v(stp)
Bsn sn 0 v = -0.5*v(amp)*v(stp)
Ccp sp bl 5f
Ccn sn blb 5f

.options method=gear
.save v(bl) v(blb) v(xcore.sa) v(xcore.sab)

.control
set num_threads=1
* Amplitude range: the coupling ratio is about 5 fF / 180 fF at tt, so A = 1.3 V
* spans about +-47 mV on the bitlines; each trial measures what it imposed.
let alim = 1.3
let lo = -alim
let hi = alim
* imposed differential (V) of the trials at lo and hi; 1e3 = not run yet
let dlo = 1e3
let dhi = 1e3
let ntr = 0
let nfail = 0
* Eight bisection trials, then at most one check of an edge of the range that
* no trial has run (only when every decision went the same way); the tenth
* pass only leaves the loop.
foreach k 1 2 3 4 5 6 7 8 9 10
  let amid = (lo + hi)/2
  let edge = 0
  if $k > 8
    if ( dlo > 1e2 ) & ( lo < -alim + 1e-6 )
      let amid = lo
      let edge = -1
    else
      if ( dhi > 1e2 ) & ( hi > alim - 1e-6 )
        let amid = hi
        let edge = 1
      else
        break
      end
    end
  end
  * one sense cycle at amplitude amid
  alter vamp dc = $&amid
  tran 20p 20n
  let ntr = ntr + 1
  * a failed measure keeps its preset 1e3, which no real value reaches
  let db0 = 1e3
  let db1 = 1e3
  let dsa = 1e3
  let dblv = v(bl) - v(blb)
  let dsav = v(xcore.sa) - v(xcore.sab)
  meas tran db0 find dblv at=8.9n
  meas tran db1 find dblv at=10n
  meas tran dsa find dsav at=20n
  if ( db0 > 1e2 ) | ( db1 > 1e2 ) | ( dsa > 1e2 )
    echo "offset: a measure failed in trial $&ntr"
    let nfail = nfail + 1
    break
  end
  * the differential that this trial's step imposed on the bitlines
  let dimp = db1 - db0
  * decision: 1 = SA above SAB (a read of 1), 0 = SA below SAB (a read of 0);
  * the n-only latch regenerates slowly, but its sign is set early
  let dec = 0
  if dsa > 0
    let dec = 1
  end
  if abs(dsa) < 1e-3
    echo "offset: trial $&ntr: the latch has hardly moved (SA - SAB = $&dsa V); its sign is taken"
  end
  if edge = -1
    * every trial read 1, so the flip must lie above the low edge: it must read 0
    if dec = 1
      echo "offset: the low edge of the range still reads 1: the offset lies below it"
      let nfail = nfail + 1
    end
    let dlo = dimp
  end
  if edge = 1
    * every trial read 0, so the high edge must read 1
    if dec = 0
      echo "offset: the high edge of the range still reads 0: the offset lies above it"
      let nfail = nfail + 1
    end
    let dhi = dimp
  end
  if edge = 0
    * a read of 1 puts the flip below this amplitude, a read of 0 above it
    if dec = 1
      let hi = amid
      let dhi = dimp
    else
      let lo = amid
      let dlo = dimp
    end
  end
end
if nfail > 0
  echo "offset: $&nfail failure(s)"
  quit 1
end
* both edges of the last bracket have been run (the first trial is at a = 0 and
* an untested range edge was checked above), so dlo and dhi are measured values
let vos_mv = (dlo + dhi)/2*1e3
let vos_res_mv = abs(dhi - dlo)*1e3
let ntrials = ntr
echo "vos_res_mv = $&vos_res_mv"
echo "ntrials = $&ntrials"
echo "vos_mv = $&vos_mv"
.endc
.end
