model block: the latch's input-referred offset, one mismatch draw, from the n-pair's balance point
* the latch (cells/sa.spice) with the kit's mismatch switched on (the bench script sets the seed
* after signoff's header); sae high, so the tail conducts; sap, we, din and pd low; the bitlines
* at vdd/2. the sa nodes on sources at vcm + d/2 and vcm - d/2, vcm the sa nodes' common mode as
* the latch fires (the boost block's vsa_cm_v, from the bench script). the n-pair's two drain
* currents are equal at the latch's metastable point: vos_mv is the d where i(sa) = i(sab),
* positive when sa must be that much above sab to read 1. a stand-in for the offset bench's
* transient search (benches/offset.sp): static, the n-pair alone (no q pair, no load or
* capacitance mismatch)
.param MC_MM_SWITCH=1
.param vcm=2.0
Vss vss 0 0
Vdd vdd 0 {vdd}
Vbl bl 0 {vdd/2}
Vblb blb 0 {vdd/2}
Vsae sae 0 {vdd}
Vd d 0 0
Esa sa1 0 vol='vcm + v(d)/2'
Esab sab1 0 vol='vcm - v(d)/2'
Vsa sa1 sa 0
Vsab sab1 sab 0
Xl bl blb sa sab sae vss vss vss vss dout vdd vss sa
.control
set num_threads=1
dc vd -0.1 0.1 0.0005
let di = i(vsa) - i(vsab)
let vos = -1
meas dc vos when di=0
if vos < -0.5
  echo "latch: no balance point"
  quit 1
end
let vosmv = vos*1e3
echo "vos_mv = $&vosmv"
.endc
.end
