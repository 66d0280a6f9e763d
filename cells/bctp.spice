* bctp: boosted charge-transfer preamplifier of the taygeta-sense column.
* Ports: bl blb (folded bitline pair), sa sab (sense nodes), pre (precharge, 0..VPP),
* res (restore, 0..VDD: see Q_r), psg (transfer gate pulse, 0..VPSG), bst (boost drive),
* vblp (half-VDD bitline precharge rail), vdd, vss.
* Every device is g5v0d10v5: SA/SAB are boosted above VDD and PRE swings to VPP.
.subckt bctp bl blb sa sab pre res psg bst vblp vdd vss
* --- bitline precharge and equalise to VBLP, gate PRE at VPP (overdrive ~1.9 V at V_SB = VDD/2)
* W = 0.7: each settles its 150 fF bitline to VBLP within one idle period; small junction on BL.
XMPB bl pre vblp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMPBB blb pre vblp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
* W = 1.0: equalises a full 0/VDD pair to within a few mV in < 2 ns.
XMEQ bl pre blb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- SA/SAB precharge to VDD (R1), gate PRE at VPP (VPP - VDD - Vt(VDD) ~ 0.6 V overdrive)
* W = 0.7: recharges SA and the inverted boost capacitor from 0 V to VDD within one idle period.
XMPS sa pre vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMPSB sab pre vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
* --- charge-transfer switches Q (drain SA, source BL), gate PSG
* W.L = 4.2 x 1.3 = 5.46 um^2: Q-pair Vt mismatch sigma = 11.6/sqrt(5.46) = 5.0 mV (R7);
* W/L = 3.2 sets the transfer for tau = 4 ns (eqn. 2 of the BCTP letter): the stored-0 SA node
* reaches depletion without collapsing onto its bitline, so the high node stays > 1.3 V for the latch.
XMQ sa psg bl vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3 ad=1.22 as=1.22 pd=8.98 ps=8.98
XMQB sab psg blb vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3 ad=1.22 as=1.22 pd=8.98 ps=8.98
* --- restore switches Q_r, gate RES at VPP: join SA to BL for restore and write-back
* RES high at VDD: Q_r passes the latch's 0 onto the low bitline but stays off on the high side
* (V_GS = VDD - V_BL < Vt at V_SB = VBLP), so the boosted high SA node keeps its gate drive on the
* n-pair instead of sharing into 150 fF of bitline; the p-pair lifts the high bitline to VDD.
* (At VPP the high SA node falls to ~1.0 V at ss cold, 1.62 V, and the 0 restore stalls.)
* W = 2: pulls the low bitline to < 10 mV through the n-pair within c5 at 1.62 V.
XMR sa res bl vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRB sab res blb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- boost capacitors: nfet, gate on SA (SAB), source and drain on BST, body VSS
* BST swings 0 -> VDD/2 (VBLP rail). W.L = 4 x 2 = 8 um^2 (~24 fF inverted): lifts SA from VDD to
* ~2.37 V at tt (2.12 V at 1.62 V ss cold), still inverted at PSG rise (+0.50 V tt, +0.23 V ss cold
* above its threshold at V_SB = VDD/2), and in depletion once the transfer has drawn SA down.
* Larger plates keep SA inverted through the transfer (large C_SA, weak signal for a stored 1).
XMBC bst sa bst vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBCB bst sab bst vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bctp
