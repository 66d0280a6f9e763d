.subckt sa bl blb sa sab sae sap we din pd dout vdd vss
* split latch (r2): the n-pair on the boosted sa nodes, the p-pair on the bitlines in the vdd
* well, so no pfet has a junction on sa/sab. thick gate wherever a gate sees sa/sab
* n-pair: w.l = 4 x 0.5 = 2 um^2, sigma(dvt) = 11.6/sqrt(2) = 8.2 mv <= 12 mv at sa (r7);
* w/l = 8 also pulls the low 150 ff bitline to vss through q_r within c5
XMN sa sab tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB sab sa tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail, gate sae: twice a pair device, so the tail drop stays small
XMNT tail sae vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* p-pair on bl/blb: when restore starts the low bitline is near vdd/2, so a pfet_01v8 (threshold
* 0.97 v at ss -40 c) has too little gate drive (r14). pfet_01v8_lvt, l = 0.35 (its shortest bin):
* w = 4 lifts the high bitline and the cell (~175 ff) to vdd within two periods at 1.62 v cold
XMP bl blb head vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB blb bl head vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* head switch, a regular pfet_01v8: cuts the lvt pair's leakage while sap is low and in power-down;
* w = 8 at l = 0.15, twice a pair device's conductance
XMPH head sapb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sap inverter, drives the head gate within ~0.2 ns
XMPI sapb sap vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XMNI sapb sap vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
* column write on the bl side: we and din pull the bitline that must be 0 to vss, the p-pair
* lifts the other and q_r carries the data onto sa/sab (an n-only latch on sa could not lift a
* node that the read had pulled low). series pairs w = 2: 150 ff to < 0.1 v within one period
XMW bl we w0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWD w0 dinb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XMWB blb we w1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWDB w1 din vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XMPD dinb din vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMND dinb din vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
* dout = nor(sab, pd): sab falls for a stored 1 on bl. pd cuts the pull-up and grounds dout, so
* a floating sab draws nothing in power-down (r5). thick gates take sab up to ~3 v
XMO1 no pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
* the sab input at minimum width: its gate, accumulated while sab is boosted, loads the node,
* and dout drives only the sequencer's input
XMO2 dout sab no vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMO3 dout sab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMO4 dout pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
* dummy nor on sa: the same gate load as on sab, so the transfer sees equal capacitance
XMD1 ndm pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMD2 doutd sa ndm vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMD3 doutd sa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMD4 doutd pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends sa
