model block: bitline and cell capacitances, and the access device's threshold at v_sb = vdd
* the column (cells/column.spice: the 127 lumped rows, the bitline wire, the drivers) with the
* sense core, every command low and pd low, so that pre, wl, psg, res, sap and sae are low as
* the cell shares its charge; vpp, vblp and vpsg held by sources on the rails' nets. an ac source
* on one bitline (the other an ac ground), both at vdd/2, gives its capacitance with the
* selected cell's wordline off: c_bl (bl, the critical cell's line) and c_blb. c_s: the storage
* node's capacitance, from an ac source on it (wordline off, bl at vdd/2). v_t,a: the access
* device diode-connected (bl and wl joined) at 100 na*w/l with its source (the storage node) at
* vdd, the read deck's replica. prints name = value.
.include cells/column.spice
.param vppx={vdd+2.0}
Vss vss 0 0
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vc0 c0 0 0
Vbl bl 0 dc {vdd/2} ac 0
Vblb blb 0 dc {vdd/2} ac 0
Vblp vblp 0 {vdd/2}
Vpp xcol.vpp 0 {vppx}
Vpsg xcol.vpsg 0 {vdd/2+1.3}
Xcol c0 pd c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 vpp_ok bl blb wl pre res psg bst sae sap we vblp vdd vss column
Xcore bl blb wl pre res psg bst sae sap we c0 pd dout vblp vdd vss core
* the cell alone for c_s and v_t,a
Xc1 bl1 wl1 vss vss cell1t1c
Vbl1 bl1 0 {vdd/2}
Vwl1 wl1 0 0
Vsn xc1.sn 0 dc 0 ac 1
Xc2 dg dg vss vss cell1t1c
Vsn2 xc2.sn 0 {vdd}
Ia vdd dg {100n*0.42/0.5}
.control
set num_threads=1
op
let vta = v(dg) - v(vdd)
echo "vt_access_v = $&vta"
alter vbl ac = 1
ac lin 1 1meg 1meg
let cbl = -imag(i(vbl))/(2*pi*1e6)
let cs = -imag(i(vsn))/(2*pi*1e6)
echo "c_bl_f = $&cbl"
destroy all
alter vbl ac = 0
alter vblb ac = 1
ac lin 1 1meg 1meg
let cblb = -imag(i(vblb))/(2*pi*1e6)
echo "c_blb_f = $&cblb"
* c_s at the storage node's level swept over its range (0, vdd/2, vdd): its mean
let csum = 0
foreach vsn 0 0.9 1.8
  alter vsn dc = $vsn
  destroy all
  ac lin 1 1meg 1meg
  let csk = -imag(i(vsn))/(2*pi*1e6)
  echo "c_s_at_$vsn = $&csk"
end
.endc
.end
