* sa: split n/p latch and column write of the taygeta-sense column.
* Ports: bl blb (bitlines), sa sab (boosted sense nodes), sae (n-latch enable, active high),
* sap (p-latch enable, active high), we (write enable), din (write data, 1 = VDD on BL),
* pd (power-down, active high), dout (1 for a stored 1 on BL), vdd, vss.
* No pfet has a junction on SA/SAB: the n-pair sits on the boosted SA nodes, the p-pair on
* BL/BLB in the VDD well (R2). All thick gate (g5v0d10v5).
.subckt sa bl blb sa sab sae sap we din pd dout vdd vss
* --- n-pair on SA/SAB, cross-coupled, common tail
* W.L = 4 x 0.5 = 2 um^2: sigma(dVt) = 11.6/sqrt(2) = 8.2 mV <= 12 mV at SA (R7); W/L = 8 so the
* pair also pulls the low 150 fF bitline to VSS through Q_r within c5 (restore of a 0).
XMN sa sab tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB sab sa tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail switch, gate SAE: W = 8 (twice a pair device) keeps the tail drop small.
XMNT tail sae vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* --- p-pair on BL/BLB in the VDD well, head switch enabled by SAP (active high)
* Thin-oxide pfet_01v8: BL/BLB, the head and SAPB never exceed VDD (the boosted SA nodes reach BL
* only through Q_r, which is off on the high side), and a thick pfet of the same area is 5x weaker:
* with thick W = 3 / L = 0.5 the written 1 was 276 mV short when WL fell.
* W = 3, L = 0.15: lifts the high 150 fF bitline and the cell to within 2 mV of VDD within c5.
XMP bl blb head vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPB blb bl head vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* head switch W = 6: twice a pair device, so the head adds little drop.
XMPH head sapb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* SAP inverter (VDD domain), drives the head gate within ~0.2 ns.
XMPI sapb sap vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XMNI sapb sap vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
* --- column write on the BL side: WE and DIN pull the bitline that must be 0 to VSS;
* the p-pair then lifts the other to VDD and Q_r carries the data onto SA/SAB. (On the SA side
* an n-only latch could not lift a node that the read had already pulled low.)
* Series pairs W = 2: pull a 150 fF bitline from VBLP to < 0.1 V within one period.
XMW bl we w0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWD w0 dinb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XMWB blb we w1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWDB w1 din vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
* DIN inverter (VDD domain)
XMPD dinb din vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMND dinb din vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
* --- DOUT = NOR(SAB, PD): SAB falls for a stored 1 on BL, so DOUT = 1 for a stored 1.
* PD high cuts the pull-up and grounds DOUT, so a floating SAB draws nothing (R5).
* Only gates on SAB (no p+ junction on a boosted node); thick gates take SAB up to ~3 V.
XMO1 no pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMO2 dout sab no vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMO3 dout sab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMO4 dout pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
* Dummy NOR on SA: the same gate load as on SAB, so SA and SAB see equal capacitance (no
* systematic offset in the transfer); its output drives nothing.
XMD1 ndm pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMD2 doutd sa ndm vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMD3 doutd sa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMD4 doutd pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends sa
