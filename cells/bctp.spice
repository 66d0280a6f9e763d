.subckt bctp bl blb sa sab pre res psg bst vblp vdd vss
* all g5v0d10v5: sa/sab are boosted above vdd and pre swings to vpp
* bitline precharge to vblp, gate pre at vpp: w = 0.7 settles a 150 ff bitline within one idle period
XMPB bl pre vblp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMPBB blb pre vblp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
* equalise: w = 1 joins a full 0/vdd pair to within a few mv in < 2 ns
XMEQ bl pre blb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sa/sab precharge to vdd (r1), gate pre at vpp: w = 0.7 recharges sa and the inverted boost
* capacitor from 0 to vdd within one idle period
XMPS sa pre vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMPSB sab pre vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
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
* w.l = 5.4 x 2 = 10.8 um^2 holds the lift above vdd at >= 300 mv over the ~30 ff that the
* drawn core puts on each sa node (311 mv at fs 1.62 v 85 c), still inverted at psg rise and
* depleted once the transfer has drawn the signal node down. larger plates keep sa inverted
* through the transfer (large c_sa, weak stored-1 signal): 4 x 2 gave 257 mv there, 5 x 2 300 mv
XMBC bst sa bst vss sky130_fd_pr__nfet_g5v0d10v5 w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
XMBCB bst sab bst vss sky130_fd_pr__nfet_g5v0d10v5 w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
.ends bctp
