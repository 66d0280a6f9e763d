pump bench: wordline pump alone, unloaded, CLK 250 MHz, en raised at t=0 from VPP = 0, 5 us
Vdd vdd 0 {vdd}
* CLK 250 MHz, 100 ps edges, ideal
Vclk clk 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
* en raised at t = 0
Ven en 0 pwl(0 0 50p {vdd} 10u {vdd})
X1 clk en vpp vpp_ok vdd 0 pump
.ic v(vpp)=0
.save v(vpp) v(vpp_ok) i(Vdd)
.tran 0.1n 5u
.control
set num_threads=1
run
let fail = 0
meas tran vppmax max v(vpp) from=0 to=5u
meas tran vppset avg v(vpp) from=4u to=5u
meas tran vppmin4 min v(vpp) from=4u to=5u
meas tran tok when v(vpp_ok)=0.9 rise=1
meas tran idd avg i(Vdd) from=4u to=5u
if vppmax > 0
  echo "vpp_max_v = $&vppmax"
else
  let fail = 1
end
if vppset > 0
  echo "vpp_settled_v = $&vppset"
  let rip = (vppmax - vppmin4)*1e3
  echo "vpp_span_mv = $&rip"
else
  let fail = 1
end
if tok > 0
  let tokn = tok*1e9
  echo "t_ok_ns = $&tokn"
else
  let fail = 1
end
let iq = -idd*1e6
echo "idd_settled_ua = $&iq"
if fail > 0
  quit 1
end
.endc
.end
