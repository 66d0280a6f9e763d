.subckt cell1t1c bl wl cp vss
* storage node sn. access device thick gate: wl swings to vpp with sn at vdd.
* w = 0.42 (kit minimum): least overlap and channel charge kicked into sn as wl falls (r8);
* l = 0.5 (thick-gate minimum) keeps off-state leakage low. junctions 0.42 x 0.29 um each side
XMA bl wl sn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* cs: mim 3.4 x 3.4 um = 25.2 ff typical, >= 20 ff at the low-capacitance corner (r7);
* top plate on sn, bottom plate on cp
XCS sn cp sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
.ends cell1t1c
