.subckt vgen en fast vblp vpsg vpp vdd vss
* vblp: n/p push-pull source follower whose gates come from two replica loops: a small ota
* holds each replica's source at r = vdd/2 (an unloaded divider) with the replica's drain on
* the output's drain rail, so the outputs copy their replicas at vblp = r (no dead band, no
* current injected into the divider). vpsg: vblp + v_gs of a ten-high series stack of q at
* ~iqref/18 (a stack reads ~30 mv above one q at the same density), fed from vpp and buffered
* by a flipped voltage follower whose replica tops the stack: its follower runs at a fixed
* current and a pfet fed back from its drain carries the psg line's load (~4 ua at one operation
* every 36 ns), so vpsg holds its level through back-to-back operations. every bias from one
* v_gs/r reference. fast raises the vblp bias, speeds r and adds sink to vpsg while waking.
* en low cuts every bias; the outputs float.
* control (thin gate, l = 0.25 for off-leakage)
XIENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XIENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* fastb = nand(fast, en); fe = not fastb
XFBPA fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFBPB fastb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFBNA fastb fast nfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XFBNB nfb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XFEP fe fastb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFEN fe fastb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* reference: i_r = v_gs(m1)/r ~ 0.53 ua (0.45 to 0.64 ua over corners, supply and temperature):
* m1's threshold and the high-po resistor both rise at ss cold and fall at ff hot
* vdl: vdd through a regular pfet head switch, cut with en low (the lvt pfets leak at ff 85 c)
XHD vdl enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25
XRP1 pb pb vdl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XRP2 nb pb vdl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XRM1 nb x vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XRM2 pb nb x vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XRR x rx vss sky130_fd_pr__res_high_po w=0.35 l=1300
XRRS rx en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
* 1 pf on the mirror gate: the m1-m2 loop relaxes without it
XRC pb vdl sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* start-up: en's edge kicks su through 8 x 8 um of mim; msu pulls pb down until the bias diode's
* copy takes su down
XSUC en su sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XSU pb su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
XSUD su nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
XSUO su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* bias diode nr (~i_r/4): every nfet mirror copies nr, none hangs on x, whose pole would make
* the m1-m2 loop relax
XRP3 nr pb vdl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XRN nr nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
* a second diode nx, the same copy of pb, for the mirrors that fast switches: their channel
* charge, given back as fast falls, lifted nr by ~40 mv for ~0.5 us, and i_u and vpsg with it
XRP4 nx pb vdl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XRNX nx nx vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
* off: pb to vdd, x, nb, nr and nx to vss (every nfet mirror is off, m2 off)
XRPU pb en vdl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XNBO nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XRXD x enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XNRO nr enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XNXO nx enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* vblp
* r = vdd/2: 2 x 2.7 mohm, switched at both ends (wide switches: < 1 mv of drop)
XPDIV d1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25
XRD1 d1 r vss sky130_fd_pr__res_high_po w=0.35 l=2700
XRD2 r d2 vss sky130_fd_pr__res_high_po w=0.35 l=2700
XNDIV d2 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25
* fast: 2 x 0.5 mohm beside it, so that r settles in ~0.1 us from en (~0.5 us on the slow
* divider's own resistance and capacitance)
XPDIVF f1 fastb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25
XRF1 f1 r vss sky130_fd_pr__res_high_po w=0.35 l=500
XRF2 r f2 vss sky130_fd_pr__res_high_po w=0.35 l=500
XNDIVF f2 fe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25
* bias: every nfet mirror is made of nr's own unit (w=1 l=2; the kit's bins put other widths
* and lengths tens of % off the ratio). i ~ 0.07 ua (two units in series) for the replicas and
* the ota tails
XBN1A sn nr b1 vss sky130_fd_pr__nfet_01v8 w=1 l=2
XBN1B b1 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
XBN2A tn nr b2 vss sky130_fd_pr__nfet_01v8 w=1 l=2
XBN2B b2 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
XBN3A pp nr b3 vss sky130_fd_pr__nfet_01v8 w=1 l=2
XBN3B b3 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
XBPD pp pp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
XBP1 sp pp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
XBP2 tp pp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
XBPU pp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
* fast: 3 i more into each replica (4x the output bias) and each ota tail, mirrored from nx
XBN1FA sn nx b4 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3
XBN1FB b4 nx nsf vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3
XBN2FA tn nx b5 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3
XBN2FB b5 nx nsf vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3
XBN1S nsf fe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
XBP1F sp pp psf vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=3
XBP2F tp pp psf vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=3
XBP1S psf fastb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
* n replica mnr: drain on vdd as mn's, body on its source; ota_n (nfet pair, lvt pfet mirror)
* sets gn so that sn = r
XMNR vdd gn sn sn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XAN1 an r tn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XAN2 gn sn tn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XAN3 an an vdl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XAN4 gn an vdl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
* p replica mpr: drain on vss as mp's, body on its source; ota_p (pfet pair, lvt nfet mirror)
* sets gp so that sp = r
XMPR vss gp sp sp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
XAP1 ap r tp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XAP2 gp sp tp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XAP3 ap ap vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XAP4 gp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2
* off: gn to vss (mn off) and ap to vss (ota_p's load off). gp is left floating: pulled to
* vdd it fed ota_p's low-threshold pair backwards (0.6 ua at ff 85 c); mp off or on, vblp
* floats with no path between the rails
XGNO gn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XAPO ap enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* outputs: 12 units of each replica, ~0.7 ua through both at vblp = r (2.8 ua fast); bodies on vblp
XMN vdd gn vblp vblp sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP vss gp vblp vblp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink for the stack current that the q replica returns into vblp (same mirror as i_s)
XNCAN vblp nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m={2*iu}
* decoupling 20 pf mim: the bst line takes ~70 fc from vblp an operation (3.5 mv here)
XCBLP vblp vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* vpsg
* iqref: i_u = iu units of nr sets the stack current i_s = 2 i_u ~ 0.8 ua at iu = 3, which
* reads as q at iqref = 15 ua (10 ua, iu = 2, left the reference node's fall, and with it the
* stored-1 signal, too small on the drawn core); iqref moves with iu alone: xncan (2 iu), xnf
* (3 iu) and xnfx (12 iu) follow it. i_u goes through a g5 cascode (gate vdd) into a vpp-domain
* pfet mirror: 2 i_u to the replica stack (xps), 2 i_u to the follower (xpx)
.param iu=3
XIQ ciq nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m={iu}
XIQC pv vdd ciq vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XPD pv pv vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XPS gf pv vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=2
* follower replica mfr: gf = qt + v_gs,f. l = 4: mf's v_ds moves with the load (its drain is
* xf), and dibl moved vpsg 40 mv a volt at l = 1
XMFR gf gf qt qt sky130_fd_pr__nfet_g5v0d10v5 w=2.8 l=4 m=2
* replica of q: ten of q (w=4.2 l=1.3, body on vss) in series from qt down to vblp
XQ1 qt qt q1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3
XQ2 q1 qt q2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3
XQ3 q2 qt q3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3
XQ4 q3 qt q4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3
XQ5 q4 qt q5 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3
XQ6 q5 qt q6 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3
XQ7 q6 qt q7 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3
XQ8 q7 qt q8 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3
XQ9 q8 qt q9 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3
XQ10 q9 qt vblp vss sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=1.3
* flipped voltage follower. mf (gate gf, source vpsg, drain xf) carries the fixed 2 i_u of xpx
* plus xmpd's small share, so its v_gs, and vpsg = gf - v_gs,f, stay put under load; when vpsg
* falls, mf pulls xf down and xmpp (15 units of xmpd, gate xf) sources the load into vpsg.
* mf: 4 units of mfr's 2 at ~2.1 i_u (half mfr's density, for mf's smaller v_ds: its drain is
* xf, not vpp): vpsg within 16 mv of its target at typical's four supply and temperature points,
* 32 mv over the corners (blk_vgen). body on vpsg
XMF xf gf vpsg vpsg sky130_fd_pr__nfet_g5v0d10v5 w=2.8 l=4 m=4 ad=0.81 as=0.81 pd=6.18 ps=6.18
XPX xf pv vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=2
* xmpd: xf's diode (1/g_m ~ 1.3 mohm at its ~30 na idle share), which holds xf's pole above
* the loop's crossover (~15 g_m,f / 15 pf); it returns 1/16 of the load through mf (10 to 17 mv
* at 4 ua over the corners, blk_vgen). 15 units of xmpp overshoot by 5 % or less there; 30
* overshot by 36 % at ff -40 c
XMPD xf xf vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMPP vpsg xf vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=15
* sink 3 i_u: mf's 2 i_u and ~1 i_u through xmpp at idle, so that xmpp conducts between
* operations (4 i_u held vpsg no better under load, for one i_u more from vpp)
XNF cf nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m={3*iu}
XNFC vpsg vdd cf vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
* off: xf to vpp through xxfo, whose gate zb is en shifted to vpp (low with en low)
XLN3 za en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XLN4 zb enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XLP3 za zb vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
XLP4 zb za vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
XXFO xf zb vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
* fast: 12 i_u more sink while waking (from nx), so that vpsg comes down from the start-up's
* overshoot by rdy; xmpp sources what the sink takes. the follower needs no fast path of its own
XNFX cfx nx nfx vss sky130_fd_pr__nfet_01v8 w=1 l=2 m={12*iu}
XNFXS nfx fe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
XNFXC vpsg vdd cfx vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
* off: gf to vss, so mf cannot lift a floating vpsg towards vpp
XGFO gf enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
* decoupling 15 pf mim: a psg edge takes ~0.14 pc (line, driver, crossover), ~9 mv here (r6);
* more slows vpsg's last approach while waking (25 pf left it 55 to 75 mv low at rdy, hot)
XCPSG vpsg vss sky130_fd_pr__cap_mim_m3_1 w=87 l=87
.ends vgen
