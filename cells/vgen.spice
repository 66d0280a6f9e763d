* vgen: half-VDD bitline precharge level VBLP and the PSG high rail VPSG.
* VBLP: res_high_po VDD/2 divider with two taps 2*delta apart (delta ~ 20 mV); an n/p
*   push-pull source follower whose replica diodes sit on the taps, so the output pair is
*   biased just below conduction around VDD/2 (small dead band, class-AB tails), + 2 pF MIM.
* VPSG: VBLP + V_GS of a replica of Q (g5 nfet W=2.7 L=2, source on VBLP) at a fixed
*   current I_q, + I_q*R250 (~0.25 V); the stack is fed from VPP and topped by a replica MFR
*   of the output follower MF (nfet from VPP, same current density), + 7 pF MIM (holds VPSG
*   within 20 mV when the ~30 fF PSG line is switched onto it: R6).
* Currents: slow reference (value-setting): I_r ~0.5 uA. fast adds a second reference that
*   raises the VBLP buffer bias x4 and switches in an 8x follower section with an 8x sink on
*   VPSG (same current density, so VPSG does not move when fast falls).
* en low: every reference, mirror and the divider are cut; the outputs float.
.subckt vgen en fast vblp vpsg vpp vdd vss
* ================= control (thin gate, L = 0.25 for off-leakage) =================
XIENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XIENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* fastb = NAND(fast, en)
XFBPA fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFBPB fastb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFBNA fastb fast nfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XFBNB nfb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* ================= references =================
* slow reference I_r = (VDD - V_nr)/R ~ 0.5 uA (R ~ 2.5 MOhm high-po)
XPENR rr enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XRR rr nr vss sky130_fd_pr__res_high_po w=0.35 l=2500
* reference diode: W/L 1 (all mirrors L = 1)
XNR nr nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XNROFF nr enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* fast reference ~1.5 uA (R ~ 0.83 MOhm), only while fast and en
XPENF rf fastb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XRF rf nf vss sky130_fd_pr__res_high_po w=0.35 l=830
XNF nf nf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XNFOFF nf fastb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* ================= VBLP =================
* divider ~0.6 uA: 2 x 1.47 MOhm with a 2 x 20 kOhm centre (taps th / tl = VDD/2 +/- ~20 mV
* once the replica currents are added); switched off at both ends with en low
XPDIV d1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XRD1 d1 th vss sky130_fd_pr__res_high_po w=0.35 l=1470
XRDH th tm vss sky130_fd_pr__res_high_po w=0.35 l=20
XRDL tm tl vss sky130_fd_pr__res_high_po w=0.35 l=20
XRD2 tl d2 vss sky130_fd_pr__res_high_po w=0.35 l=1470
XNDIV d2 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* n side: I_n (0.25 uA slow, +0.75 uA fast) from the pfet mirror into the replica diode MNR,
* source on the low tap: gn = tl + V_GS,n
XNP1 pr nr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
XNP2 pr nf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
XPR pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
XPIN gn pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
XMNR gn gn tl tl sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
* p side: replica diode MPR from the high tap, sunk by I_p = I_n: gpp = th - V_SG,p
XMPR gpp gpp th th sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
XNIP1 gpp nr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
XNIP2 gpp nf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
* outputs: 4x the replicas (quiescent ~0.5 uA slow at the band centre; ~10 uA at 80 mV off).
* Replicas and outputs have their body on their own source (pfets: own n-well; nfets: isolated
* p-well in deep n-well): no body effect, so gn stays ~0.5 V below VDD at 1.62 V and the p-side
* replica keeps its headroom (with the body on VDD it collapsed gpp to 0 and clamped VBLP at 1.02 V)
XMN vdd gn vblp vblp sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP vss gpp vblp vblp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* off state: both output gates to their off rails
* sink that takes back the VPSG stack current I_q, which the Q replica returns into VBLP
XNCAN vblp nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
* decoupling ~2 pF MIM: BL equalise and the BST edge (~0.2 pC -> ~0.1 V, restored by MN/MP)
XCBLP vblp vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71
* ================= VPSG =================
* VPP-domain bias diode PD: I_r (0.5 uA) through a g5 cascode (gate VDD) that keeps the
* thin-gate mirror below VDD
XNPD1 cpd nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XNPD2 pv vdd cpd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XPD pv pv vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
* stack source I_q = 0.5 uA into gf
XPMV gf pv vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
* follower replica MFR (same W/L and current as MF): gf = rp + V_GS,F
XMFR gf gf rp rp sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
* +0.25 V: I_q * 0.5 MOhm
XR250 rp qg vss sky130_fd_pr__res_high_po w=0.35 l=500
* replica of Q (W=2.7 L=2, W.L = 5.4 um^2), diode, source on VBLP: qg = VBLP + V_GS,Q(I_q)
XQR qg qg vblp vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3 ad=1.22 as=1.22 pd=8.98 ps=8.98
* output follower MF from VPP (0.5 uA sink) at MFR's current density: vpsg = rp
XMF vpp gf vpsg vpsg sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNF1 cf1 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XNF1C vpsg vdd cf1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
* fast section: 8x follower switched onto vpsg through a pfet (on with fastb = 0), 8x sink
* (4 uA, from the fast reference): same density as MF, so VPSG keeps its value; the 4 uA
* sets the settling time constant of VPSG on its decap (~C*n*kT/q/I ~ 70 ns)
XMFX vpp gf fx fx sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
XSFX vpsg fastb fx fx sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
XNF2 cf2 nf vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=1
XNF2C vpsg vdd cf2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
* decoupling ~7 pF MIM (59 x 59 um): a PSG edge through a wldrv into 30 fF takes ~0.12 pC
* (line + driver junctions + crowbar), < 20 mV here (R6)
XCPSG vpsg vss sky130_fd_pr__cap_mim_m3_1 w=87 l=87
.ends vgen
