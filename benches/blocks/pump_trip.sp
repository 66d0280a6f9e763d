pump trip bench: detector thresholds with the clock stopped, VPP forced up then down slowly
Vdd vdd 0 {vdd}
Vclk clk 0 0
Ven en 0 pwl(0 0 50p {vdd} 40u {vdd})
* VPP 2 V (the detector settles), up to 4.8 V and back to 2 V (0.14 V/us)
Vpp vpp 0 pwl(0 2 1u 2 21u 4.8 41u 2)
X1 clk en vpp vpp_ok vdd 0 pump
.save v(vdd) v(vpp) v(vpp_ok) v(x1.run)
.tran 2n 41u
.control
set num_threads=1
run
let fail = 0
let vth = mean(v(vdd))/2
* going up: the pump stops (run falls), then vpp_ok rises; going down: the pump starts, vpp_ok falls
let tstop = -1
let tok = -1
let trun = -1
let tlow = -1
meas tran tstop when v(x1.run)=vth fall=1 from=1u
meas tran tok when v(vpp_ok)=vth rise=1 from=1u
meas tran trun when v(x1.run)=vth rise=1 from=21u
meas tran tlow when v(vpp_ok)=vth fall=1 from=21u
if ( tstop > 0 & tok > 0 & trun > 0 & tlow > 0 )
  let vstop = 2 + (tstop - 1e-6)*1.4e5
  let vokup = 2 + (tok - 1e-6)*1.4e5
  let vrun = 4.8 - (trun - 21e-6)*1.4e5
  let voklo = 4.8 - (tlow - 21e-6)*1.4e5
  echo "vpp_trip_stop_v = $&vstop"
  echo "vpp_trip_run_v = $&vrun"
  echo "vpp_ok_rise_v = $&vokup"
  echo "vpp_ok_fall_v = $&voklo"
else
  let fail = 1
end
if fail > 0
  quit 1
end
.endc
.end
