.subckt coldrv in pd out vr vdd vss
* out = in and not pd, on rail vr (vdd); res, sap and we lines. l = 0.25 on every thin device:
* far less off-state leakage than l = 0.15 at ff 85 c
* inb = not in: minimum drive for the nor's gates (~6 ff)
XMIp inb in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIn inb in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
* out = nor(inb, pd): series pfets w = 4 charge a ~40 ff line in < 0.5 ns
XMP1 n1 pd vr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 out inb n1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* w = 2 pull-downs: discharge ~40 ff in < 0.3 ns; pd alone holds out at vss
XMN1 out inb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 out pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends coldrv
