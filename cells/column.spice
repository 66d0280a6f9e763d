* column: the slice around the sense core, included by the benches (its leaf blocks are listed
* in signoff/). one column of 128 rows on a folded bitline pair with the blocks that serve it.
* the decks place core (the critical cell, the row farthest from the sense amplifier, with the
* bctp and the latch) on the nets given here, so that once it is drawn its extracted netlist
* stands in and its inner nets stay reachable; the other 127 rows are lumped: access devices
* off with m, their drain junctions and leakage, storage nodes at the data that works against
* reading a 1 on bl (bl's rows hold 0, blb's rows hold 1).
.subckt column gclk pd pump_en gen_en gen_fast pre_c res_c bst_c wl_c psg_c sae_c sap_c we_c
+ vpp_ok bl blb wl pre res psg bst sae sap we vblp vdd vss

Xpump gclk pump_en vpp vpp_ok vdd vss pump
Xgen  gen_en gen_fast vblp vpsg vpp vdd vss vgen

* level-shifting drivers onto vpp and vpsg. res is a vdd line: at vpp the high sa node
* would share down into its bitline and stall the restore of a 0 at 1.62 v cold
* wl is one cell's gate and ~2 ff of wire: a third of the default output stage rises and
* falls as fast, and its gate path and junctions take ~60 fc less from vpp an operation. its
* vdd-side logic stays full size: at 0.3 (wlg) the written 1 lost 51.6 mv at sf_cold -40 c 1.98 v
* (45.7 at full size)
Xdwl  wl_c  pd wl  vpp  vdd vss wldrv wpo=1 wno=1.5 wnu=0.7 wpg=0.5 wng=0.7
* pre is ~31 ff (four precharge gates, the equaliser and the core's wire): half the default
* output stage, ~0.2 ns slower edges, ~40 fc less from vpp an operation; its logic at half (wlg).
* psg keeps the default: a slower rise leaves the boost capacitor less depleted at the transfer
Xdpre pre_c pd pre vpp  vdd vss wldrv wpo=1.5 wno=2.5 wnu=1 wpg=0.5 wng=0.7 wlg=0.5
Xdpsg psg_c pd psg vpsg vdd vss wldrv

* bst swings to vblp only, so the boost capacitor is still inverted when psg rises
* (second review, case 1)
XdBST bst_c pd bst vblp vdd vss bstdrv
XdRES res_c pd res vdd  vdd vss coldrv
XdSAP sap_c pd sap vdd  vdd vss coldrv
XdWE  we_c  pd we  vdd  vdd vss coldrv
XdSAE sae_c psg pd sae vdd vss saegate

* the other 127 rows: 63 more on bl, 64 on blb, access devices as in cell1t1c with their
* gates on unselected wordlines (vss)
XrBL  bl  vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=63
XrBLB blb vss vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=64

* bitline wire (estimate): 128 rows at a 4 um pitch, 512 um of metal 2 on each line at
* ~0.17 ff/um to ground and ~0.02 ff/um to its folded neighbour, less the 42.5 um that the
* drawn core holds (its extraction adds that part): 469.5 um (second review, case 2)
CwBL  bl  vss 77.8f
CwBLB blb vss 77.8f
CwBB  bl  blb 9.15f
.ends column
