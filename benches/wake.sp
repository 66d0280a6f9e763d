taygeta-sense wake: the slice leaves power-down with its rails at 0, then writes and reads
* The whole slice (benches/slice.inc) with the sequencer through d_cosim (`make seq-lib` first);
* the wake, the pattern, the figures and the checks are benches/wake.inc's.
*
* Start: the slice has been in power-down long enough for its internal rails to have leaked
* away: VPP, VBLP, VPSG, the pump's middle rail, the bitlines, the SA nodes and the critical
* cell's storage node start at 0 V (.ic at 0; the operating point is solved with them held there,
* so every logic node and latch of the slice starts from its defined power-down state, with PD
* high). The start from the slice's own power-down DC state is wakedc.sp's.

.include benches/slice.inc
.include benches/wake.inc

.ic v(xcol.vpp)=0 v(vblp)=0 v(xcol.vpsg)=0 v(xcol.xpump.s1)=0
+ v(bl)=0 v(blb)=0 v(xcore.sa)=0 v(xcore.sab)=0
+ v(xcore.xcell.sn)=0
.end
