.subckt pump clk en vpp vpp_ok vdd vss
* two cross-coupled stages (3*vdd unloaded),
* mim flying capacitors and a mim reservoir on vpp, regulated by skipping clock cycles.
* detector (current comparator against a replica of the cell's access device, r3):
*   chain  vpp -> swc -> dp (thick pfet diode) -> roff -> g ; replica rep (g5 nfet w=0.42
*   l=0.5, diode, source s). s is held at vdd at the trip point by ms, a copy of the bias
*   diode mb carrying the same current, so the replica sees v_sb = vdd.
*   trip (run stops): vpp = vdd + v_gs,rep(i_b) + v_sg,dp(i_b) + roff*i_b. the pfet diode
*   is the ~+0.5 v offset over vdd + vt: it moves against the replica at the sf and fs
*   corners, so the target spans ~3.85 v (sf, 1.62 v cold) to ~4.45 v (ss, 1.98 v cold).
*   the replica current i_c leaves ms into the diode nd and is mirrored onto two comparator
*   nodes, each against a copy of i_b in eighths (unit pfets):
*     c1 (8/8 i_b): c1 high = vpp below target = pump runs
*     c2 (4/8 i_b while vpp_ok is low, 1/8 once it is high): vpp_ok rises ~2-3 % below
*     the target and falls only ~9-11 % below it (three diodes' log of 8 plus roff's share)
*   csp across the chain passes vpp steps straight to the replica gate (detector speed).
* en low: the chain is cut at vpp by swc (gate from a small vpp-domain shifter), the
*   reference branch is cut by pen, g is pulled to vdd, nb/c1/c2 to vss: no current.
* clock gate: run is latched while clk is high (latch transparent while clk is low), so
*   the gated clock has no glitch; gclkb = nand(clk, q, en).
* stage nfets have their body on the stage input: an isolated p-well in deep n-well
*   (without it, stage 2's nfets at v_sb = 2*vdd would not turn on from a vdd swing).
* enable
* enb = not en (static): minimum size
XIENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XIENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* vpp-domain copy of en for the chain switch: cross-coupled shifter, static, minimum devices
* (xh low while en high; w/l 2.8 nfets beat the l = 1 pfets at any vpp)
XLSN1 xh en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.4 l=0.5
XLSN2 yh enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.4 l=0.5
XLSP1 xh yh vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
XLSP2 yh xh vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
* bias
* reference branch: i_ref = (vdd - v_nb)/r_b ~ 0.5 ua at tt
* pen: cuts the reference with en low
XPEN rt enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
* r_b ~ 2.5 mohm high-po (w = 0.35, ~1 kohm/um)
XRB rt nb vss sky130_fd_pr__res_high_po w=0.35 l=2500
* reference diode (l = 1: small gate charge, so the bias is up within ~50 ns of en)
XNB nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
* holds the mirrors off with en low
XNBOFF nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* i_b = i_ref/2 into the pfet bias diode mb (half-width copy of xnb)
XN1 gp nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
* bias diode: sets g so that a matched pfet carrying i_b has its source at vdd; eight unit
* pfets w=1 l=1 (the thick pfet's current is not linear in w below ~2 um, so ratios are in units)
XMB gp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=8
* g to vdd with en low: ms, pc1, pc2 off
XGUP gp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
* replica chain (from vpp)
* chain switch, on while en high (gate xh = 0): w/l 4, a few mv at < 1 ua
XSWC vt xh vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
* offset diode: thick pfet w/l 1, well on its source, ~1.0-1.2 v at i_b
XDP vt vr vr vt sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
* roff ~ 0.2 mohm: ~50 mv at i_b, a linear share of the hysteresis; small, since i_b and so
* this term rise with vdd
XROFF vr g vss sky130_fd_pr__res_high_po w=0.35 l=200
* speed-up capacitor across the chain (~50 ff): a vpp step reaches the replica gate at once
XCSP vt g sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* replica of the cell's access device (w=0.42 l=0.5, body vss), diode-connected, source s
XREP g g s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
* ms: copy of mb (gate g); at i_c = i_b its source s sits at vdd (v_sb,rep = vdd); own well at s
XMS dn gp s s sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=8
* comparators
* i_c diode and its mirrors (small: fast at 0.25 ua)
XND dn dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
XNM1 c1 dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
XNM2 c2 dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
* reference currents in units of mb: 8/8 i_b (run); 1/8 i_b (vpp_ok) plus 3/8 switched in by
* pc2s while vpp_ok is low (hysteresis: one operation's sag never drops vpp_ok)
XPC1 c1 gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=8
XPC2 c2 gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XPC2B c2h gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=3
XPC2S c2 vpp_ok c2h vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
* with en low c1 is held low (pump stopped) and c2 high (vpp_ok low): on enable the pump
* starts only once i_b exists (c1 pulled up by pc1), and vpp_ok cannot glitch high
XC1OFF c1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XC2OFF c2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
* logic (thin gate, l = 0.25 for off-leakage)
* comparator buffers: long l limits crowbar current while c1/c2 move slowly
XB1P c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XB1N c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB2P c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XB2N c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB3P c2bb c2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XB3N c2bb c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* run = nor(c1b, enb)
XR1PA rn1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25
XR1PB run c1b rn1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25
XR1NA run c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XR1NB run enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* vpp_ok = nor(c2bb, enb): drives the sequencer input
XOKPA on1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25
XOKPB vpp_ok c2bb on1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25
XOKNA vpp_ok c2bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XOKNB vpp_ok enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* clkb = not clk (latch control): the only clock load besides the nand
XCKP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25
XCKN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* latch, transparent while clk is low: tg in, weak keeper through a tg while clk is high
XTG1N m clkb run vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XTG1P m clk run vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XLAP mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XLAN mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XKPP kf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XKPN kf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XTG2N m clk kf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XTG2P m clkb kf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
* q = not mb
XQP q mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25
XQN q mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* gclkb = nand3(clk, q, en): drives the pha driver and t1 (~30 ff)
XG1PA gclkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25
XG1PB gclkb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25
XG1PC gclkb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25
XG1NA gclkb clk ng1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
XG1NB ng1 q ng2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
XG1NC ng2 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
* t1 = not gclkb: pre-driver of phb
XT1P t1 gclkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XT1N t1 gclkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25
* flying-capacitor drivers: each drives two ~145 ff mim plates with ~0.2 ns edges
* pha = gclk (idle low), phb = not gclk (idle high)
* always-on transmission gate: matches t1's delay, so pha and phb switch together (no
* overlap in which a stage's cross-coupled switches conduct backwards)
XTGN gd vdd gclkb vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
XTGP gd vss gclkb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25
XDAP pha gd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25
XDAN pha gd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25
XDBP phb t1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25
XDBN phb t1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25
* pump stages
* flying capacitors ~145 ff mim each (8.5 x 8.5 um): source resistance ~1/(f*c) ~ 28 kohm,
* so that ~20 ua of back-to-back operations costs ~0.6 v below the ~4.5 v open-circuit level at 1.62 v
XC1A a1 pha sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1B b1 phb sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC2A a2 pha sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC2B b2 phb sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* stage 1 (vdd -> s1): cross-coupled nfets to the input (body at input, isolated p-well),
* cross-coupled pfets to the output (well at s1). w/l 6 / 12: ~0.3 ma transfer in a half period
XN1A a1 b1 vdd vdd sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1B b1 a1 vdd vdd sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1A s1 b1 a1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1B s1 a1 b1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* stage 2 (s1 -> vpp): same sizes, p-well at s1, n-well at vpp
XN2A a2 b2 s1 s1 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN2B b2 a2 s1 s1 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2A vpp b2 a2 vpp sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2B vpp a2 b2 vpp sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* reservoir ~4 pf mim on vpp (45 x 45 um): an operation's ~0.8 pc sags it ~0.1-0.2 v
XCRES vpp vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
.ends pump
