pump power-down bench: en low, CLK gated low, VDD current of the pump with VPP still charged (4.2 V) and with VPP at 0
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vclk clk 0 0
Ven en 0 0
X1 clk en vpp1 ok1 vdd1 0 pump
X2 clk en vpp2 ok2 vdd2 0 pump
.ic v(vpp1)=4.2 v(vpp2)=0
.save v(vpp1) v(vpp2) v(ok1) v(ok2) i(Vdd1) i(Vdd2)
.tran 1n 3u
.control
set num_threads=1
run
let fail = 0
let i1 = 1
let i2 = 1
meas tran i1 avg i(Vdd1) from=2u to=3u
meas tran i2 avg i(Vdd2) from=2u to=3u
meas tran va find v(vpp1) at=2u
meas tran vb find v(vpp1) at=3u
meas tran okmax max v(ok1) from=0.1u to=3u
if ( i1 < 1 & i2 < 1 )
  let a1 = -i1*1e9
  let a2 = -i2*1e9
  echo "i_pd_vpp_charged_na = $&a1"
  echo "i_pd_vpp0_na = $&a2"
else
  let fail = 1
end
* VPP's own decay (reservoir ~4 pF): its leakage, not drawn from VDD
let dv = (va - vb)*1e3
let ileak = (va - vb)*4e-12/1e-6*1e9
echo "vpp_decay_mv_per_us = $&dv"
echo "i_vpp_leak_na = $&ileak"
echo "vpp_ok_pd_max_v = $&okmax"
if fail > 0
  quit 1
end
.endc
.end
