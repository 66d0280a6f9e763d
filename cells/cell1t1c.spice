* cell1t1c: one 1T1C DRAM cell of the taygeta-sense column.
* Ports: bl (bitline), wl (wordline, 0..VPP), cp (cell plate, tied to VSS by core), vss (substrate).
* The storage node is named sn (probed as x...sn by the benches).
.subckt cell1t1c bl wl cp vss
* Access device: thick gate because WL swings to VPP (~3.9 V) and sn holds VDD with the gate boosted.
* W = 0.42 um (kit minimum): least overlap and channel charge kicked into sn when WL falls (R8);
* L = 0.5 um (minimum for g5v0d10v5) keeps off-state leakage low for retention.
* Junctions: 0.42 x 0.29 um contacted diffusion on each side.
XMA bl wl sn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Storage capacitor Cs: MIM 3.4 x 3.4 um = 25.2 fF at typical (2.0 fF/um^2 + 0.16 fF/um edge);
* >= 20 fF at the low-capacitance corner (R7). Top plate (first terminal) on sn, bottom plate on cp.
XCS sn cp sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
.ends cell1t1c
