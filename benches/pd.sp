taygeta-sense pd: the slice in power-down with CLK running at the pin; mean supply current
* The whole schematic slice (cells/column.spice) with the sequencer through
* d_cosim (benches/seq.inc; `make seq-lib` first). PD is held high for the
* whole run; CLK runs at 250 MHz at the pin; REQ, WE and DIN are held at 0.
*
* Start: the operating point is solved with PD high, so every node takes its
* power-down level, the floating rails (VPP, VBLP, VPSG, the bitlines, the SA
* nodes, the storage nodes) their leakage balance. The few latches of the
* slice are started from their power-down state by .ic (released after the
* operating point): the pump's clock latch (transparent in power-down,
* holding run = 0), the cross-coupled level shifters of the three wldrv
* drivers and of the pump's enable (y side low). The sequencer comes up with
* its clock gate closed and PD_INT high (rtl/seq.sv, supply power-up).
* The deck checks at the window's start that PD_INT is high, that the gated
* clock and every command line are low, and that the latches hold their
* power-down levels.
*
* Figure:
*   ipd_ua   mean current drawn from the supply pins over 1 us to 2 us (the
*            slice has settled by 0 us; the window starts 1 us later): VDD,
*            plus the CLK and PD pins (each drives only the sequencer's input
*            bridge, which draws nothing, so their share is 0 here). Positive
*            for current drawn. Limit 1.0 uA, the worst corner ff 85 C.
* Also printed: ipd_vdd_ua and ipd_pins_ua (the two parts), ipd_early_ua (the
* same mean over 0.2 us to 1 us: equal to ipd_ua when the slice has settled).
* The sequencer's share of the power-down current (its standard cells, clock
* gated) is NOT modelled: d_cosim draws no supply current, and the
* transistor slice holds only the analog column (see signoff/pending).
* The deck exits non-zero (quit 1) on any measure or check that fails.

.include benches/slice.inc

.param tck=4n
Vdd  vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 2n 100p 100p 1.9n {tck})
Vpd  pd  0 {vdd}
Vreq req 0 0
Vwe  we  0 0
Vdin din 0 0

* latches at their power-down state for the operating point
.ic v(xcol.xpump.m)=0 v(xcol.xpump.mb)={vdd} v(xcol.xpump.yh)=0
+ v(xcol.xdwl.y)=0 v(xcol.xdpre.y)=0 v(xcol.xdpsg.y)=0

.options method=gear
.save v(vdd) i(vdd) i(vclk) i(vpd) v(pd_int) v(gclk) v(pump_en) v(gen_en) v(pre_c) v(wl_c)
+ v(wl) v(pre) v(psg) v(sae) v(bst) v(res) v(sap) v(dout)
+ v(xcol.xpump.m) v(xcol.xpump.yh) v(xcol.xdwl.y) v(xcol.xdpre.y) v(xcol.xdpsg.y)
+ v(xcol.vpp) v(vblp) v(xcol.vpsg)

.control
set num_threads=1
tran 200p 2u
* A failed meas keeps a vector's old value: each measure is preset to a value
* it can never take here and checked.
let nfail = 0
let vd = v(vdd)[0]
let vh = vd/2

* the power-down state at the window's start (1 us)
let pdi = -1
meas tran pdi find v(pd_int) at=1u
if pdi < vh
  echo "pd: PD_INT is not high (the sequencer is not in power-down)"
  let nfail = nfail + 1
end
* every one of these must be low through the whole window
let nlow = 0
foreach nd gclk pump_en gen_en pre_c wl_c wl pre psg sae bst res sap dout xcol.xpump.m xcol.xpump.yh xcol.xdwl.y xcol.xdpre.y xcol.xdpsg.y
  let vmx = -1
  meas tran vmx max v($nd) from=1u to=2u
  if ( vmx < -0.5 ) | ( vmx > 0.1*vd )
    echo "pd: $nd is not held low in power-down (max $&vmx V)"
    let nlow = nlow + 1
  end
end
if nlow > 0
  let nfail = nfail + 1
end

* the currents: means over the window, and over 0.2 us to 1 us
let iv = 1
let ic = 1
let ip = 1
let ive = 1
meas tran iv avg i(vdd) from=1u to=2u
meas tran ic avg i(vclk) from=1u to=2u
meas tran ip avg i(vpd) from=1u to=2u
meas tran ive avg i(vdd) from=0.2u to=1u
if ( iv > 0 ) | ( ive > 0 )
  echo "pd: the VDD current is not measured or flows into the supply"
  let nfail = nfail + 1
end
if ( ic = 1 ) | ( ip = 1 )
  echo "pd: a pin current is not measured"
  let nfail = nfail + 1
end
let vppv = -1
let vblpv = -1
let vpsgv = -1
meas tran vppv find v(xcol.vpp) at=2u
meas tran vblpv find v(vblp) at=2u
meas tran vpsgv find v(xcol.vpsg) at=2u
if nfail > 0
  echo "pd: $&nfail measure(s) or check(s) failed"
  quit 1
end
let ipdv = -iv*1e6
let ipdp = -(ic + ip)*1e6
let ipde = -ive*1e6
let ipd = ipdv + ipdp
echo "ipd_vdd_ua = $&ipdv"
echo "ipd_pins_ua = $&ipdp"
echo "ipd_early_ua = $&ipde"
echo "vpp_pd_v = $&vppv"
echo "vblp_pd_v = $&vblpv"
echo "vpsg_pd_v = $&vpsgv"
echo "ipd_ua = $&ipd"
.endc
.end
