* column: the taygeta-sense slice top (included by the benches, never listed
* in signoff/: its leaf blocks are).
*
* One column of 128 rows on a folded bitline pair, with the blocks that serve
* it: the wordline pump, the half-VDD and VPSG generator, one level-shifting
* driver of each kind, the VDD drivers for BST, SAE, SAP and WE, and the sense
* core. The critical cell (the row farthest from the sense amplifier) is the
* one inside `core`; the other 127 rows are lumped here: their access devices
* off with `m`, with their drain junctions and leakage, and their storage
* nodes at the data that works against reading a 1 on BL (BL's rows hold 0,
* BLB's rows hold 1). The bitline wire loads are estimates.
*
* Once the core is drawn, only the bitline length that the drawn core holds
* leaves these wire loads: the rest of the 128-row wire is counted nowhere
* else (second review, case 2).
*
* Ports: the sequencer's VDD-level outputs and the macro's data pins.
*   gclk     the macro clock after the sequencer's power-down gate (pump clock)
*   pd       pd_int from the sequencer: holds every driver low, and the
*            sequencer drops pump_en and gen_en with it
*   pump_en gen_en gen_fast                  wake controls
*   pre_c res_c bst_c wl_c psg_c sae_c sap_c we_c   VDD-level commands
*   din      write data pin; dout  read data to the sequencer; vpp_ok to it
.subckt column gclk pd pump_en gen_en gen_fast pre_c res_c bst_c wl_c psg_c sae_c sap_c we_c
+ din dout vpp_ok vdd vss

* ---- internal supplies: VPP (wordline, precharge and restore rail), VBLP, VPSG
Xpump gclk pump_en vpp vpp_ok vdd vss pump
Xgen  gen_en gen_fast vblp vpsg vpp vdd vss vgen

* ---- level-shifting drivers: VDD commands onto VPP and VPSG lines (RES is a
* VDD line, below: at VPP the high SA node shares down into the bitline and
* the restore of a 0 stalls at 1.62 V cold)
Xdwl  wl_c  pd wl  vpp  vdd vss wldrv
Xdpre pre_c pd pre vpp  vdd vss wldrv
Xdpsg psg_c pd psg vpsg vdd vss wldrv

* ---- VDD-domain drivers: RES, SAP, WE, SAE and BST. BST swings to VBLP (VDD/2) only, so that the boost
* capacitor is still inverted when PSG rises (second review, case 1).
XdBST bst_c pd bst vblp vdd vss coldrv
XdRES res_c pd res vdd  vdd vss coldrv
XdSAP sap_c pd sap vdd  vdd vss coldrv
XdWE  we_c  pd we  vdd  vdd vss coldrv
XdSAE sae_c psg pd sae vdd vss saegate

* ---- sense core (critical cell on BL)
Xcore bl blb wl pre res psg bst sae sap we din pd dout vblp vdd vss core

* ---- the other 127 rows, lumped: 63 more on BL, 64 on BLB. Access devices as
* in cell1t1c, gate on an unselected wordline (VSS); drain junction on the
* bitline. Storage nodes held at the opposing data.
XrBL  bl  vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=63
XrBLB blb vss vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=64

* ---- estimated bitline wire: 128 rows at a 4 um pitch, 512 um of metal 2 on
* each line at ~0.17 fF/um to ground and ~0.02 fF/um to its folded neighbour.
CwBL  bl  vss 85f
CwBLB blb vss 85f
CwBB  bl  blb 10f
.ends column

* coldrv: VDD-domain line driver, out = in AND NOT pd, output stage on rail vr
* (VDD, or VBLP for BST). Thin gate: no node exceeds VDD. L = 0.25 on every thin
* device of the slice top: far less off-state leakage than L = 0.15 at ff 85 C.
.subckt coldrv in pd out vr vdd vss
* inb = NOT in: minimum drive for the NOR's gates (~6 fF)
XMIp inb in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25
XMIn inb in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25
* out = NOR(inb, pd) on vr. Series pfets W = 6: on the VBLP rail they see only
* VDD/2 of gate drive, and still lift the boost capacitors (~80 fF) in < 2 ns.
XMP1 n1 pd vr vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25
XMP2 out inb n1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25
* W = 2 pull-downs: discharge ~80 fF in < 0.5 ns; pd alone holds out at VSS
XMN1 out inb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
XMN2 out pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
.ends coldrv

* saegate: SAE = sae_c AND (PSG line below the sense threshold) AND NOT pd (R9):
* the n-latch fires only once Q is off, whatever the PSG driver's fall time.
.subckt saegate sae_c psg pd sae vdd vss
* PSG sense inverter, thick gate (PSG reaches VPSG ~ 2.4 V > VDD). Weak nfet,
* strong pfet: its threshold sits below VDD/2, so SAE waits until PSG is low.
XMSp psgl psg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XMSn psgl psg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
* psgh = NOT psgl, saeb = NOT sae_c: minimum inverters
XMHp psgh psgl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25
XMHn psgh psgl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25
XMBp saeb sae_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25
XMBn saeb sae_c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25
* sae = NOR3(saeb, psgh, pd): three series pfets W = 4 drive the latch tail
* gate (~10 fF) in ~0.2 ns
XMN3p1 s1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25
XMN3p2 s2 psgh s1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25
XMN3p3 sae saeb s2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25
XMN3n1 sae pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25
XMN3n2 sae psgh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25
XMN3n3 sae saeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25
.ends saegate
