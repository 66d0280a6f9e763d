* wldrv: level-shifting driver for WL, PRE, RES (vh = VPP) and PSG (vh = VPSG).
* in, pd: VDD-domain logic; out swings VSS..vh; pd (active high) holds out at VSS
* from the VDD side whatever vh does (also with vh collapsed to 0).
* Logic a = in AND NOT pd, ab = NAND(in, NOT pd) on VDD (thin gate: nodes never exceed VDD);
* cross-coupled g5v0d10v5 shifter to vh; output inverter on vh; pd clamp on out.
* No DC path in any static state (idle, active, power-down, vh = 0).
.subckt wldrv in pd out vh vdd vss
* ---- VDD-domain input logic (L = 0.25: thin-gate off-leakage at ff 85 C is ~20x below L = 0.15)
* pdb = NOT pd (static, off the timing path): minimum size
XI1P pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XI1N pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* ab = NAND(in, pdb): one stage from in to MN2 (the falling-out path); drives MN2 and the a inverter (~10 fF)
XN1PA ab in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XN1PB ab pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XN1NA ab in n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
XN1NB n1 pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
* a = NOT ab = in AND NOT pd: drives MN1 (~7 fF)
XI2P a ab vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XI2N a ab vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25
* ---- cross-coupled level shifter to vh (thick gate: x, y reach vh)
* W/L = 8: with VGS = VDD at 1.62 V it must overpower MP1/MP2 (W/L = 2.5) at VSG = vh = 4.1 V
XMN1 x a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 y ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W/L = 2.5 pull-ups: weak enough to lose to MN1/MN2, strong enough to lift x (~10 fF) in ~0.4 ns at vh = 2.2 V
* (x rising is the falling-out path, the slower edge)
XMP1 x y vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMP2 y x vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
* ---- output inverter on vh (input x: x low <=> a high <=> out high)
* W/L = 12: charges 60 fF to vh = 2.2 V (VSG 2.2 V, weakest case) within ~0.8 ns
XMPO out x vh vh sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* W/L = 5: discharges 60 fF from 4.1 V within ~0.5 ns with gate at vh
XMNO out x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
* ---- power-down clamp: holds out at VSS from the VDD side (gate pd at VDD) even with vh = 0
* W/L = 4: holds 60 fF against line coupling; off in operation
XMPD out pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends wldrv
