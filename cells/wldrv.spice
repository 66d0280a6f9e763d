.subckt wldrv in pd out vh vdd vss wpo=3 wno=5 wnu=2 wpg=1 wng=1.5 wlg=1
* the output stage scales with the line: wpo, wno, wnu (output devices), wpg, wng (g path);
* the defaults are for a ~40-60 ff line; wlg scales the vdd-side logic that drives them (ab, a, off:
* its gate and junction charge is drawn from vdd at every operation), never below 0.42 um
* no ratioed fight on a large node: a small cross-coupled shifter (x, y) steers the
* output pfet's gate g break-before-make, the output pull-down is driven from vdd and
* turns on only after g has risen, and the first part of a rise comes from vdd (mnu).
* vdd-domain logic (l = 0.25: thin-gate off-leakage at ff 85 c is ~20x below l = 0.15)
* pdb = not pd (static): minimum size
XI1P pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ab = nand(in, pdb): first stage of the falling path; drives mn2, the a inverter and the off gate
XN1PA ab in vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.42,2*wlg)} l=0.25 ad={0.29*max(0.42,2*wlg)} as={0.29*max(0.42,2*wlg)} pd={2*max(0.42,2*wlg)+0.58} ps={2*max(0.42,2*wlg)+0.58}
XN1PB ab pdb vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.42,2*wlg)} l=0.25 ad={0.29*max(0.42,2*wlg)} as={0.29*max(0.42,2*wlg)} pd={2*max(0.42,2*wlg)+0.58} ps={2*max(0.42,2*wlg)+0.58}
XN1NA ab in n1 vss sky130_fd_pr__nfet_01v8 w={max(0.42,2*wlg)} l=0.25 ad={0.29*max(0.42,2*wlg)} as={0.29*max(0.42,2*wlg)} pd={2*max(0.42,2*wlg)+0.58} ps={2*max(0.42,2*wlg)+0.58}
XN1NB n1 pdb vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,2*wlg)} l=0.25 ad={0.29*max(0.42,2*wlg)} as={0.29*max(0.42,2*wlg)} pd={2*max(0.42,2*wlg)+0.58} ps={2*max(0.42,2*wlg)+0.58}
* a = in and not pd: drives mn1, mng2 and mnu (~15 ff of thick gate)
XI2P a ab vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.42,4*wlg)} l=0.25 ad={0.29*max(0.42,4*wlg)} as={0.29*max(0.42,4*wlg)} pd={2*max(0.42,4*wlg)+0.58} ps={2*max(0.42,4*wlg)+0.58}
XI2N a ab vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,2*wlg)} l=0.25 ad={0.29*max(0.42,2*wlg)} as={0.29*max(0.42,2*wlg)} pd={2*max(0.42,2*wlg)+0.58} ps={2*max(0.42,2*wlg)+0.58}
* abd = not a: ab delayed by two stages
XI3P abd a vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.42,1*wlg)} l=0.25 ad={0.29*max(0.42,1*wlg)} as={0.29*max(0.42,1*wlg)} pd={2*max(0.42,1*wlg)+0.58} ps={2*max(0.42,1*wlg)+0.58}
XI3N abd a vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.5*wlg)} l=0.25 ad={0.29*max(0.42,0.5*wlg)} as={0.29*max(0.42,0.5*wlg)} pd={2*max(0.42,0.5*wlg)+0.58} ps={2*max(0.42,0.5*wlg)+0.58}
* off = ab and abd: falls two stages after in rises (before g falls), rises four stages
* after in falls (with g's rise): the output pull-down never meets mpo on
XO1PA offb ab vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.42,1*wlg)} l=0.25 ad={0.29*max(0.42,1*wlg)} as={0.29*max(0.42,1*wlg)} pd={2*max(0.42,1*wlg)+0.58} ps={2*max(0.42,1*wlg)+0.58}
XO1PB offb abd vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.42,1*wlg)} l=0.25 ad={0.29*max(0.42,1*wlg)} as={0.29*max(0.42,1*wlg)} pd={2*max(0.42,1*wlg)+0.58} ps={2*max(0.42,1*wlg)+0.58}
XO1NA offb ab n2 vss sky130_fd_pr__nfet_01v8 w={max(0.42,1*wlg)} l=0.25 ad={0.29*max(0.42,1*wlg)} as={0.29*max(0.42,1*wlg)} pd={2*max(0.42,1*wlg)+0.58} ps={2*max(0.42,1*wlg)+0.58}
XO1NB n2 abd vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,1*wlg)} l=0.25 ad={0.29*max(0.42,1*wlg)} as={0.29*max(0.42,1*wlg)} pd={2*max(0.42,1*wlg)+0.58} ps={2*max(0.42,1*wlg)+0.58}
* drives mno's gate (~12 ff)
XO2P off offb vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.42,4*wlg)} l=0.25 ad={0.29*max(0.42,4*wlg)} as={0.29*max(0.42,4*wlg)} pd={2*max(0.42,4*wlg)+0.58} ps={2*max(0.42,4*wlg)+0.58}
XO2N off offb vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,1*wlg)} l=0.25 ad={0.29*max(0.42,1*wlg)} as={0.29*max(0.42,1*wlg)} pd={2*max(0.42,1*wlg)+0.58} ps={2*max(0.42,1*wlg)+0.58}
* cross-coupled shifter, small nodes only (x: mp2's gate; y: mp1, mpg, mng1)
* pull-downs w/l 3 against minimum pull-ups: the fight lasts ~0.1 ns on a few ff
XMN1 x a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN2 y ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP1 x y vh vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 y x vh vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* g (mpo's gate): up through mpg once y falls; down through mng1-mng2 only once y is high
* (mpg off) and a is high. w/l 2 and 3 (defaults): g (~10 ff) moves in ~0.15 ns at ss cold
XMPG g y vh vh sky130_fd_pr__pfet_g5v0d10v5 w={wpg} l=0.5 ad={0.29*wpg} as={0.29*wpg} pd={2*wpg+0.58} ps={2*wpg+0.58}
XMNG1 g y ng vss sky130_fd_pr__nfet_g5v0d10v5 w={wng} l=0.5 ad={0.29*wng} as={0.29*wng} pd={2*wng+0.58} ps={2*wng+0.58}
XMNG2 ng a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wng} l=0.5 ad={0.29*wng} as={0.29*wng} pd={2*wng+0.58} ps={2*wng+0.58}
* output pull-up w/l 6 (default): 60 ff to 3.4 v in ~0.8 ns at ss cold (with mnu), 40 ff to 2.1 v in ~1.1 ns;
* its gate charge is the largest overhead taken from vh, so no larger
XMPO out g vh vh sky130_fd_pr__pfet_g5v0d10v5 w={wpo} l=0.5 ad={0.29*wpo} as={0.29*wpo}
+ pd={2*wpo+0.58} ps={2*wpo+0.58}
* output pull-down on off (vdd gate), w/l 10 (default): 60 ff from 4.3 v within ~0.6 ns; holds out
* at vss with pd high, also with vh = 0
XMNO out off vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wno} l=0.5 ad={0.29*wno} as={0.29*wno}
+ pd={2*wno+0.58} ps={2*wno+0.58}
* vdd-side assist, gate a: lifts out towards vdd - vt from vdd while the shifter switches
* (that part of the line charge is not drawn from vh); off once out passes vdd - vt, and
* never conducts back from out (gate at most vdd)
XMNU vdd a out vss sky130_fd_pr__nfet_g5v0d10v5 w={wnu} l=0.5 ad={0.29*wnu} as={0.29*wnu}
+ pd={2*wnu+0.58} ps={2*wnu+0.58}
.ends wldrv
