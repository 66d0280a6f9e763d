wldrv block bench: delay and VH charge per transition pair (WL 60 fF and PRE 40 fF on VPP, PSG 40 fF on 2.1 V), static current, pd hold with vh collapsed
* supplies
Vdd vdd 0 {vdd}
* VPP rail near the pump's target (3.4 V at 1.62 V), one source per driver so that each
* driver's charge is measured alone; PSG rail at the low end of VPSG. All collapsed to 0
* from 300 ns (pd high) to check the pd hold
Vh1 vh1 0 pwl(0 {vdd+1.78} 300n {vdd+1.78} 305n 0)
Vh1p vh1p 0 pwl(0 {vdd+1.78} 300n {vdd+1.78} 305n 0)
Vh2 vh2 0 pwl(0 2.1 300n 2.1 305n 0)
* inputs: pd high until 4 ns; in pulse 10-20 ns; in high from 100 ns; pd high from 200 ns
Vpd pd 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 200n 0 200.1n {vdd})
Vin in 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 100n 0 100.1n {vdd})
Xwl in pd wl vh1 vdd 0 wldrv
Xpre in pd pre vh1p vdd 0 wldrv
Xpsg in pd psg vh2 vdd 0 wldrv
Cwl wl 0 60f
Cpre pre 0 40f
Cpsg psg 0 40f
.save v(in) v(wl) v(pre) v(psg) i(Vdd) i(Vh1) i(Vh1p) i(Vh2)
.tran 5p 400n
.control
set num_threads=1
run
let fail = 0
meas tran vmid find v(in) at=15n
let vm = vmid/2
meas tran vh1v find v(wl) at=15n
let vw = vh1v/2
let tr1 = -1
let tf1 = -1
let tr2 = -1
let tf2 = -1
let tr3 = -1
meas tran tr1 trig v(in) val=vm rise=1 targ v(wl) val=vw rise=1
meas tran tf1 trig v(in) val=vm fall=1 targ v(wl) val=vw fall=1
meas tran tr2 trig v(in) val=vm rise=1 targ v(pre) val=vw rise=1
meas tran tf2 trig v(in) val=vm fall=1 targ v(pre) val=vw fall=1
meas tran tr3 trig v(in) val=vm rise=1 targ v(psg) val=1.05 rise=1
meas tran tf3 trig v(in) val=vm fall=1 targ v(psg) val=1.05 fall=1
if ( tr1 > 0 & tf1 > 0 & tr2 > 0 & tf2 > 0 & tr3 > 0 & tf3 > 0 )
  let t1 = tr1*1e9
  let t2 = tf1*1e9
  let t3 = tr2*1e9
  let t4 = tf2*1e9
  let t5 = tr3*1e9
  let t6 = tf3*1e9
  echo "t_rise_wl_ns = $&t1"
  echo "t_fall_wl_ns = $&t2"
  echo "t_rise_pre_ns = $&t3"
  echo "t_fall_pre_ns = $&t4"
  echo "t_rise_psg_ns = $&t5"
  echo "t_fall_psg_ns = $&t6"
else
  let fail = 1
end
* charge from each vh rail over one rise and fall (5-40 ns), and from VDD for all three
let q1 = 1
let q2 = 1
let q3 = 1
let qd = 1
meas tran q1 integ i(Vh1) from=5n to=40n
meas tran q2 integ i(Vh1p) from=5n to=40n
meas tran q3 integ i(Vh2) from=5n to=40n
meas tran qd integ i(Vdd) from=5n to=40n
if ( q1 < 0 & q2 < 0 & q3 < 0 & qd < 0 )
  let a1 = -q1*1e12
  let a2 = -q2*1e12
  let a3 = -q3*1e12
  let a4 = a1 + a2
  let a5 = -qd*1e12
  echo "q_vh_wl_pc = $&a1"
  echo "q_vh_pre_pc = $&a2"
  echo "q_vh_psg_pc = $&a3"
  echo "q_vh_pc = $&a4"
  echo "q_vdd_pc = $&a5"
else
  let fail = 1
end
* static currents (nA), VDD and all rails together, three drivers, 40-50 ns after each event
let itot = -i(Vdd) - i(Vh1) - i(Vh1p) - i(Vh2)
meas tran iidle avg itot from=60n to=100n
meas tran ion avg itot from=150n to=200n
meas tran ipd avg itot from=250n to=300n
meas tran ipd0 avg itot from=350n to=400n
meas tran vo1max max v(wl) from=202n to=400n
meas tran vo2max max v(pre) from=202n to=400n
meas tran vo3max max v(psg) from=202n to=400n
meas tran vhi1 find v(wl) at=198n
meas tran vhi3 find v(psg) at=198n
let a1 = iidle*1e9
let a2 = ion*1e9
let a3 = ipd*1e9
let a4 = ipd0*1e9
let a5 = max(max(vo1max, vo2max), vo3max)*1e3
let a6 = vhi1
let a7 = vhi3
echo "i_idle_na = $&a1"
echo "i_on_na = $&a2"
echo "i_pd_na = $&a3"
echo "i_pd_vh0_na = $&a4"
echo "out_pd_max_mv = $&a5"
echo "out_hi_wl_v = $&a6"
echo "out_hi_psg_v = $&a7"
if fail > 0
  quit 1
end
.endc
.end
