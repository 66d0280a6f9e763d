# Design failures

Each failure met while building the first-cut slice: what failed, its cause, the fix.

- **SA restore too slow (core block bench, tt).** The latch took too long to pull the
  low SA node and its bitline down. Cause: weak first-cut pairs. Fix: thin-gate p-pair
  (pfet_01v8 W = 3, L = 0.15) on the bitlines and a larger n-pair (W = 4, L = 0.5).
- **Over-transfer at ss cold (core block bench, 1.62 V, -40 C).** With a large Q W/L the
  stored-0 SA node collapsed onto its bitline and the high node fell below what the latch
  needs. Cause: too much transfer within the PSG pulse. Fix: Q W/L about 3 (W = 4.2, L = 1.3),
  which also keeps the Q-pair mismatch near 5 mV.
- **Restore of a 0 stalls at ss cold with RES at VPP (core block bench).** The high SA node
  shared into 150 fF of bitline and lost the n-pair's gate drive. Fix: RES swings to VDD only,
  so Q_r stays off on the high side (second review, case 3).
- **Boost capacitor out of inversion before transfer with BST at VDD (core block bench).**
  Fix: BST swings to VDD/2 (VBLP rail): c3 +461 mV, c4 -446 mV at tt (second review, case 1).
- **Sequencer bench race under Icarus.** Blocking assignments in the bench raced the design's
  clock edge. Fix: drive inputs away from the active edge; no `break` in loops; the clock
  gate's latch written as a latch with a loop-free enable.
- **d_cosim outputs 1 ns late.** XSPICE bridges default to 1 ns edges. Fix: 100 ps rise and
  fall delays on every bridge (benches/seq.inc).
- **Read pattern broke when RDY dropped (slice, tt).** A fixed schedule of operations assumed
  one every 36 ns; when RDY fell, operations slipped. Fix: a pattern generator stepped by PRE
  rising (benches/read.sp).
- **Open: BST is not lifted in the slice (slice, tt).** `signoff sim signoff/taygeta.toml read
  --corner tt --at vdd=1.8 --at temp=27`, with waveforms written from the same deck: BST is
  0.18 V and 0.08 V as PSG rises on the first two operations, where the block bench drives it to
  VDD/2. The SA level as PSG rises is 1.74 V (block bench 2.33 V) and the stored-1 SA signal
  176 mV. Suspected cause: the coldrv output pfets run from the VBLP rail (about 1.0 V) with
  their bodies at VDD, so they barely conduct. Not fixed yet (pending).
- **Open: vpp_ok drops during operations (slice, tt).** RDY falls and operations are delayed;
  the pump's vpp_ok comparator has no hysteresis. Not fixed yet (pending).
