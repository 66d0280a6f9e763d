model block: the sa node's capacitance against its level, bst high, on the sense core
* the sense core (core, extracted once drawn) with every control low as in the charge transfer
* (pre, psg, res, sae, sap, we and wl low), bst at its high level vbst, the bitlines at vdd/2.
* sources on the sa nodes (xcore.sa, xcore.sab) hold them at one level v; an ac source on sa
* alone gives c_sa = dq/dv of the node, boost capacitor, devices and wires, sab an ac ground.
* prints 'csa_pt v c_sa' (v, f). vbst comes from the bench script (the generator's vblp)
.param vbst=0.9
Vss vss 0 0
Vdd vdd 0 {vdd}
Vbl bl 0 {vdd/2}
Vblb blb 0 {vdd/2}
Vblp vblp 0 {vdd/2}
Vbst bst 0 {vbst}
Xcore bl blb vss vss vss vss bst vss vss vss vss vss dout vblp vdd vss core
Vsa xcore.sa 0 dc 2 ac 1
Vsab xcore.sab 0 dc 2
.control
set num_threads=1
let k = 0
while k < 101
  let v = 0.6 + 0.02*k
  alter vsa dc = v
  alter vsab dc = v
  ac lin 1 1meg 1meg
  let c = -imag(i(vsa))/(2*pi*1e6)
  echo "csa_pt $&v $&c"
  destroy all
  let k = k + 1
end
echo "csa_done = 1"
.endc
.end
