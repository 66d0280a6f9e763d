sense core alone: write 1, read, read, write 0, read, read at CLK = 4 ns
* The core (critical cell on BL, BCTP, latch and write) with ideal PWL/PULSE drives and ideal rails.
* Bitline loads: 120 fF lumped on BL and on BLB = the other 127 rows' access-device junctions
* (63 or 64 per line) plus the bitline wire; the core adds its own junctions on top.
* Rails: VDD = {vdd}, VBLP = {vdd/2}, VPP = 3.9 V (pump target: VDD + Vgs(access at V_SB = VDD) + 0.5),
* VPSG = 2.2 V at tt: VBLP 0.90 + Vt(Q at V_SB = 0.90 V) 1.06 + 0.25 V overdrive.
* BST high level = vbsthi = VDD/2 (the VBLP rail): the boost capacitor is inverted at PSG rise and
* depleted before PSG falls (boost_inv_c3_mv > 0 > boost_inv_c4_mv); with BST to VDD it is not.
* RES high level = vres = VDD (see Q_r in bctp.spice: at VPP the 0 restore stalls at 1.62 V cold).
* One operation = 8 periods c0..c7, then one idle period (PRE high): 36 ns; op k starts at 8 + 36k ns.
* c0 PRE falls; c1 BST rises; c2 WL rises; c3 PSG rises for tau = 4 ns; c4 PSG falls and SAE rises
* 0.75 ns later (R9), WE with DIN on a write; c5 RES and SAP rise; c7 WL and BST fall;
* end of c7 SAE, SAP, RES, WE fall and PRE rises 0.2 ns after them. Edges 150 ps.
.param vpp=3.9 vpsg=2.2 vbsthi={vdd/2} vres={vdd}
.param tr=150p
VDD vdd 0 {vdd}
VSS vss 0 0
VBLP vblp 0 {vdd/2}
VPD pd 0 0
VPRE pre 0 PULSE({vpp} 0 8n {tr} {tr} {32.2n-tr} 36n)
VBST bst 0 PULSE(0 {vbsthi} 12n {tr} {tr} {24n-tr} 36n)
VWL wl 0 PULSE(0 {vpp} 16n {tr} {tr} {20n-tr} 36n)
VPSG psg 0 PULSE(0 {vpsg} 20n {tr} {tr} {4n-tr} 36n)
VSAE sae 0 PULSE(0 {vdd} 24.75n {tr} {tr} {15.25n-tr} 36n)
VRES res 0 PULSE(0 {vres} 28n {tr} {tr} {12n-tr} 36n)
VSAP sap 0 PULSE(0 {vdd} 28n {tr} {tr} {12n-tr} 36n)
* writes: op 0 writes 1, op 3 writes 0; WE from c4 to the end of c7
VWE we 0 PWL(0 0 24n 0 24.15n {vdd} 40n {vdd} 40.15n 0 132n 0 132.15n {vdd} 148n {vdd} 148.15n 0)
VDIN din 0 PWL(0 {vdd} 44n {vdd} 44.15n 0)
XCORE bl blb wl pre res psg bst sae sap we din pd dout vblp vdd vss core
CBL bl 0 120f
CBLB blb 0 120f
CDOUT dout 0 5f
* Replica of the boost capacitor (same W/L) as a diode at 10 nA*W/L, source at the BST high level,
* body 0: its Vgs is the boost capacitor's inversion threshold at that body bias.
VBREP brep 0 {vbsthi}
IBREP 0 grep {10n*4/2}
XBREP grep grep brep 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
* Replica of Q (same W/L) at 100 nA*W/L with source at VBLP: Q's threshold at its body bias (sets VPSG).
IQREP 0 gq {100n*4.2/1.3}
XQREP gq gq vblp 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3
.ic v(xcore.xcell.sn)=0
.options method=gear
.tran 10p 224n
.save v(bl) v(blb) v(xcore.sa) v(xcore.sab) v(dout) v(xcore.xcell.sn) v(bst) v(grep) v(gq) v(psg) v(sae) v(brep) v(vblp) v(vdd) i(VDD)
.control
set num_threads=1
run
let nfail = 0
let vdd_v = v(vdd)[0]
* ---- helper vectors
let dbl = v(bl) - v(blb)
let dsa = v(xcore.sa) - v(xcore.sab)
let vtb = v(grep) - v(brep)
let vtq = v(gq) - v(vblp)
let vinv = v(xcore.sa) - v(bst) - (v(grep) - v(brep))
let vinvb = v(xcore.sab) - v(bst) - (v(grep) - v(brep))
* ---- thresholds (DC replicas)
let vtb_m = 1e30
meas tran vtb_m find vtb at=4n
if vtb_m > 1e29
  let nfail = nfail + 1
