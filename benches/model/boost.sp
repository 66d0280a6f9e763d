model block: the bctp's boost and the psg line, on the column's drivers, no cell selected
* the column (cells/column.spice: drivers, lumped rows, bitline wire) and the sense core with the
* read's phases from ideal commands: pre falls at t0, bst rises at t0 + 4 ns, psg for 4 ns from
* t0 + 12 ns; the wordline and sae stay low, so no cell shares and the latch does not fire. vpp,
* vblp and vpsg are held by sources at the pump block's levels (vppx, vblpx, vpsgx from the bench
* script). prints name = value:
*   vsa0_v     the boosted sa level, mean of sa and sab, as the psg line passes vblp rising (q
*              still off: its threshold with body effect is above 1 v)
*   vsa_cm_v   mean of sa and sab as the psg line falls through vdd/2 (the latch's common mode)
*   t_psg_v    time of the psg line passing vblp rising (the start of the sampled psg.dat)
* and writes psg.dat: time, v(psg), over the whole run
.include cells/column.spice
.param vppx={vdd+2.0} vblpx={vdd/2} vpsgx={vdd/2+1.3}
.param t0=10n tr=100p
Vss vss 0 0
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vc0 c0 0 0
Vblp vblp 0 {vblpx}
Vpp xcol.vpp 0 {vppx}
Vpsg xcol.vpsg 0 {vpsgx}
Vprec prec 0 pwl(0 {vdd} {t0} {vdd} {t0+tr} 0)
Vbstc bstc 0 pwl(0 0 {t0+4n} 0 {t0+4n+tr} {vdd})
Vpsgc psgc 0 pwl(0 0 {t0+12n} 0 {t0+12n+tr} {vdd} {t0+16n} {vdd} {t0+16n+tr} 0)
Xcol c0 pd c0 c0 c0 prec c0 bstc c0 psgc c0 c0 c0 vpp_ok bl blb wl pre res psg bst sae sap we vblp vdd vss column
Xcore bl blb wl pre res psg bst sae sap we c0 pd dout vblp vdd vss core
.save v(psg) v(xcore.sa) v(xcore.sab) v(bl) v(blb) v(bst) v(pre) v(vblp) v(vdd)
.tran 20p 34n
.control
set num_threads=1
run
let fail = 0
let vcm = (v(xcore.sa) + v(xcore.sab))/2
let vbx = v(vblp)[0]
let vh = v(vdd)[0]/2
let tps = -1
let tpf = -1
meas tran tps when v(psg)=$&vbx rise=1
meas tran tpf when v(psg)=$&vh fall=1
if ( tps < 0 ) | ( tpf < 0 )
  echo "boost: no psg edge"
  quit 1
end
let v0 = -1
let vc = -1
meas tran v0 find vcm at=$&tps
meas tran vc find vcm at=$&tpf
if ( v0 < 0 ) | ( vc < 0 )
  quit 1
end
echo "vsa0_v = $&v0"
echo "vsa_cm_v = $&vc"
echo "t_psg_v = $&tps"
set wr_singlescale
wrdata psg.dat v(psg)
.endc
.end
