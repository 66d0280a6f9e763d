drawn sense core alone: write 1, read, write 0, read at CLK = 4 ns
* The row of signoff/core.toml on the extracted core (layout/core.tcl): the core with ideal drives
* and rails, as benches/blocks/core.sp. 120 fF on BL and BLB stands for the other 127 rows and the
* bitline wire; the drawn core adds its own junctions and wiring. Rails: VPP = 3.9 V, VPSG = 2.2 V,
* BST high at VDD/2, RES high at VDD (see core.sp). One operation = c0..c7 and one idle period,
* 36 ns; op k starts at 8 + 36k ns: op 0 writes 1, op 1 reads it, op 2 writes 0, op 3 reads it.
* Prints the lower SA-node signal of the two reads at SAE and the wrong bits; a wrong bit or a
* failed measure voids the run.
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
* WE from c4 to the end of c7 in ops 0 and 2; DIN 1, then 0 from the idle period after op 0
* (PRE high): a DIN edge after PRE falls would couple into the floating SA nodes
VWE we 0 PWL(0 0 24n 0 24.15n {vdd} 40n {vdd} 40.15n 0 96n 0 96.15n {vdd} 112n {vdd} 112.15n 0)
VDIN din 0 PWL(0 {vdd} 42n {vdd} 42.15n 0)
XCORE bl blb wl pre res psg bst sae sap we din pd dout vblp vdd vss core
CBL bl 0 120f
CBLB blb 0 120f
CDOUT dout 0 5f
.options method=gear
.tran 10p 152n
.save v(bl) v(blb) v(dout) v(xcore.sa) v(xcore.sab) v(vdd)
.control
set num_threads=1
run
let nfail = 0
let vdd_v = v(vdd)[0]
let dsa = v(xcore.sa) - v(xcore.sab)
* read of 1 (op 1, SAE at 60.75 ns) and of 0 (op 3, SAE at 132.75 ns)
let dsa1 = 1e30
meas tran dsa1 find dsa at=60.75n
let dsa0 = 1e30
meas tran dsa0 find dsa at=132.75n
let dout1 = 1e30
meas tran dout1 find v(dout) at=67.9n
let dout0 = 1e30
meas tran dout0 find v(dout) at=139.9n
foreach m dsa1 dsa0 dout1 dout0
  let chk = $m
  if chk > 1e29
    echo "measure failed: $m"
    let nfail = nfail + 1
  end
end
let bit_errors = 0
if dout1 < vdd_v/2
  let bit_errors = bit_errors + 1
end
if dout0 > vdd_v/2
  let bit_errors = bit_errors + 1
end
let dvsa1_mv = dsa1*1000
let dvsa0_mv = -dsa0*1000
let sa_signal_mv = dvsa1_mv
if dvsa0_mv < sa_signal_mv
  let sa_signal_mv = dvsa0_mv
end
echo "dvsa1_mv = $&dvsa1_mv"
echo "dvsa0_mv = $&dvsa0_mv"
echo "sa_signal_mv = $&sa_signal_mv"
echo "bit_errors = $&bit_errors"
if nfail + bit_errors > 0
  echo "failed measures or wrong bits: $&nfail $&bit_errors"
  quit 1
end
.endc
.end
