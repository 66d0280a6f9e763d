.subckt saegate sae_c psg pd sae vdd vss
* sae = sae_c and (psg line below the sense threshold) and not pd (r9): the n-latch
* fires only once q is off, whatever the psg driver's fall time
* psg sense inverter, thick gate (psg reaches vpsg ~ 2.4 v > vdd). weak nfet, strong pfet:
* its threshold sits below vdd/2, so sae waits until psg is low
XMSp psgl psg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSn psgl psg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* psgh = not psgl, saeb = not sae_c: minimum inverters
XMHp psgh psgl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHn psgh psgl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBp saeb sae_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBn saeb sae_c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
* sae = nor3(saeb, psgh, pd): three series pfets w = 4 drive the latch tail gate (~10 ff) in ~0.2 ns
XMN3p1 s1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3p2 s2 psgh s1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3p3 sae saeb s2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3n1 sae pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3n2 sae psgh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3n3 sae saeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends saegate
