model block: the wordline pump's level, its sag per operation and its recovery, with the rails
* the pump (cells/pump.spice) on its drivers' load and the generator (cells/vgen.spice) as in
* benches/pump.sp, started at the read's levels (vpp = vdd + 2 v, vblp = vdd/2, vpsg = vdd/2 +
* 1.3 v) with en high: 0.6 us to settle, then 20 back-to-back operations (one every 36 ns: pre
* low for 32 ns, wl 20 ns, psg 4 ns), then idle to 1.6 us. prints name = value:
*   vpp_reg_v     mean vpp over the idle 0.4 to 0.6 us (the regulated level)
*   vpp_sag_v     vpp at an operation's start less its lowest value within that operation, the mean
*                 over the 20 operations
*   vpp_rec_vpns  the recovery slope after the last operation: 90 % of (vpp_reg - the lowest vpp
*                 after it) over the time from that low to its 90 % point
*   vblp_v vpsg_v the generator's rails at 0.6 us, as the operations begin
*   t_op_ns       the operations' period
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
Ven en 0 {vdd}
Xpump clk en vpp vpp_ok vdd 0 pump
Xgen en 0 vblp vpsg vpp vdd 0 vgen
Xdwl wlc 0 wl vpp vdd 0 wldrv wpo=1 wno=1.5 wnu=0.7 wpg=0.5 wng=0.7
Xdpre prec 0 pre vpp vdd 0 wldrv wpo=1.5 wno=2.5 wnu=1 wpg=0.5 wng=0.7
Xdpsg psgc 0 psg vpsg vdd 0 wldrv
Cwl wl 0 60f
Cpre pre 0 40f
Cpsg psg 0 45f
* one operation every top (nine clock periods: eight steps and the idle one)
.param top=36n
.csparam top=top
Vprec prec 0 pulse({vdd} 0 0.601u 100p 100p 31.9n {top} 20)
Vwlc wlc 0 pulse(0 {vdd} 0.609u 100p 100p 19.9n {top} 20)
Vpsgc psgc 0 pulse(0 {vdd} 0.613u 100p 100p 3.9n {top} 20)
.ic v(vpp)={vdd+2.0} v(vblp)={vdd/2} v(vpsg)={vdd/2+1.3}
.save v(vpp) v(vblp) v(vpsg)
.tran 0.2n 1.6u
.control
set num_threads=1
run
let fail = 0
let vreg = -1
meas tran vreg avg v(vpp) from=0.4u to=0.6u
let vbl = -1
let vps = -1
meas tran vbl find v(vblp) at=0.6u
meas tran vps find v(vpsg) at=0.6u
if ( vreg < 0 ) | ( vbl < 0 ) | ( vps < 0 )
  let fail = 1
end
let sagsum = 0
let k = 0
while k < 20
  let t0 = 0.601e-6 + k*top
  let t1 = t0 + top
  let vs = -1
  let vl = -1
  meas tran vs find v(vpp) at=$&t0
  meas tran vl min v(vpp) from=$&t0 to=$&t1
  if ( vs < 0 ) | ( vl < 0 )
    let fail = 1
  end
  let sagsum = sagsum + vs - vl
  let k = k + 1
end
let sag = sagsum/20
* recovery after the last operation (the twentieth ends at 0.601 us + 20 top = 1.321 us)
let tlo = -1
let vlo = -1
meas tran vlo min v(vpp) from=1.31u to=1.6u
meas tran tlo min_at v(vpp) from=1.31u to=1.6u
let v90 = vlo + 0.9*(vreg - vlo)
let t90 = -1
if tlo > 0
  meas tran t90 when v(vpp)=$&v90 rise=1 td=$&tlo
end
if ( vlo < 0 ) | ( tlo < 0 ) | ( t90 < 0 )
  echo "pump: no recovery found"
  let fail = 1
end
if fail > 0
  quit 1
end
let rec = (v90 - vlo)/((t90 - tlo)*1e9)
echo "vpp_reg_v = $&vreg"
echo "vpp_sag_v = $&sag"
echo "vpp_rec_vpns = $&rec"
echo "vblp_v = $&vbl"
echo "vpsg_v = $&vps"
let topn = top*1e9
echo "t_op_ns = $&topn"
.endc
.end
