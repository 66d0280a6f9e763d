wldrv block bench: delay into 60 fF at vh = 3.9 V and 2.2 V, static current, pd hold with vh collapsed
* supplies
Vdd vdd 0 {vdd}
* vh rails: held, then collapsed to 0 from 300 ns (pd high) to check the pd hold
Vh1 vh1 0 pwl(0 3.9 300n 3.9 305n 0)
Vh2 vh2 0 pwl(0 2.2 300n 2.2 305n 0)
* inputs: pd high until 4 ns; in pulse 10-20 ns; in high from 100 ns; pd high from 200 ns
Vpd pd 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 200n 0 200.1n {vdd})
Vin in 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 100n 0 100.1n {vdd})
X1 in pd out1 vh1 vdd 0 wldrv
X2 in pd out2 vh2 vdd 0 wldrv
C1 out1 0 60f
C2 out2 0 60f
.save v(in) v(out1) v(out2) i(Vdd) i(Vh1) i(Vh2)
.tran 5p 400n
.control
set num_threads=1
run
let fail = 0
meas tran vmid find v(in) at=15n
let vm = vmid/2
meas tran tr39 trig v(in) val=vm rise=1 targ v(out1) val=1.95 rise=1
meas tran tf39 trig v(in) val=vm fall=1 targ v(out1) val=1.95 fall=1
meas tran tr22 trig v(in) val=vm rise=1 targ v(out2) val=1.1 rise=1
meas tran tf22 trig v(in) val=vm fall=1 targ v(out2) val=1.1 fall=1
* static currents (nA), VDD and both rails together, two drivers, 40-50 ns after each event
let itot = -i(Vdd) - i(Vh1) - i(Vh2)
meas tran iidle avg itot from=60n to=100n
meas tran ion avg itot from=150n to=200n
meas tran ipd avg itot from=250n to=300n
meas tran ipd0 avg itot from=350n to=400n
meas tran vo1max max v(out1) from=202n to=400n
meas tran vo2max max v(out2) from=202n to=400n
meas tran vhi1 find v(out1) at=198n
meas tran vhi2 find v(out2) at=198n
if ( tr39 > 0 & tf39 > 0 & tr22 > 0 & tf22 > 0 )
  let t1 = tr39*1e9
  let t2 = tf39*1e9
  let t3 = tr22*1e9
  let t4 = tf22*1e9
  echo "t_rise_vh39_ns = $&t1"
  echo "t_fall_vh39_ns = $&t2"
  echo "t_rise_vh22_ns = $&t3"
  echo "t_fall_vh22_ns = $&t4"
else
  let fail = 1
end
let a1 = iidle*1e9
let a2 = ion*1e9
let a3 = ipd*1e9
let a4 = ipd0*1e9
let a5 = max(vo1max, vo2max)*1e3
let a6 = vhi1
let a7 = vhi2
echo "i_idle_na = $&a1"
echo "i_on_na = $&a2"
echo "i_pd_na = $&a3"
echo "i_pd_vh0_na = $&a4"
echo "out_pd_max_mv = $&a5"
echo "out_hi_vh39_v = $&a6"
echo "out_hi_vh22_v = $&a7"
if fail > 0
  quit 1
end
.endc
.end
