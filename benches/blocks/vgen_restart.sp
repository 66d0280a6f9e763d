vgen restart bench: the generator re-enabled with its rails still charged, then back-to-back operations
* vpp, vblp and vpsg start at their levels (a short power-down: the rails have not decayed), every
* other node from its power-down operating point. en rises at 100 ns with fast high, fast falls at
* 550 ns (the sequencer's settle count), and from 600 ns twelve operations follow one another
* every 36 ns: the bst driver lifts an 80 ff line from vblp from 4 to 28 ns of each, and a psg
* driver lifts a 45 ff line from vpsg from 12 to 16 ns. vpp comes from a 4.1 v source through
* 50 kohm onto 4 pf, as weak as the pump.
* figures
*   rs_vpsg_dip_mv   target less the lowest vpsg from en to the first operation
*   rs_vpsg_peak_mv  the highest vpsg less the target over the same span
*   rs_vblp_err_mv   |vblp - vdd/2| as each operation starts, the worst
*   rs_bst_mv        |vdd/2 - bst| at the end of c1 (8 ns into each), the worst
*   rs_vpsg_err_mv   |vpsg - (vblp + v_gs of q at iqref)| as each psg edge rises, the worst
*   rs_vpp_min_v     the lowest vpp over the run
.param iqref=15u tck=4n
Vdd vdd 0 {vdd}
Vpps vpps 0 4.1
Rpp vpps vpp 50k
Cpp vpp 0 4p
Ven en 0 pwl(0 0 100n 0 100.1n {vdd})
Vfast fast 0 pwl(0 0 100n 0 100.1n {vdd} 550n {vdd} 550.1n 0)
X1 en fast vblp vpsg vpp vdd 0 vgen
* the operations
Vbst bstin 0 pulse(0 {vdd} {600n+tck} 0.1n 0.1n {6*tck-0.1n} {9*tck} 12)
Vpsgin psgin 0 pulse(0 {vdd} {600n+3*tck} 0.1n 0.1n {tck-0.1n} {9*tck} 12)
Vpd pdrv 0 0
Xbd bstin pdrv bst vblp vdd 0 bstdrv
Cbst bst 0 80f
Xpd psgin pdrv psg vpsg vdd 0 wldrv
Cpsg psg 0 45f
* the target: q (w=4.2 l=1.3) at iqref, source at vblp through an ideal buffer
Eblp blpc 0 vblp 0 1
Iqr 0 gqr {iqref}
Xqr gqr gqr blpc 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3
.ic v(vpp)=4.1 v(vblp)={vdd/2} v(vpsg)={vdd/2+1.3}
.save v(vdd) v(vblp) v(vpsg) v(vpp) v(bst) v(psg) v(gqr)
.tran 0.1n 1040n
.control
set num_threads=1
run
let fail = 0
let vh = v(vdd)[0]/2
let tk = 4e-9
let dip = -1
let peak = -1
let vmin = -1
let tg = -1
meas tran vmin min v(vpsg) from=100n to=600n
let vm = -1
meas tran vm max v(vpsg) from=100n to=600n
meas tran tg find v(gqr) at=600n
let vpmin = -1
meas tran vpmin min v(vpp) from=0 to=1040n
if ( vmin < 0 ) | ( vm < 0 ) | ( tg < 0 ) | ( vpmin < 0 )
  echo "vgen_restart: vpsg or its target missing"
  let fail = 1
else
  let dip = (tg - vmin)*1e3
  let peak = (vm - tg)*1e3
end
let eb = -1
let es = -1
let ep = -1
let nops = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let t0 = 600e-9 + $k*9*tk
  let t1 = t0 + 2*tk
  let t3 = t0 + 3*tk
  let vb = -1
  let vs = -1
  let vp = -1
  let vt = -1
  meas tran vb find v(vblp) at=$&t0
  meas tran vs find v(bst) at=$&t1
  meas tran vp find v(vpsg) at=$&t3
  meas tran vt find v(gqr) at=$&t3
  if ( vb < 0 ) | ( vs < 0 ) | ( vp < 0 ) | ( vt < 0 )
    let fail = 1
  else
    let nops = nops + 1
    if abs(vb - vh)*1e3 > eb
      let eb = abs(vb - vh)*1e3
    end
    if abs(vs - vh)*1e3 > es
      let es = abs(vs - vh)*1e3
    end
    if abs(vp - vt)*1e3 > ep
      let ep = abs(vp - vt)*1e3
    end
  end
end
if nops < 12
  echo "vgen_restart: an operation was not measured"
  let fail = 1
end
echo "rs_vpsg_dip_mv = $&dip"
echo "rs_vpsg_peak_mv = $&peak"
echo "rs_vblp_err_mv = $&eb"
echo "rs_bst_mv = $&es"
echo "rs_vpsg_err_mv = $&ep"
echo "rs_vpp_min_v = $&vpmin"
if fail > 0
  quit 1
end
.endc
.end
