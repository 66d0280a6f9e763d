* probe
.subckt cell1t1c bl wl cp vss
XM1 bl wl sn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XC1 sn cp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
