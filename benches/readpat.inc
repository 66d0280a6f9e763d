* taygeta-sense: the read's pattern, shared by the read and energy decks (after benches/slice.inc).
* vpp, vblp and vpsg start at their regulated levels, since wake covers the start from zero; the
* sequencer still runs its wake order. req stays high until the pattern ends, so operations
* follow one another as rdy allows (one every 36 ns): op 0 write 1, ops 1 and 2 read, op 3
* write 0, ops 4 to 17 read. two reads or more after each write, so a checked read also rests on
* the restore of the read before it; the fourteen back-to-back reads of 0 hold whole pump cycles
* wherever the pump's bursts fall, and let vblp, bst, vpsg and vpp sag as they do in use. the
* lumped rows hold the data that opposes a read of 1 on bl. a deck stops 40 ns after run falls
* (the pattern is over).

.param tck=4n
Vdd  vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 2n 100p 100p 1.9n {tck})
Vpd  pd  0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

* a one-hot chain stepped by each rise of pre (the wake, then the end of each operation); we and
* din change only then, between operations. state k holds operation k-1's we and din; state 19
* drops req. 100 ps on every bridge
apre [pre_c] [pre_d] pat_adc
as0 s_in pre_d NULL NULL s0 NULL pat_ff1
as1 s0 pre_d NULL NULL s1 NULL pat_ff0
as2 s1 pre_d NULL NULL s2 NULL pat_ff0
as3 s2 pre_d NULL NULL s3 NULL pat_ff0
as4 s3 pre_d NULL NULL s4 NULL pat_ff0
as5 s4 pre_d NULL NULL s5 NULL pat_ff0
as6 s5 pre_d NULL NULL s6 NULL pat_ff0
as7 s6 pre_d NULL NULL s7 NULL pat_ff0
as8 s7 pre_d NULL NULL s8 NULL pat_ff0
as9 s8 pre_d NULL NULL s9 NULL pat_ff0
as10 s9 pre_d NULL NULL s10 NULL pat_ff0
as11 s10 pre_d NULL NULL s11 NULL pat_ff0
as12 s11 pre_d NULL NULL s12 NULL pat_ff0
as13 s12 pre_d NULL NULL s13 NULL pat_ff0
as14 s13 pre_d NULL NULL s14 NULL pat_ff0
as15 s14 pre_d NULL NULL s15 NULL pat_ff0
as16 s15 pre_d NULL NULL s16 NULL pat_ff0
as17 s16 pre_d NULL NULL s17 NULL pat_ff0
as18 s17 pre_d NULL NULL s18 NULL pat_ff0
as19 s18 pre_d NULL NULL s19 NULL pat_ff0
azero s_in pat_zero
awe [s1 s4] we_d pat_or
adin [s1 s2 s3] din_d pat_or
areq s19 req_d pat_inv
aend req_d end_d pat_late
apat [we_d din_d req_d end_d] [we din req run] pat_dac
.model pat_late d_buffer rise_delay=100p fall_delay=40n

.ic v(xcol.vpp)={vdd+2.0} v(vblp)={vdd/2} v(xcol.vpsg)={vdd/2+1.3}
+ v(xcore.xcell.sn)=0
