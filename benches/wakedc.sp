taygeta-sense wake from power-down's DC state: the slice leaves a long power-down, then writes and reads
* The whole slice (benches/slice.inc) with the sequencer through d_cosim (`make seq-lib` first);
* the wake, the pattern, the figures and the checks are benches/wake.inc's.
*
* Start: the operating point of the slice with PD high and CLK at 0, which a power-down long
* enough for every node to settle leaves: the rails sit where the disabled pump, generator and
* drivers hold them (at tt 1.62 V 27 C: VPP about 0.9 V, VBLP 0.55 V, VPSG 0.07 V), not at 0 V
* (wake.sp) nor at their regulated levels (the read's preset).

.include benches/slice.inc
.include benches/wake.inc
.end
