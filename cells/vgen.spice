.subckt vgen en fast vblp vpsg vpp vdd vss
* vblp: a vdd/2 divider with two taps ~2*delta apart into an n/p push-pull source follower whose
* replica diodes sit on the taps (low-threshold devices, bodies on their sources), so the outputs
* idle just below conduction around vdd/2. vpsg: vblp + v_gs of a replica of q at a fixed current
* plus i_q*r, fed from vpp and buffered by a follower whose replica tops the stack.
* fast raises the vblp bias and switches in an 8x vpsg follower at the same current density.
* en low cuts every reference, mirror and the divider; the outputs float.
* control (thin gate, l = 0.25 for off-leakage)
XIENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XIENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* fastb = nand(fast, en)
XFBPA fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFBPB fastb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFBNA fastb fast nfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XFBNB nfb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* references
* slow reference i_r = (vdd - v_nr)/r ~ 0.5 ua (r ~ 2.5 mohm high-po)
XPENR rr enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XRR rr nr vss sky130_fd_pr__res_high_po w=0.35 l=2500
* reference diode: w/l 1 (all mirrors l = 1)
XNR nr nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XNROFF nr enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* fast reference ~1.5 ua (r ~ 0.83 mohm), only while fast and en
XPENF rf fastb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XRF rf nf vss sky130_fd_pr__res_high_po w=0.35 l=830
XNF nf nf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XNFOFF nf fastb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* vblp
* divider ~0.6 ua: 2 x 1.47 mohm with a 2 x 20 kohm centre (taps th / tl = vdd/2 +/- ~20 mv
* once the replica currents are added); switched off at both ends with en low
XPDIV d1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XRD1 d1 th vss sky130_fd_pr__res_high_po w=0.35 l=1470
XRDH th tm vss sky130_fd_pr__res_high_po w=0.35 l=20
XRDL tm tl vss sky130_fd_pr__res_high_po w=0.35 l=20
XRD2 tl d2 vss sky130_fd_pr__res_high_po w=0.35 l=1470
XNDIV d2 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* n side: i_n (0.25 ua slow, +0.75 ua fast) from the pfet mirror into the replica diode mnr,
* source on the low tap: gn = tl + v_gs,n
XNP1 pr nr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
XNP2 pr nf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
XPR pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
XPIN gn pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
XMNR gn gn tl tl sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
* p side: replica diode mpr from the high tap, sunk by i_p = i_n: gpp = th - v_sg,p
XMPR gpp gpp th th sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
XNIP1 gpp nr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
XNIP2 gpp nf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
* outputs: 4x the replicas (quiescent ~0.5 ua slow at the band centre; ~10 ua at 80 mv off).
* replicas and outputs have their body on their own source (pfets: own n-well; nfets: isolated
* p-well in deep n-well): no body effect, so gn stays ~0.5 v below vdd at 1.62 v and the p-side
* replica keeps its headroom (with the body on vdd it collapsed gpp to 0 and clamped vblp at 1.02 v)
XMN vdd gn vblp vblp sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP vss gpp vblp vblp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* off state: both output gates to their off rails
* sink that takes back the vpsg stack current i_q, which the q replica returns into vblp
XNCAN vblp nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
* decoupling ~2 pf mim: bl equalise and the bst edge (~0.2 pc -> ~0.1 v, restored by mn/mp)
XCBLP vblp vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71
* vpsg
* vpp-domain bias diode pd: i_r (0.5 ua) through a g5 cascode (gate vdd) that keeps the
* thin-gate mirror below vdd
XNPD1 cpd nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XNPD2 pv vdd cpd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XPD pv pv vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
* stack source i_q = 0.5 ua into gf
XPMV gf pv vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
* follower replica mfr (same w/l and current as mf): gf = rp + v_gs,f
XMFR gf gf rp rp sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
* +0.25 v: i_q * 0.5 mohm
XR250 rp qg vss sky130_fd_pr__res_high_po w=0.35 l=500
* replica of q (w=2.7 l=2, w.l = 5.4 um^2), diode, source on vblp: qg = vblp + v_gs,q(i_q)
XQR qg qg vblp vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3 ad=1.22 as=1.22 pd=8.98 ps=8.98
* output follower mf from vpp (0.5 ua sink) at mfr's current density: vpsg = rp
XMF vpp gf vpsg vpsg sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNF1 cf1 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XNF1C vpsg vdd cf1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
* fast section: 8x follower switched onto vpsg through a pfet (on with fastb = 0), 8x sink
* (4 ua, from the fast reference): same density as mf, so vpsg keeps its value; the 4 ua
* sets the settling time constant of vpsg on its decap (~c*n*kt/q/i ~ 70 ns)
XMFX vpp gf fx fx sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
XSFX vpsg fastb fx fx sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
XNF2 cf2 nf vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=1
XNF2C vpsg vdd cf2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
* decoupling ~7 pf mim (59 x 59 um): a psg edge through a wldrv into 30 ff takes ~0.12 pc
* (line + driver junctions + crowbar), < 20 mv here (r6)
XCPSG vpsg vss sky130_fd_pr__cap_mim_m3_1 w=87 l=87
.ends vgen
