.subckt bctp bl blb sa sab pre res psg bst vblp vdd vss
* all g5v0d10v5: sa/sab are boosted above vdd and pre swings to vpp
* bitline precharge to vblp, gate pre at vpp: w = 0.7 settles a 150 ff bitline within one idle period
XMPB bl pre vblp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMPBB blb pre vblp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
* equalise: w = 1 joins a full 0/vdd pair to within a few mv in < 2 ns
XMEQ bl pre blb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sa/sab precharge to vdd (r1), gate pre at vpp: w = 0.7 lifts a node that the last read left at
* 0, with its inverted boost capacitor, to within ~50 mv of vdd in one idle period at 1.62 v 85 c
* (vpp at the bottom of its ripple). no wider: as pre falls it kicks sa ~25 mv down, ~26 mv more
* for each further um, which the boost capacitor's inversion at 1.62 v -40 c cannot spare
XMPS sa pre vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMPSB sab pre vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
* sa/sab equalise, gate pre at vpp: what the precharge leaves of the last read is then common to
* both nodes and does not add to the next read's signal (1.3 mv or less between them as pre falls,
* rows bench at every read point; 45.8 mv without it). w = 0.42 (minimum): kicks both ~12 mv
XMES sa pre sab vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* charge-transfer switches q, drain sa, source bl, gate psg at vpsg. w.l = 4.2 x 1.3 = 5.46 um^2:
* pair mismatch 11.6/sqrt(5.46) = 5.0 mv (r7); w/l = 3.2 sets the transfer for tau = 4 ns
* (eqn. 2 of the bctp letter) without collapsing the stored-0 node onto its bitline
XMQ sa psg bl vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3 ad=1.22 as=1.22 pd=8.98 ps=8.98
XMQB sab psg blb vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3 ad=1.22 as=1.22 pd=8.98 ps=8.98
* restore switches q_r, gate res at vdd: pass the latch's 0 onto the low bitline, stay off on the
* high side (v_gs = vdd - v_bl below vt at v_sb = vblp), so the boosted high node keeps its drive
* on the n-pair instead of sharing into 150 ff of bitline. w = 2: the low bitline to < 10 mv in c5
XMR sa res bl vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRB sab res blb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* boost capacitors: nfet, gate on sa (sab), source and drain on bst (0 to vdd/2), body vss.
* w.l = 6 x 2 = 12 um^2 holds the lift above vdd at >= 300 mv over the ~30 ff that the drawn core
* puts on each sa node and the precharge devices' and equaliser's kick as pre falls (319 mv at fs
* 1.62 v 85 c), inverted at psg rise (6 mv at ss 1.62 v -40 c; -11 mv at fs, pending) and
* depleted once the transfer has drawn the signal node down (8.5 mv at sf 1.62 v -40 c; not at
* 1.98 v or 85 c, pending). larger plates lift more and deplete later: the inversion at 1.62 v
* cold and the depletion pull against each other
XMBC bst sa bst vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBCB bst sab bst vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends bctp
