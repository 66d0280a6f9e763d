.subckt pump clk en vpp vpp_ok vdd vss
* two stages of two branches (3*vdd unloaded), mim flying capacitors and a mim reservoir on
* vpp, regulated by skipping clock cycles.
* detector (current comparator against a replica of the cell's access device, r3):
*   chain  vpp -> swc -> dp (thick pfet diode) -> roff -> g ; replica rep (g5 nfet w=0.42
*   l=0.5, diode, source s). s is held at vdd - i_b*rs at the trip point by ms, a copy of
*   the bias diode mb carrying the same current with its gate i_b*rs lower.
*   trip (run stops): vpp = vdd + v_gs,rep(i_b) + v_sg,dp(i_b) + (roff - rs)*i_b. the pfet
*   diode moves against the replica at the sf and fs corners; rs takes ~0.35 v off and,
*   growing with i_b, part of the vdd slope: target ~3.5 v (sf, 1.62 v cold) to ~4.1 v (ss,
*   1.98 v cold), ~3.5 v at ff 1.98 v hot.
*   the replica current i_c leaves ms into the diode nd and is mirrored onto two comparator
*   nodes, each against a copy of i_b in eighths (unit pfets):
*     c1 (8/8 i_b): c1 high = vpp below target = pump runs
*     c2 (4/8 i_b while vpp_ok is low, 1/8 once it is high): vpp_ok rises ~3 % below
*     the target and falls only ~10 % below it (three diodes' log of 8 plus roff's share)
*   csp across the chain passes vpp steps straight to the replica gate (detector speed).
* en low: the chain is cut at vpp by swc (gate from a small vpp-domain shifter), the
*   reference branch is cut by pen, g is pulled to vdd, nb/c1/c2 to vss: no current.
* clock gate: run is latched while clk is high (latch transparent while clk is low), so
*   the gated clock has no glitch; gclkb = nand(clk, q, en).
* stage switches: each has its own gate on a small bootstrap capacitor, driven in a window
*   inside its half period (four non-overlapping phases), so that no switch conducts while
*   the flying nodes move; with cross-coupled gates (a switch's gate on the other branch)
*   a skew of pha and phb made the stages conduct backwards at every edge.
* stage nfets have their body on the stage input: an isolated p-well in deep n-well
*   (without it, stage 2's nfets at v_sb = 2*vdd would not turn on from a vdd swing).
* enable
* enb = not en (static): minimum size
XIENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vpp-domain copy of en for the chain switch: cross-coupled shifter, static, minimum devices
* (xh low while en high; w/l 2.8 nfets beat the l = 1 pfets at any vpp)
XLSN1 xh en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38
XLSN2 yh enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38
XLSP1 xh yh vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLSP2 yh xh vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bias
* reference branch: i_ref = (vdd - v_nb)/r_b ~ 0.5 ua at tt
* pen: cuts the reference with en low
XPEN rt enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* r_b ~ 2.5 mohm high-po (w = 0.35, ~1 kohm/um)
XRB rt nb vss sky130_fd_pr__res_high_po w=0.35 l=2500
* reference diode (l = 1: small gate charge, so the bias is up within ~50 ns of en)
XNB nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the mirrors off with en low
XNBOFF nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* i_b = i_ref/2 into the pfet bias diode mb (half-width copy of xnb)
XN1 gpl nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* rs ~ 0.9 mohm: ms's gate gpl sits i_b*rs (~0.25 v at 1.62 v) below gp
XRS gp gpl vss sky130_fd_pr__res_high_po w=0.35 l=900
* bias diode: sets gp so that a matched pfet carrying i_b has its source at vdd; eight unit
* pfets w=1 l=1 (the thick pfet's current is not linear in w below ~2 um, so ratios are in units)
XMB gp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
* g to vdd with en low: ms, pc1, pc2 off
XGUP gp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* start kick (~100 ff against ~70 ff of pfet gates): enb falling takes gp near its bias at
* once, so that the comparators work within ns of en, not after ~0.5 us of i_b slewing gp
XCK gp enb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* replica chain (from vpp)
* chain switch, on while en high (gate xh = 0): w/l 4, a few mv at < 1 ua
XSWC vt xh vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* offset diode: thick pfet w/l 1, well on its source, ~1.0-1.2 v at i_b
XDP vt vr vr vt sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* roff ~ 0.2 mohm: ~50 mv at i_b, a linear share of the hysteresis; small, since i_b and so
* this term rise with vdd
XROFF vr g vss sky130_fd_pr__res_high_po w=0.35 l=200
* speed-up capacitor across the chain (~50 ff): a vpp step reaches the replica gate at once
XCSP vt g sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* replica of the cell's access device (w=0.42 l=0.5, body vss), diode-connected, source s
XREP g g s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
* ms: copy of mb (gate gpl); at i_c = i_b its source s sits at vdd - i_b*rs; own well at s
XMS dn gpl s s sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
* comparators
* i_c diode and its mirrors (small: fast at 0.25 ua)
XND dn dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNM1 c1 dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNM2 c2 dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reference currents in units of mb: 8/8 i_b (run); 1/8 i_b (vpp_ok) plus 3/8 switched in by
* pc2s while vpp_ok is low (hysteresis: one operation's sag never drops vpp_ok)
XPC1 c1 gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XPC2 c2 gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC2B c2h gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
XPC2S c2 vpp_ok c2h vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* with en low c1 is held low (pump stopped) and c2 high (vpp_ok low): on enable the pump
* starts only once i_b exists (c1 pulled up by pc1), and vpp_ok cannot glitch high
XC1OFF c1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2OFF c2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* logic (thin gate, l = 0.25 for off-leakage)
* comparator buffers: long l limits crowbar current while c1/c2 move slowly
XB1P c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1N c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2P c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2N c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3P c2bb c2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3N c2bb c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* run = nor(c1b, enb)
XRNPA rn1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRNPB run c1b rn1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRNNA run c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNNB run enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vpp_ok = nor(c2bb, enb): drives the sequencer input
XOKPA on1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOKPB vpp_ok c2bb on1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOKNA vpp_ok c2bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOKNB vpp_ok enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clkb = not clk (latch control): the only clock load besides the nand
XCKP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCKN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* latch, transparent while clk is low: tg in, weak keeper through a tg while clk is high
XTG1N m clkb run vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1P m clk run vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLAP mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLAN mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPP kf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPN kf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG2N m clk kf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG2P m clkb kf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* q = not mb
XQP q mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQN q mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gclkb = nand3(clk, q, en): drives t1
XGCPA gclkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XGCPB gclkb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XGCPC gclkb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XGCNA gclkb clk ng1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGCNB ng1 q ng2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGCNC ng2 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* t1 = not gclkb = x, head of the phase chain
XT1P t1 gclkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1N t1 gclkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clock phases: x = t1 (gclk) runs down a chain of eight inverters k1..k8 (l = 0.25 for
* off-leakage). the flying capacitors switch from k3/k4; each stage switch has its own gate, bootstrapped on a small
* capacitor and turned on only inside a window p = x and k8 (x high) or q = nor(x, k8)
* (x low), so every switch is off while the flying nodes move (no reversion)
XK1P k1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK1N k1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2P k2 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK2N k2 k1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3P k3 k2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK3N k3 k2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4P k4 k3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK4N k4 k3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK5P k5 k4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK5N k5 k4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK6P k6 k5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK6N k6 k5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7P k7 k6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK7N k7 k6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK8P k8 k7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK8N k8 k7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pre-drivers of the flying-capacitor drivers: a quarter of the drivers' width
XPAP pai k4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPAN pai k4 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.25 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XPBP pbi k3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPBN pbi k3 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.25 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* flying-capacitor drivers: pha = x, phb = not x, each two ~145 ff plates. their gate charge
* was the largest overhead a cycle: w=16/8 took 10 % more from vdd for the same vpp at sf
* 1.62 v cold, where these slower edges still end within the dead time
XDAP pha pai vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDAN pha pai vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDBP phb pbi vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDBN phb pbi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pb = nand(x, k8), p = not pb
XPNPA pb t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPNPB pb k8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPNNA pb t1 pn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPNNB pn1 k8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPIP pi pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPIN pi pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* q = nor(x, k8), qb = not q
XQNPA qn1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XQNPB qq k8 qn1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XQNNA qq t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQNNB qq k8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQIP qi qq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQIN qi qq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate-capacitor drivers (each two small plates):
* fnb = p (nfets of branch b on), fpa = not p (pfets of branch a on while low)
* fna = q (nfets of branch a on), fpb = not q (pfets of branch b on while low)
XFNBP fnb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFNBN fnb pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFPAP fpa pi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFPAN fpa pi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFNAP fna qi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFNAN fna qi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFPBP fpb qq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFPBN fpb qq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pump stages
* flying capacitors ~145 ff mim each (8.5 x 8.5 um)
XC1A a1 pha sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1B b1 phb sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC2A a2 pha sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC2B b2 phb sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* stage 1 (vdd -> s1)
* input nfets (body at vdd, isolated p-well); gates gn1a/gn1b swing vdd .. ~1.8 vdd
XN1A a1 gn1a vdd vdd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1B b1 gn1b vdd vdd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output pfets (well at s1); gates gp1a/gp1b swing s1 .. s1 - 0.8 vdd
XP1A s1 gp1a a1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP1B s1 gp1b b1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gate capacitors: ~75 ff against ~9 ff of nfet gate, ~130 ff against ~17 ff of pfet gate
* (~0.9 vdd of the clock swing reaches the gates)
XG1NA gn1a fna sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XG1NB gn1b fnb sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XG1PA gp1a fpa sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XG1PB gp1b fpb sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* gate restore: cross-coupled pairs hold each gate's low (n) or high (p) level
XR1NA gn1a gn1b vdd vdd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1NB gn1b gn1a vdd vdd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1PA gp1a gp1b s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1PB gp1b gp1a s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 2 (s1 -> vpp): same, nfet p-well at s1, pfet n-well at vpp
XN2A a2 gn2a s1 s1 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2B b2 gn2b s1 s1 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2A vpp gp2a a2 vpp sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2B vpp gp2b b2 vpp sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG2NA gn2a fna sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XG2NB gn2b fnb sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XG2PA gp2a fpa sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XG2PB gp2b fpb sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XR2NA gn2a gn2b s1 s1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2NB gn2b gn2a s1 s1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2PA gp2a gp2b vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2PB gp2b gp2a vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reservoir ~4 pf mim on vpp (45 x 45 um): an operation's ~0.8 pc sags it ~0.1-0.2 v
XCRES vpp vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
.ends pump
