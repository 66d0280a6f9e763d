vgen block bench: start-up, settled VBLP and VPSG against their targets, replica-loop step, PSG droop, supply currents
* en rises at 10 ns with every node at 0 and fast high; fast falls at 1.5 us; a psg edge at
* 2.5 us; a 4 ua load on vpsg from 2.6 to 2.85 us (its loop's step response); vdd steps up by
* 40 mv at 3 us (r steps 20 mv: the replica loops' step response);
* en falls at 4 us (vpp charged), vpp falls to 0 at 5 us (power-down with vpp at 0).
* figures
*   t_ref_ns           en rising to the reference node within 2 % of its settled value (start-up)
*   vblp_err_fast_mv   |vblp - vdd/2| with fast high (1.45 us); vblp_err_mv with fast low (2.45 us)
*   vpsg_err_fast_mv   |vpsg - (vblp + v_gs of q at iqref)|, fast high; vpsg_err_mv fast low
*   t_settle_vblp_ns t_settle_vpsg_ns   en rising to each within 10 mv of its 1.45 us value
*   vpsg_droop_mv      vpsg before the psg edge less its lowest value in the pulse
*   vpsg_load_mv       vpsg's error under the 4 ua load (2.85 us) less its error before it (2.59 us)
*   loop_psg_os_pct    peak of vpsg past its 2.99 us value after the load has gone, in % of its
*                      recovery from 2.85 us
*   loop_n_os_pct loop_p_os_pct   peak overshoot of each replica source past its settled
*                      value after the 20 mv step of r, in % of the step
*   idd_on_ua ipp_on_ua idd_fast_ua ipp_fast_ua   supply currents, fast low and high
*   ioff_na ioff_vpp0_na   vgen's power-down current from vdd and vpp, vpp charged and at 0
.param iqref=15u
Vdd vdd 0 pwl(0 {vdd} 3u {vdd} 3.001u {vdd+0.04})
* vpp as the regulated pump would hold it (ideal here)
.param vpp=4.1
Vpp vpp 0 pwl(0 {vpp} 5u {vpp} 5.1u 0)
Ven en 0 pwl(0 0 10n 0 10.1n {vdd} 4u {vdd} 4.0001u 0)
Vfast fast 0 pwl(0 {vdd} 1.5u {vdd} 1.5001u 0)
X1 en fast vblp vpsg vpp vdd 0 vgen
* a psg driver on vpsg switching a 45 ff line from 0 v at 2.5 us (pulse 4 ns)
Vpsgin psgin 0 pwl(0 0 2.5u 0 2.5001u {vdd} 2.504u {vdd} 2.5041u 0)
Vpd pdrv 0 0
Xdrv psgin pdrv psg vpsg vdd 0 wldrv
Cpsg psg 0 45f
* a 4 uA load on vpsg from 2.6 to 2.85 us (about the psg line's average at one operation every 36 ns)
Ild vpsg 0 pwl(0 0 2.6u 0 2.601u 4u 2.85u 4u 2.851u 0)
* the target: q (w=4.2 l=1.3) at iqref, source at vblp through an ideal buffer
Eblp blpc 0 vblp 0 1
Iqr 0 gqr {iqref}
Xqr gqr gqr blpc 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3
.ic v(vblp)=0 v(vpsg)=0 v(x1.gf)=0 v(x1.qt)=0 v(x1.su)=0
.save v(vdd) v(vblp) v(vpsg) v(psg) v(gqr) i(Vdd) i(Vpp) v(x1.x) v(x1.r) v(x1.sn) v(x1.sp)
.tran 0.2n 6u
.control
set num_threads=1
run
let fail = 0
let vblpf = -1
let vpsgf = -1
let vblps = -1
let vpsgs = -1
let tgf = -1
let tgs = -1
let xfin = -1
meas tran vblpf find v(vblp) at=1.45u
meas tran vpsgf find v(vpsg) at=1.45u
meas tran tgf find v(gqr) at=1.45u
meas tran vblps find v(vblp) at=2.45u
meas tran vpsgs find v(vpsg) at=2.45u
meas tran tgs find v(gqr) at=2.45u
meas tran xfin find v(x1.x) at=2.45u
if ( vblps < 0 ) | ( vpsgs < 0 ) | ( vblpf < 0 ) | ( vpsgf < 0 ) | ( tgf < 0 ) | ( tgs < 0 ) | ( xfin < 0.2 )
  echo "vgen: a settled value is missing or the reference is off"
  let fail = 1
else
  let vh = v(vdd)[0]/2
  let e1 = abs(vblpf - vh)*1e3
  let e2 = abs(vblps - vh)*1e3
  let e3 = abs(vpsgf - tgf)*1e3
  let e4 = abs(vpsgs - tgs)*1e3
  echo "vblp_v = $&vblps"
  echo "vpsg_v = $&vpsgs"
  echo "vpsg_target_v = $&tgs"
  echo "vblp_err_fast_mv = $&e1"
  echo "vblp_err_mv = $&e2"
  echo "vpsg_err_fast_mv = $&e3"
  echo "vpsg_err_mv = $&e4"
  * start-up: last time before 2.45 us that the reference node is more than 2 % off its value
  let wr = (time gt 10e-9) * (time lt 2.45e-6)
  let er = abs(v(x1.x) - xfin) gt (0.02*xfin)
  let tr = (vecmax(time * er * wr) - 10e-9)*1e9
  echo "t_ref_ns = $&tr"
  * settling from en (fast high): last time each is more than 10 mv from its 1.45 us value
  let win = (time gt 10e-9) * (time lt 1.45e-6)
  let eb = abs(v(vblp) - vblpf) gt 0.01
  let ep = abs(v(vpsg) - vpsgf) gt 0.01
  let tsb = (vecmax(time * eb * win) - 10e-9)*1e9
  let tsp = (vecmax(time * ep * win) - 10e-9)*1e9
  echo "t_settle_vblp_ns = $&tsb"
  echo "t_settle_vpsg_ns = $&tsp"
end
* droop at the psg edge
let vpsgmin = -1
meas tran vpsgmin min v(vpsg) from=2.5u to=2.54u
if vpsgmin > 0
  let dr = (vpsgs - vpsgmin)*1e3
  echo "vpsg_droop_mv = $&dr"
else
  let fail = 1
end
* vpsg under the 4 uA load: its error at 2.85 us against that before the load (2.59 us), and its
* overshoot past its 2.99 us value after the load has gone, in % of the recovery
let dv0 = 1e4
let dv1 = 1e4
let dv2 = 1e4
let dvm = 1e4
let dvpsg = v(vpsg) - v(gqr)
meas tran dv0 find dvpsg at=2.59u
meas tran dv1 find dvpsg at=2.85u
meas tran dv2 find dvpsg at=2.99u
meas tran dvm max dvpsg from=2.85u to=2.99u
if ( abs(dv0) < 1e3 ) & ( abs(dv1) < 1e3 ) & ( abs(dv2) < 1e3 ) & ( abs(dvm) < 1e3 )
  let lsag = (dv0 - dv1)*1e3
  let ospg = (dvm - dv2)/(dv2 - dv1)*100
  let ospg = ospg*(ospg gt 0)
  echo "vpsg_load_mv = $&lsag"
  echo "loop_psg_os_pct = $&ospg"
else
  let fail = 1
end
* replica loops: r steps 20 mv at 3 us; overshoot of sn and sp past their 3.9 us values
let sn0 = -1
let sp0 = -1
let snf = -1
let spf = -1
let snm = -1
let spm = -1
meas tran sn0 find v(x1.sn) at=2.99u
meas tran sp0 find v(x1.sp) at=2.99u
meas tran snf find v(x1.sn) at=3.9u
meas tran spf find v(x1.sp) at=3.9u
meas tran snm max v(x1.sn) from=3u to=3.9u
meas tran spm max v(x1.sp) from=3u to=3.9u
if ( sn0 > 0 ) & ( sp0 > 0 ) & ( snf > 0 ) & ( spf > 0 ) & ( snm > 0 ) & ( spm > 0 )
  let osn = (snm - snf)/(snf - sn0)*100
  let osp = (spm - spf)/(spf - sp0)*100
  * the peak includes the settled value: no overshoot reads 0, not a rounding below it
  let osn = osn*(osn gt 0)
  let osp = osp*(osp gt 0)
  echo "loop_n_os_pct = $&osn"
  echo "loop_p_os_pct = $&osp"
else
  let fail = 1
end
* supply currents: fast high (1.0-1.45 us), fast low (2.0-2.45 us), en low with vpp
* charged (4.5-5 us) and with vpp at 0 (5.5-6 us)
let idd1 = 1
let ipp1 = 1
let idd2 = 1
let ipp2 = 1
let idd0 = 1
let ipp0 = 1
let idd3 = 1
let ipp3 = 1
meas tran idd2 avg i(Vdd) from=1.0u to=1.45u
meas tran ipp2 avg i(Vpp) from=1.0u to=1.45u
meas tran idd1 avg i(Vdd) from=2.0u to=2.45u
meas tran ipp1 avg i(Vpp) from=2.0u to=2.45u
meas tran idd0 avg i(Vdd) from=4.5u to=5u
meas tran ipp0 avg i(Vpp) from=4.5u to=5u
meas tran idd3 avg i(Vdd) from=5.5u to=6u
meas tran ipp3 avg i(Vpp) from=5.5u to=6u
if ( idd1 > 0 ) | ( ipp1 > 0 ) | ( idd2 > 0 ) | ( ipp2 > 0 )
  echo "vgen: a supply current is missing"
  let fail = 1
end
let a1 = -idd1*1e6
let a2 = -ipp1*1e6
let a3 = -idd2*1e6
let a4 = -ipp2*1e6
let a5 = (abs(idd0) + abs(ipp0))*1e9
* with vpp at 0, vpsg's stored charge leaves through mf's body diode into vpp: only a
* current drawn from vpp counts
let ipp3d = ipp3*(ipp3 lt 0)
let a6 = (abs(idd3) + abs(ipp3d))*1e9
echo "idd_on_ua = $&a1"
echo "ipp_on_ua = $&a2"
echo "idd_fast_ua = $&a3"
echo "ipp_fast_ua = $&a4"
echo "ioff_na = $&a5"
echo "ioff_vpp0_na = $&a6"
if fail > 0
  quit 1
end
.endc
.end