end
let vtq_m = 1e30
meas tran vtq_m find vtq at=4n
if vtq_m > 1e29
  let nfail = nfail + 1
end
* ---- read k=1 (stored 1), t0 = 44 ns
let dvbl1a = 1e30
meas tran dvbl1a find dbl at=55.98n
let dvsa1a = 1e30
meas tran dvsa1a find dsa at=60.75n
let vsa_boost = 1e30
meas tran vsa_boost find v(xcore.sa) at=56n
let dout1a = 1e30
meas tran dout1a find v(dout) at=67.9n
let sn_r1 = 1e30
meas tran sn_r1 find v(xcore.xcell.sn) at=73.15n
let vhi1 = 1e30
meas tran vhi1 find v(xcore.sa) at=60.75n
let tlat1 = 1e30
meas tran tlat1 when v(xcore.sab)=0.18 fall=1 td=60.75n
let tdout1 = 1e30
meas tran tdout1 when v(dout)=0.9 rise=1 td=60n
* ---- read k=2 (stored 1), t0 = 80 ns
let dvbl1b = 1e30
meas tran dvbl1b find dbl at=91.98n
let dvsa1b = 1e30
meas tran dvsa1b find dsa at=96.75n
let dout1b = 1e30
meas tran dout1b find v(dout) at=103.9n
let sn_r2 = 1e30
meas tran sn_r2 find v(xcore.xcell.sn) at=109.15n
* ---- read k=4 (stored 0), t0 = 152 ns
let dvbl0a = 1e30
meas tran dvbl0a find dbl at=163.98n
let dvsa0a = 1e30
meas tran dvsa0a find dsa at=168.75n
let dout0a = 1e30
meas tran dout0a find v(dout) at=175.9n
let sn_r4 = 1e30
meas tran sn_r4 find v(xcore.xcell.sn) at=181.15n
let inv3 = 1e30
meas tran inv3 find vinv at=164n
let inv4 = 1e30
meas tran inv4 find vinv at=167.98n
let inv3b = 1e30
meas tran inv3b find vinvb at=164n
let inv4b = 1e30
meas tran inv4b find vinvb at=167.98n
let blpre = 1e30
meas tran blpre find v(bl) at=167.98n
let blsae = 1e30
meas tran blsae find v(bl) at=168.74n
let blmin = 1e30
meas tran blmin min v(bl) from=167.98n to=171.9n
let vhi0 = 1e30
meas tran vhi0 find v(xcore.sab) at=168.75n
let tlat0 = 1e30
meas tran tlat0 when v(xcore.sa)=0.18 fall=1 td=168.75n
* ---- read k=5 (stored 0), t0 = 188 ns
let dvbl0b = 1e30
meas tran dvbl0b find dbl at=199.98n
let dvsa0b = 1e30
meas tran dvsa0b find dsa at=204.75n
let dout0b = 1e30
meas tran dout0b find v(dout) at=211.9n
* ---- write 1 (k=0): storage node 1 ns after WL falls
let sn_w1 = 1e30
meas tran sn_w1 find v(xcore.xcell.sn) at=37.15n
let sn_w0 = 1e30
meas tran sn_w0 find v(xcore.xcell.sn) at=145.15n
* ---- check every measure
foreach m vhi1 vhi0 dvbl1a dvsa1a vsa_boost dout1a sn_r1 tlat1 tdout1 dvbl1b dvsa1b dout1b sn_r2 dvbl0a dvsa0a dout0a sn_r4 inv3 inv4 inv3b inv4b blpre blsae blmin tlat0 dvbl0b dvsa0b dout0b sn_w1 sn_w0
  let chk = $m
  if chk > 1e29
    echo "measure failed: $m"
    let nfail = nfail + 1
  end
