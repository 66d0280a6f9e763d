vgen block bench: settled VBLP and VPSG, settling from en (fast high), VPSG droop at a PSG edge, supply current
Vdd vdd 0 {vdd}
* VPP as the regulated pump would hold it (ideal here)
Vpp vpp 0 3.7
* en rises at 10 ns with every node at 0 and fast high; fast falls at 1.0 us; en falls at 3.0 us
Ven en 0 pwl(0 0 10n 0 10.1n {vdd} 3u {vdd} 3.0001u 0)
Vfast fast 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
X1 en fast vblp vpsg vpp vdd 0 vgen
* a PSG driver on vpsg switching a 30 fF line from 0 V at 2.5 us (pulse 4 ns)
Vpsgin psgin 0 pwl(0 0 2.5u 0 2.5001u {vdd} 2.504u {vdd} 2.5041u 0)
Vpd pdrv 0 0
Xdrv psgin pdrv psg vpsg vdd 0 wldrv
Cpsg psg 0 30f
.ic v(vblp)=0 v(vpsg)=0 v(x1.gn)=0 v(x1.gf)=0 v(x1.rp)=0 v(x1.qg)=0
.save v(vblp) v(vpsg) v(psg) i(Vdd) i(Vpp)
.tran 0.2n 4u
.control
set num_threads=1
run
let fail = 0
* values with fast high (at 1 us) and fast low (at 2.45 us)
meas tran vblpf find v(vblp) at=0.99u
meas tran vpsgf find v(vpsg) at=0.99u
meas tran vblps find v(vblp) at=2.45u
meas tran vpsgs find v(vpsg) at=2.45u
if vblps > 0 & vpsgs > 0 & vblpf > 0 & vpsgf > 0
  echo "vblp_v = $&vblps"
  echo "vpsg_v = $&vpsgs"
  let d1 = (vblps - vblpf)*1e3
  let d2 = (vpsgs - vpsgf)*1e3
  echo "vblp_fast_step_mv = $&d1"
  echo "vpsg_fast_step_mv = $&d2"
else
  let fail = 1
end
* settling from en (fast high): last time each is more than 10 mV from its 1 us value
let win = (time gt 10e-9) * (time lt 0.99e-6)
let eb = abs(v(vblp) - vblpf) gt 0.01
let ep = abs(v(vpsg) - vpsgf) gt 0.01
let tsb = (vecmax(time * eb * win) - 10e-9)*1e9
let tsp = (vecmax(time * ep * win) - 10e-9)*1e9
echo "t_settle_vblp_ns = $&tsb"
echo "t_settle_vpsg_ns = $&tsp"
* droop at the PSG edge
meas tran vpsgmin min v(vpsg) from=2.5u to=2.54u
meas tran psghi find v(psg) at=2.503u
if vpsgmin > 0
  let dr = (vpsgs - vpsgmin)*1e3
  echo "vpsg_droop_mv = $&dr"
  echo "psg_high_v = $&psghi"
else
  let fail = 1
end
* supply currents: en high fast low (2.0-2.45 us), en low (3.5-4 us)
meas tran idd1 avg i(Vdd) from=2.0u to=2.45u
meas tran ipp1 avg i(Vpp) from=2.0u to=2.45u
meas tran idd0 avg i(Vdd) from=3.5u to=4u
meas tran ipp0 avg i(Vpp) from=3.5u to=4u
let a1 = -idd1*1e6
let a2 = -ipp1*1e6
let a3 = -idd0*1e9
let a4 = -ipp0*1e9
echo "idd_on_ua = $&a1"
echo "ipp_on_ua = $&a2"
echo "idd_off_na = $&a3"
echo "ipp_off_na = $&a4"
if fail > 0
  quit 1
end
.endc
.end
