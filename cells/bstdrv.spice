.subckt bstdrv in pd out vr vdd vss
* bst line: out = in and not pd, swinging 0 to vr (vblp, vdd/2). a pfet_01v8 on this rail has
* only vdd/2 of gate drive and stays off at 1.62 v cold, so the pull-up is one pfet_01v8_lvt
* in its own n-well at vr. off, its gate sits at vdd, above its source: no lvt leakage at ff 85 c,
* also in power-down, where vr decays to 0
* pdb = not pd: minimum size
XI1P pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XI1N pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* ab = nand(in, pdb) drives the output pair (~25 ff) in ~0.2 ns
XNAPA ab in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XNAPB ab pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XNANA ab in n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
XNANB n1 pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
* w/l = 34: with 0.31 v of overdrive at ss -40 c, 1.62 v it lifts the two boost capacitors
* (~80 ff with the sa coupling) to vr within ~1.5 ns
XMPU out ab vr vr sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* w = 3: drops bst in < 0.3 ns at c7, while the latch holds
XMPD out ab vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
* pd clamp: holds bst at vss from the vdd side whatever vr does
XMPC out pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25
.ends bstdrv