end
* ---- figures (signed so the right polarity is positive)
let dvsa1_r1_mv = dvsa1a*1000
let dvsa1_r2_mv = dvsa1b*1000
let dvsa0_r1_mv = -dvsa0a*1000
let dvsa0_r2_mv = -dvsa0b*1000
let dvsa1_mv = dvsa1_r1_mv
if dvsa1_r2_mv < dvsa1_mv
  let dvsa1_mv = dvsa1_r2_mv
end
let dvsa0_mv = dvsa0_r1_mv
if dvsa0_r2_mv < dvsa0_mv
  let dvsa0_mv = dvsa0_r2_mv
end
let dvbl1_mv = dvbl1a*1000
if dvbl1b*1000 < dvbl1_mv
  let dvbl1_mv = dvbl1b*1000
end
let dvbl0_mv = -dvbl0a*1000
if -dvbl0b*1000 < dvbl0_mv
  let dvbl0_mv = -dvbl0b*1000
end
let vsa_boost_v = vsa_boost
let bit_errors = 0
if dout1a < vdd_v/2
  let bit_errors = bit_errors + 1
end
if dout1b < vdd_v/2
  let bit_errors = bit_errors + 1
end
if dout0a > vdd_v/2
  let bit_errors = bit_errors + 1
end
if dout0b > vdd_v/2
  let bit_errors = bit_errors + 1
end
let v1_loss_mv = (vdd_v - sn_w1)*1000
let v0_write_mv = sn_w0*1000
let v1_restore_mv = sn_r1*1000
let v1_restore2_mv = sn_r2*1000
let v0_restore_mv = sn_r4*1000
let boost_inv_c3_mv = inv3*1000
let boost_inv_c4_mv = inv4*1000
let boost_invb_c3_mv = inv3b*1000
let boost_invb_c4_mv = inv4b*1000
let kickback_bl_mv = (blsae - blpre)*1000
let kickback_bl_min_mv = (blmin - blpre)*1000
let t_latch_ns = (tlat1 - 60.825n)*1e9
let t_latch0_ns = (tlat0 - 168.825n)*1e9
let t_sae_dout_ns = (tdout1 - 60.825n)*1e9
echo "dvsa0_mv = $&dvsa0_mv"
echo "dvsa1_mv = $&dvsa1_mv"
echo "dvsa0_r1_mv = $&dvsa0_r1_mv"
echo "dvsa0_r2_mv = $&dvsa0_r2_mv"
echo "dvsa1_r1_mv = $&dvsa1_r1_mv"
echo "dvsa1_r2_mv = $&dvsa1_r2_mv"
echo "dvbl0_mv = $&dvbl0_mv"
echo "dvbl1_mv = $&dvbl1_mv"
echo "vsa_boost_v = $&vsa_boost_v"
echo "bit_errors = $&bit_errors"
echo "vsa_hi1_v = $&vhi1"
echo "vsa_hi0_v = $&vhi0"
echo "v1_loss_mv = $&v1_loss_mv"
echo "v0_write_mv = $&v0_write_mv"
echo "v1_restore_mv = $&v1_restore_mv"
echo "v1_restore2_mv = $&v1_restore2_mv"
echo "v0_restore_mv = $&v0_restore_mv"
let vt_boost_mv = vtb_m*1000
echo "vt_boost_mv = $&vt_boost_mv"
let vt_q_mv = vtq_m*1000
echo "vt_q_mv = $&vt_q_mv"
echo "boost_inv_c3_mv = $&boost_inv_c3_mv"
echo "boost_inv_c4_mv = $&boost_inv_c4_mv"
echo "boost_invb_c3_mv = $&boost_invb_c3_mv"
echo "boost_invb_c4_mv = $&boost_invb_c4_mv"
echo "kickback_bl_mv = $&kickback_bl_mv"
echo "kickback_bl_min_mv = $&kickback_bl_min_mv"
echo "t_latch_ns = $&t_latch_ns"
echo "t_latch0_ns = $&t_latch0_ns"
echo "t_sae_dout_ns = $&t_sae_dout_ns"
if nfail > 0
  echo "measures failed: $&nfail"
  quit 1
end
.endc
.end
