pump bench: wordline pump with its real load (WL and PRE drivers on VPP, vgen and a PSG driver on VPSG), en raised at t=0 from VPP = 0, back-to-back operations 1.2-4.0 us, idle to 5 us
Vdd vdd 0 {vdd}
* the pump has its own VDD source, so that its charge per operation is measured alone
Vddp vddp 0 {vdd}
* CLK 250 MHz, 100 ps edges, ideal; rising edges at 1 ns + k*4 ns
Vclk clk 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
* en raised at t = 0
Ven en 0 pwl(0 0 50p {vdd} 10u {vdd})
Xpump clk en vpp vpp_ok vddp 0 pump
* loads on VPP, each through its own ammeter: WL and PRE drivers, and the generator (en high,
* fast low) whose VPSG feeds the PSG driver
Vmwl vpp vhwl 0
Vmpre vpp vhpre 0
Vmgen vpp vhgen 0
Xgen en 0 vblp vpsg vhgen vdd 0 vgen
* the drivers sized as in the column; the lines keep their upper estimates below
Xdwl wlc 0 wl vhwl vdd 0 wldrv wpo=1 wno=1.5 wnu=0.7 wpg=0.5 wng=0.7
Xdpre prec 0 pre vhpre vdd 0 wldrv wpo=1.5 wno=2.5 wnu=1 wpg=0.5 wng=0.7 wlg=0.5
Xdpsg psgc 0 psg vpsg vdd 0 wldrv
Cwl wl 0 60f
Cpre pre 0 40f
Cpsg psg 0 45f
* back-to-back operations, one every 36 ns (nine periods) from 1.2 us (op start on a CLK edge,
* 1.201 us) to 4.0 us: PRE falls at the op start and rises at its end (period 8), WL high in
* periods 2-6, PSG high in period 3. vpp_ok must be up by 1.2 us (t_ok_ns).
Vprec prec 0 pulse({vdd} 0 1.201u 100p 100p 31.9n 36n 78)
Vwlc wlc 0 pulse(0 {vdd} 1.209u 100p 100p 19.9n 36n 78)
Vpsgc psgc 0 pulse(0 {vdd} 1.213u 100p 100p 3.9n 36n 78)
.ic v(vpp)=0 v(vpsg)=0 v(vblp)=0
.save v(vdd) v(vpp) v(vpp_ok) v(vpsg) i(Vddp) i(Vmwl) i(Vmpre) i(Vmgen)
.tran 0.2n 5u
.control
set num_threads=1
run
let fail = 0
let vdd0 = mean(v(vdd))
let vth = vdd0/2
* ceiling: the highest VPP over the whole run (start-up overshoot, ops, idle)
let vppmax = -1
meas tran vppmax max v(vpp) from=0 to=5u
if vppmax > 0
  echo "vpp_max_v = $&vppmax"
else
  let fail = 1
end
* en to vpp_ok
let tok = -1
meas tran tok when v(vpp_ok)=vth rise=1
if tok > 0
  let tokn = tok*1e9
  echo "t_ok_ns = $&tokn"
else
  let fail = 1
end
* under back-to-back operations after settling: the 50 ops from 2.2 us (op start 2.209 us)
* to 4.009 us
let vset = -1
let vmin = -1
meas tran vset avg v(vpp) from=2.209u to=4.009u
meas tran vmin min v(vpp) from=2.209u to=4.009u
if ( vset > 0 & vmin > 0 )
  echo "vpp_settled_v = $&vset"
  echo "vpp_min_v = $&vmin"
else
  let fail = 1
end
* sag of one operation: VPP at the op start less the lowest VPP in that op, worst of the last 10
let sagw = 0
let k = 40
while k < 50
  let t0 = 2.209e-6 + k*36e-9
  let t1 = t0 + 36e-9
  let vs = -1
  let vl = -1
  meas tran vs find v(vpp) at=$&t0
  meas tran vl min v(vpp) from=$&t0 to=$&t1
  if ( vs > 0 & vl > 0 )
    let sg = vs - vl
    if sg > sagw
      let sagw = sg
    end
  else
    let fail = 1
  end
  let k = k + 1
end
let sagmv = sagw*1e3
echo "vpp_sag_mv = $&sagmv"
* charge per operation over the same 50 ops: from VPP into the loads, and from VDD into the pump
let qa = 1
let qb = 1
let qc = 1
let qp = 1
meas tran qa integ i(Vmwl) from=2.209u to=4.009u
meas tran qb integ i(Vmpre) from=2.209u to=4.009u
meas tran qc integ i(Vmgen) from=2.209u to=4.009u
meas tran qp integ i(Vddp) from=2.209u to=4.009u
if ( qa > 0 & qb > 0 & qc > 0 & qp < 0 )
  let qvpp = (qa + qb + qc)/50*1e12
  let qgen = qc/50*1e12
  let qvdd = -qp/50*1e12
  let epump = qvdd*vdd0
  echo "q_vpp_pc = $&qvpp"
  echo "q_vpp_gen_pc = $&qgen"
  echo "q_vdd_pump_pc = $&qvdd"
* vdd charge drawn for each unit of charge delivered to vpp (3 at best for two stages, r27)
  let qratio = qvdd/qvpp
  echo "q_ratio = $&qratio"
  echo "e_pump_pj = $&epump"
else
  let fail = 1
end
* vpp_ok falls after its first rise (must be 0)
let okd = v(vpp_ok) gt vth
let n = length(okd)
let oka = okd[0,n-2]
let okb = okd[1,n-1]
let drops = mean(oka*(1 - okb))*(n - 1)
echo "vpp_ok_drops = $&drops"
* idle after the last operation, and the ripple there
let vidle = -1
let vimin = -1
let vimax = -1
meas tran vidle avg v(vpp) from=4.5u to=5u
meas tran vimin min v(vpp) from=4.5u to=5u
meas tran vimax max v(vpp) from=4.5u to=5u
if ( vidle > 0 & vimin > 0 )
  let rip = (vimax - vimin)*1e3
  echo "vpp_idle_v = $&vidle"
  echo "vpp_idle_ripple_mv = $&rip"
else
  let fail = 1
end
if fail > 0
  quit 1
end
.endc
.end
