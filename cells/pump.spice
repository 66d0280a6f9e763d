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
* t1 = not gclkb: the gated clock (ck of the phase counter; gclkb is its ckb)
XT1P t1 gclkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1N t1 gclkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* phase counter: a two-bit johnson counter (a, b) on the rising edges of t1, 00 -> 10 -> 11 ->
* 01: x = a, the flying capacitors' phase, toggles every second gated clock (8 ns half periods),
* and b is x delayed by one clock. so each edge of x moves four times the charge of one half
* period at the clock rate on the same switches, and the per-edge costs (drivers' and
* pre-drivers' gates, bootstraps, windows, the delay chain) are paid a quarter as often for the
* same charge (r27). the stage switches conduct only inside p = a and b (x high, 4 ns after its
* edge) or q = nor(a, b) (x low): windows 4 ns long that close as x toggles, ahead of the
* flying nodes, which follow x through k1..k4, a pre-driver and a driver.
* static master-slave transmission-gate flops, minimum devices; each slave's output is
* nor(s, enb), so en low resets the counter to 00 (defined state at power-up and in power-down)
* flop FA: d = fbs, q = a
XFAT1N fam gclkb fbs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFAT1P fam t1 fbs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFAM1N famb fam vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFAM1P famb fam vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFAM2N famf famb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFAM2P famf famb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFAT2N fam t1 famf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFAT2P fam gclkb famf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFAT3N fas t1 famb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFAT3P fas gclkb famb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFAS1PA far enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFAS1PB a fas far vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFAS1NA a fas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFAS1NB a enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFAS2N fasf a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFAS2P fasf a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFAT4N fas gclkb fasf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFAT4P fas t1 fasf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* flop FB: d = a, q = b
XFBT1N fbm gclkb a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBT1P fbm t1 a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBM1N fbmb fbm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBM1P fbmb fbm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBM2N fbmf fbmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBM2P fbmf fbmb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBT2N fbm t1 fbmf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBT2P fbm gclkb fbmf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBT3N fbs t1 fbmb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBT3P fbs gclkb fbmb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBS1PA fbr enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFBS1PB b fbs fbr vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFBS1NA b fbs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBS1NB b enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBS2N fbsf b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBS2P fbsf b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBT4N fbs gclkb fbsf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBT4P fbs t1 fbsf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* x = a runs down four inverters k1..k4 (l = 0.25 for off-leakage); the flying-capacitor
* drivers switch from k3/k4, a few gate delays after a window has closed on x's edge
XK1P k1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK1N k1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2P k2 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK2N k2 k1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3P k3 k2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK3N k3 k2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4P k4 k3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK4N k4 k3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pre-drivers of the flying-capacitor drivers: a quarter of the drivers' width
XPAP pai k4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPAN pai k4 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.25 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XPBP pbi k3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPBN pbi k3 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.25 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* flying-capacitor drivers: pha = x, phb = not x, each two ~580 ff plates. w=10/5 (sized for
* 145 ff plates at the clock rate) edges 580 ff in ~1-2 ns, inside the 4 ns before a window
* opens; their gate charge is now paid once per 8 ns half period
XDAP pha pai vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDAN pha pai vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDBP phb pbi vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDBN phb pbi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pb = nand(a, b), p = not pb
XPNPA pb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPNPB pb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPNNA pb a pn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPNNB pn1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPIP pi pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPIN pi pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* q = nor(a, b), qb = not q
XQNPA qn1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XQNPB qq b qn1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XQNNA qq a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQNNB qq b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQIP qi qq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQIN qi qq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate-capacitor drivers (each two small plates; 1.5x with the switches):
* fnb = p (nfets of branch b on), fpa = not p (pfets of branch a on while low)
* fna = q (nfets of branch a on), fpb = not q (pfets of branch b on while low)
XFNBP fnb pb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XFNBN fnb pb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFPAP fpa pi vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XFPAN fpa pi vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFNAP fna qi vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XFNAN fna qi vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFPBP fpb qq vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XFPBN fpb qq vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
* pump stages
* flying capacitors ~580 ff mim each (17 x 17 um): four times the charge of an edge, since x
* toggles every second clock (one edge moves what four half periods at the clock rate moved)
XC1A a1 pha sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XC1B b1 phb sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XC2A a2 pha sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XC2B b2 phb sky130_fd_pr__cap_mim_m3_1 w=17 l=17
* stage 1 (vdd -> s1)
* input nfets (body at vdd, isolated p-well); gates gn1a/gn1b swing vdd .. ~1.8 vdd. w = 6 and
* the output pfets' w = 12 (1.5x the 145 ff design): ~4 x 145 ff settles within the 4 ns window
XN1A a1 gn1a vdd vdd sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN1B b1 gn1b vdd vdd sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* output pfets (well at s1); gates gp1a/gp1b swing s1 .. s1 - 0.8 vdd
XP1A s1 gp1a a1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP1B s1 gp1b b1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* gate capacitors: ~110 ff against ~13 ff of nfet gate, ~190 ff against ~25 ff of pfet gate
* (~0.9 vdd of the clock swing reaches the gates)
XG1NA gn1a fna sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
XG1NB gn1b fnb sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
XG1PA gp1a fpa sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XG1PB gp1b fpb sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
* gate restore: cross-coupled pairs hold each gate's low (n) or high (p) level
XR1NA gn1a gn1b vdd vdd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1NB gn1b gn1a vdd vdd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1PA gp1a gp1b s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1PB gp1b gp1a s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 2 (s1 -> vpp): same, nfet p-well at s1, pfet n-well at vpp
XN2A a2 gn2a s1 s1 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN2B b2 gn2b s1 s1 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2A vpp gp2a a2 vpp sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP2B vpp gp2b b2 vpp sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XG2NA gn2a fna sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
XG2NB gn2b fnb sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
XG2PA gp2a fpa sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XG2PB gp2b fpb sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XR2NA gn2a gn2b s1 s1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2NB gn2b gn2a s1 s1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2PA gp2a gp2b vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2PB gp2b gp2a vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reservoir ~4 pf mim on vpp (45 x 45 um): an operation's ~0.8 pc sags it ~0.1-0.2 v
XCRES vpp vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
.ends pump
