* pump: wordline supply VPP. Two cross-coupled charge-pump stages (3*VDD unloaded),
* MIM flying capacitors and a MIM reservoir on vpp, regulated by skipping clock cycles.
*
* Detector (current comparator against a replica of the cell's access device, R3):
*   chain  vpp -> SWC -> ROFF -> g ; replica RP (g5 nfet W=0.42 L=0.5, diode, source s)
*          g -> RPAR -> vdd (a resistor across the replica's V_GS + s)
*   s is held at VDD at the trip point by MS, a copy of the bias diode MB carrying the same
*   current, so the replica sees V_SB = VDD. The replica current I_c leaves MS into the
*   diode ND and is mirrored onto two comparator nodes, each against a copy of I_b:
*     c1 (1.0 I_b): c1 high = VPP below target = pump runs
*     c2 (0.8 I_b): c2 low  = VPP above ~95 % of target = vpp_ok
*   Trip: VPP = VDD + V_GS,rep(I_b) + ROFF*(I_b + V_GS,rep/RPAR)
*       ~ VDD + 1.5*V_GS,rep + ROFF*I_b: the offset follows the replica's own threshold.
*   CSP across ROFF passes VPP steps straight to the replica gate (detector speed).
* en low: the chain is cut at vpp by SWC (gate from a small VPP-domain shifter), the
*   reference branch is cut by PEN, G is pulled to VDD, nb/c1/c2 to VSS: no current.
* Clock gate: run is latched while clk is high (latch transparent while clk is low), so
*   the gated clock has no glitch; gclkb = NAND(clk, q, en).
* Stage nfets have their body on the stage input: an isolated p-well in deep n-well
*   (without it, stage 2's nfets at V_SB = 2*VDD would not turn on from a VDD swing).
.subckt pump clk en vpp vpp_ok vdd vss
* ================= enable =================
* enb = NOT en (static): minimum size
XIENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XIENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* VPP-domain copy of en for the chain switch: cross-coupled shifter, static, minimum devices
* (xh low while en high; W/L 2.8 nfets beat the L = 1 pfets at any VPP)
XLSN1 xh en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.4 l=0.5
XLSN2 yh enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.4 l=0.5
XLSP1 xh yh vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
XLSP2 yh xh vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
* ================= bias =================
* reference branch: I_ref = (VDD - V_nb)/R_b ~ 0.5 uA at tt
* PEN: cuts the reference with en low
XPEN rt enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
* R_b ~ 2.5 MOhm high-po (w = 0.35, ~1 kOhm/um)
XRB rt nb vss sky130_fd_pr__res_high_po w=0.35 l=2500
* reference diode (L = 1: small gate charge, so the bias is up within ~50 ns of en)
XNB nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
* holds the mirrors off with en low
XNBOFF nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* I_b = I_ref/2 into the pfet bias diode MB (half-width copy of XNB)
XN1 gp nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
* bias diode: sets G so that a matched pfet carrying I_b has its source at VDD
* (pfets W=0.84 L=1: small gate load on G, settles in ~30 ns at 0.25 uA; matching only moves s by tens of mV)
XMB gp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1
* G to VDD with en low: MS, PC1, PC2 off
XGUP gp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
* ================= replica chain (from vpp) =================
* chain switch, on while en high (gate xh = 0): W/L 4, a few mV at < 1 uA
XSWC vt xh vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
* ROFF ~ 0.95 MOhm: offset term of the target
XROFF vt g vss sky130_fd_pr__res_high_po w=0.35 l=950
* speed-up capacitor across ROFF (~128 fF): with the ~60 fF on g (mostly the resistors' own
* poly capacitance) it makes ROFF/RPAR a compensated divider, so g follows VPP without lag
XCSP vt g sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* RPAR ~ 2.2 MOhm across replica + MS: carries ~V_GS,rep/RPAR ~ 0.5 uA, so the offset scales with V_GS,rep
XRPAR g vdd vss sky130_fd_pr__res_high_po w=0.35 l=2200
* replica of the cell's access device (W=0.42 L=0.5, body VSS), diode-connected, source s
XREP g g s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
* MS: copy of MB (gate G); at I_c = I_b its source s sits at VDD (V_SB,rep = VDD); own well at s
XMS dn gp s s sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1
* ================= comparators =================
* I_c diode and its mirrors (small: fast at 0.25 uA)
XND dn dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
XNM1 c1 dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
XNM2 c2 dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
* reference currents: copies of MB, 1.0 I_b (run) and 0.8 I_b (vpp_ok, ~5 % below the target)
XPC1 c1 gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1
XPC2 c2 gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.67 l=1
* with en low c1 is held low (pump stopped) and c2 high (vpp_ok low): on enable the pump
* starts only once I_b exists (c1 pulled up by PC1), and vpp_ok cannot glitch high
XC1OFF c1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XC2OFF c2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
* ================= logic (thin gate, L = 0.25 for off-leakage) =================
* comparator buffers: long L limits crowbar current while c1/c2 move slowly
XB1P c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XB1N c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB2P c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XB2N c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB3P c2bb c2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XB3N c2bb c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* run = NOR(c1b, enb)
XR1PA rn1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25
XR1PB run c1b rn1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25
XR1NA run c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XR1NB run enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* vpp_ok = NOR(c2bb, enb): drives the sequencer input
XOKPA on1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25
XOKPB vpp_ok c2bb on1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25
XOKNA vpp_ok c2bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XOKNB vpp_ok enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* clkb = NOT clk (latch control): the only clock load besides the NAND
XCKP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25
XCKN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* latch, transparent while clk is low: TG in, weak keeper through a TG while clk is high
XTG1N m clkb run vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XTG1P m clk run vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XLAP mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XLAN mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XKPP kf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XKPN kf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XTG2N m clk kf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XTG2P m clkb kf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
* q = NOT mb
XQP q mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25
XQN q mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* gclkb = NAND3(clk, q, en): drives the phA driver and t1 (~30 fF)
XG1PA gclkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25
XG1PB gclkb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25
XG1PC gclkb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25
XG1NA gclkb clk ng1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
XG1NB ng1 q ng2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
XG1NC ng2 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
* t1 = NOT gclkb: pre-driver of phB
XT1P t1 gclkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XT1N t1 gclkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25
* flying-capacitor drivers: each drives two ~72 fF MIM plates with ~0.2 ns edges
* phA = gclk (idle low), phB = NOT gclk (idle high)
XDAP pha gclkb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25
XDAN pha gclkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25
XDBP phb t1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25
XDBN phb t1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25
* ================= pump stages =================
* flying capacitors ~72 fF MIM each (6 x 6 um): sets the pump's source resistance, so the
* ramp rate near the target (overshoot) against the start-up time at 1.62 V
XC1A a1 pha sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XC1B b1 phb sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XC2A a2 pha sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XC2B b2 phb sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* stage 1 (vdd -> s1): cross-coupled nfets to the input (body at input, isolated p-well),
* cross-coupled pfets to the output (well at s1). W/L 4 / 8: ~0.2 mA transfer in a half period
XN1A a1 b1 vdd vdd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1B b1 a1 vdd vdd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1A s1 b1 a1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1B s1 a1 b1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stage 2 (s1 -> vpp): same sizes, p-well at s1, n-well at vpp
XN2A a2 b2 s1 s1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2B b2 a2 s1 s1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2A vpp b2 a2 vpp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2B vpp a2 b2 vpp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reservoir ~2 pF MIM on vpp (32 x 32 um)
XCRES vpp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends pump
