Design failures
===============

Each failure met while building the slice: what failed, its cause, the fix.
A figure names the run that made it.

First slice
-----------

SA restore too slow (core block bench, tt)
  The latch took too long to pull the low SA node and its bitline down. Cause:
  weak first-cut pairs. Fix: thin-gate p-pair on the bitlines and a larger
  n-pair (W = 4, L = 0.5).

Over-transfer at ss cold (core block bench, 1.62 V, -40 C)
  With a large Q W/L the stored-0 SA node collapsed onto its bitline and the
  high node fell below what the latch needs. Cause: too much transfer within the
  PSG pulse. Fix: Q W/L about 3 (W = 4.2, L = 1.3), which also keeps the Q-pair
  mismatch near 5 mV.

Restore of a 0 stalls at ss cold with RES at VPP (core block bench)
  The high SA node shared into 150 fF of bitline and lost the n-pair's gate
  drive. Fix: RES swings to VDD only, so Q_r stays off on the high side.

Boost capacitor out of inversion before transfer with BST at VDD (core block bench)
  Fix: BST swings to VDD/2 (the VBLP rail): c3 +461 mV, c4 -446 mV at tt.

Sequencer bench race under Icarus
  Blocking assignments in the bench raced the design's clock edge. Fix: drive
  inputs away from the active edge; no ``break`` in loops; the clock gate's
  latch written as a latch with a loop-free enable.

d_cosim outputs 1 ns late
  XSPICE bridges default to 1 ns edges. Fix: 100 ps rise and fall delays on
  every bridge (``benches/seq.inc``).

Read pattern broke when RDY dropped (slice, tt)
  A fixed schedule of operations assumed one every 36 ns; when RDY fell,
  operations slipped. Fix: a pattern generator stepped by PRE rising.

Repairs of the first slice
--------------------------

BST never rose in the slice (R11)
  ``signoff sim signoff/taygeta.toml read --corner tt`` at the first slice:
  BST 0.08 to 0.18 V as PSG rose, SA 1.74 V at PSG rise, the boost capacitor
  still inverted before PSG fell (``boost_inv_c4_mv`` +394 mV). Cause: the BST
  driver's series pfet_01v8 pull-ups sat on the VBLP rail with their wells at
  VDD: 0.8 to 0.95 V of V_SG against a 0.8 to 1.0 V threshold. Fix: a BST
  driver of its own (``cells/bstdrv.spice``), one pfet_01v8_lvt pull-up with its
  n-well at VBLP, its gate at VDD when off. Same bench and corner after the fix:
  SA 2.34 V at PSG rise (``sa_boost_mv`` 538), BST within 1 mV of VDD/2 at the
  end of c1, the read-of-0 node depleted before PSG falls (c4 -358 mV against
  the old 10 nA W/L replica), ``dvsa1_mv`` 176 to 224, ``dvsa0_mv`` 394 to 639.

Restore weak at 1.62 V cold (R14, second review case 3)
  The bitline p-pair (pfet_01v8) had 0.67 V of V_SG at the start of restore
  against a 0.94 to 0.97 V threshold, and WL fell after one period of restore.
  Fix: p-pair pfet_01v8_lvt (W = 4, L = 0.35) behind a regular pfet_01v8 head
  switch that cuts its leakage; WL now falls with BST at c7, so the restore has
  c5 and c6.

PD selected by step never rose (pdstep bench, tt)
  The bench picks the step in which PD rises from a parameter inside a
  behavioural source, written with ``==``: in ngspice's B-source ``3.0 == 3``
  gave 0, so PD rose only in the default branch. Fix: the selection is written
  ``abs(pdstep - k) < 0.5``.

VBLP high and VPSG capped (R12, R13), first attempt: a regulated generator
  A generator with pass devices under OTA loops, a 20-copy series replica of Q
  and 20 pF decaps (three recorded attempts: a self-biased reference, a plain
  VPSG sink, wake speed-ups) held VBLP within 4 mV unloaded, but in the slice
  (``signoff sim signoff/taygeta.toml read --corner tt``) VBLP was 61 mV off at
  an operation start and VPSG 167 mV off its target: the loops woke in about
  680 ns and lagged under operation bursts. Not taken.

VBLP high and VPSG capped (R12, R13), second attempt: the source followers mended
  The first slice's followers with the review's fixes: the VBLP replicas and
  outputs pfet_01v8_lvt and nfet_01v8_lvt with their bodies on their sources,
  the VPSG follower and its replica with their bodies on their sources (so the
  follower's gate stays below VPP), the Q replica at Q's own size
  (W = 4.2, L = 1.3), 10 pF on VBLP and 15 pF on VPSG. Same bench at tt and its
  four supply and temperature points: VBLP within 14 to 37 mV, VPSG within 12 to
  86 mV of VBLP + V_GS of Q at 10 uA, droop 10 to 11 mV, ``dvsa1_mv`` 184 to
  375 (34 before at 1.62 V -40 C), no bit error. Still missed at 1.98 V -40 C
  (VBLP 37 mV, VPSG 86 mV); pending.

Power-down current of 5.9 uA (pd bench, tt)
  ``signoff sim signoff/taygeta.toml pd --corner tt``: 5.9 uA against 1 uA.
  Cause: in power-down the generator pulled its follower replicas' gates to
  the rails while their bodies sat on the floating divider taps, forward-biasing
  both replicas' drain junctions in series through the 40 kOhm tap resistors.
  Fix: no rail pulls on those gates (the replicas are diodes and the bias
  mirrors are cut). Same run after the fix: 0.65 nA.

VPP charge of an operation and vpp_ok dropping (R15, R22)
  The ratioed cross-coupled shifters fought the output inverter on a slowly
  rising node, and the detector's run and ``vpp_ok`` trip points sat about
  65 mV apart. Fix: ``cells/wldrv.spice`` steers its output pfet's gate
  break-before-make from a small shifter, its pull-down is timed from VDD
  logic and the first part of a rise comes from VDD (0.46 to 0.30 pC a WL
  rise and fall at ss_cold); ``vpp_ok`` has hysteresis from a switched
  reference (it falls 9 to 11 % below the target), and the reservoir is 4 pF.
  ``signoff sim signoff/taygeta.toml read --corner tt --at vdd=1.62,1.8
  --at temp=-40,27``: no operation delayed (``sequence_errors`` 0, from 2 to 3
  before). On the way: a VDD delay chain timing the pull-down made the fall
  1.26 ns at ss_cold (now off = ab and not a); gating the pull-down from the
  output gate added crossover current; the hysteresis landed on the wrong side
  of the run trip because a thick pfet's current is not linear in W below
  about 2 um (now unit W = 1 devices with m).

Pump too weak at 1.62 V cold under back-to-back operations (R15), four attempts
  ``benches/pump.sp`` at 1.62 V -40 C: VPP 3.50 V at ss_cold and 3.16 V at
  sf_cold under an operation every 36 ns, and ``vpp_ok`` rises only once they
  stop. Cause: the stage pfets have VDD less the magnitude of Vt of gate drive (about 0.4 V at sf
  cold); the pump's output resistance is about 70 kOhm against 28 kOhm ideal.
  Attempts: flying capacitors 72 to 145 fF with wider switches and a 4 pF
  reservoir (3.49 V at ss); 288 fF with switches 4/8 (3.69 V ss, 3.45 V sf, not
  kept: 6.2 pC from VDD an operation) and 6/12 (2.52 V, cause not found); a
  third stage (3.57 / 3.09 V); a phase-matching transmission gate (3.57 /
  3.20 V, kept). Open: gate-boosted switches or a non-overlapping clock.
  The pump also takes about 5.8 times the VPP charge from VDD (ideal 3).

Offset on the real boost above its limit (R17)
  The offset bench rebuilt as the review asks: the core with its own PRE, PSG,
  BST, SAE, RES and SAP drivers and the generator's rails, 18 warm-up sense
  cycles (VPSG sags about 0.2 V under back-to-back cycles), then one step of
  at most 1 mV of a bitline ramp each full 36 ns cycle, the decision read at
  DOUT. ``signoff sim signoff/taygeta.toml offset --corner
  tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 40 -j 5``: sigma 9.35 mV at tt,
  17.5 at ss_cold, 8.41 at ff_hot, 10.1 at sf_cold (limit 8), and at fs_hot 35
  of 40 runs give no value; the old bisection bench on an ideal BST step with
  SAP low gave 4.7 to 5.6 mV. Causes seen in the runs: near the flip the n-only
  latch lets both SA nodes fall to 0.7 to 0.9 V before either wins, the high
  side's restore switch then holds its node near RES - V_T and the restore does
  not finish in c5 and c6; DOUT = NOR(SAB, pd) then reads a half-resolved latch
  wrongly at fs_hot; equalising such unequal bitlines moves VBLP by up to
  45 mV in slow mode, and the next decision flips back. Open (pending
  ``offset_sigma``): the latch must resolve before RES and SAP, and VBLP must
  hold under that charge. On the way: a sense cycle cut to 28 ns moved single
  offsets, so no phase is shortened; a fixed source step could not keep the
  bitline steps under 1 mV at every capacitance corner, so a first cycle
  measures the coupling ratio.

The letter's window not met at 1.98 V and at 85 C, 1.62 V (boost_depleted, q_saturated), three attempts
  Attempt 1, the measure: the read bench took the boost capacitor's threshold
  from a replica with its source on the BST line itself. BST swings each
  operation and 200 nA recharges that replica's gate at about 10 mV/ns, so
  the threshold read 0.2 to 0.6 V instead of about 1.0 V: ``m_inv_mv`` read
  high and ``m_dep_mv`` low (-643 mV at tt). Fix: the replica's source sits
  at VBLP, BST's high level. ``signoff sim signoff/taygeta.toml read --corner
  tt --samples 0`` then gives m_inv 343, m_sat 85, m_dep -83 mV at tt 1.8 V
  27 C, and m_dep +34 / +38 / -139 / -206 mV at -40 C 1.62 V, -40 C 1.98 V,
  85 C 1.62 V, 85 C 1.98 V.
  The core alone on ideal rails that follow the corner (``benches/blocks/core.sp``,
  VPSG exactly on its replica target): ``signoff sim signoff/taygeta.toml
  blk_core --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0 --at
  vdd=1.62,1.98 --at temp=-40,85``: m_inv >= 63 mV, m_sat >= -57 mV (ss_cold
  85 C 1.62 V), m_dep -302 mV (sf_cold 85 C 1.98 V) and below zero at every
  1.98 V point. Cause: the inversion margin P = V_SA,boost - V_BST - V_T,bc
  grows by about 0.25 V from 1.62 V to 1.98 V (SA starts at VDD, BST at VDD/2)
  and by about 0.15 V from -40 C to 85 C (V_T,bc falls), while the fall of the
  reference node in a read of 1, which must exceed P, stays at 0.17 to 0.35 V.
  The stored-0 node falls 0.5 to 1.0 V further than the reference node
  (ΔV_BL of 130 to 160 mV against an overdrive of about 0.3 V, square law,
  then depletion), so more transfer drives it below V_PSG - V_T,Q.
  Attempt 2, sizes (the same 20 points, the variants edited into copies of
  those run decks): boost capacitor W 3 to 8 um, iqref 10 to 30 uA, Q
  4.2/1.3, 3/1.8 and 2.3/2.35 um. Each change trades m_sat against m_dep:
  best pairs (worst over the points) m_sat +55 / m_dep -357 (W 6, 15 uA),
  -155 / -256 (W 6, 20 uA), -351 / +10 (W 5, 30 uA). None holds both.
  Attempt 3, BST's level (an ideal rail in the same copies): VDD - 0.8 V,
  1.5 VDD - 1.6 V and 2 VDD - 2.4 V lower P at 1.98 V; best m_sat +62 /
  m_dep -67 mV (2 VDD - 2.4 V, W 6, 15 uA), with m_sat then binding at 85 C
  1.62 V and m_dep at 1.98 V. Open: the window needs the reference node's
  transfer to grow with VDD while the stored-0 transfer does not (a
  symmetric read around a reference, as in the letter, where ΔV_BL is 43 mV
  against the window), or a BST rail that tracks VDD and V_T,bc. The design
  is left at W 4, 10 uA and BST at VBLP; boost_depleted stays pending.

Clock stopped in idle, on the slice (second review, case 5)
  ``benches/clkstop.sp``: after the write of 1 the pin clock stops with REQ
  high; VPP decays by about 0.33 V/us under the generator's draw and
  ``vpp_ok`` falls about 1.5 us into the stop (tt), clearing RDY. With a 3 us
  stop the run ended in "timestep too small" some 30 ns after the restart
  (VPP 3.05 V, the pump restarting); cause not found. With a 2 us stop
  (``signoff sim signoff/taygeta.toml clkstop --corner tt``): VPP 3.31 V at
  the restart, the read waits 92 ns for ``vpp_ok`` and RDY, reads the 1 and
  restores it to within 34 mV. The bench keeps the 2 us stop and fails when
  ``vpp_ok`` does not fall during it.

Pump too weak at 1.62 V cold (R15), fifth attempt: the fix
  Cause found: the two clock phases are skewed by about 0.3 ns at sf_cold, so
  with cross-coupled switch gates both flying nodes were high (or low)
  together at each edge and the stage switches conducted backwards; s1 sat
  near 2.0 V instead of 3 V. Fix: every stage switch has its own bootstrapped
  gate (MIM, about 0.9 of the clock swing), driven only inside a window of
  its half period from an eight-inverter chain, so every switch is off while
  the flying nodes move; a resistor under the replica's source lowers the
  trip at 1.98 V (4.20 V at most, ss -40 C); a kick capacitor starts the
  detector's bias. ``signoff sim signoff/taygeta.toml pump --corner C
  --samples 0 --at vdd=1.62 --at temp=-40``: en to vpp_ok 796 ns (ss_cold),
  747 ns (sf_cold); VPP under back-to-back operations at least 3.64 V
  (ss_cold) and 3.435 V (sf_cold), no vpp_ok drop. On the way: chain node
  names clashing with the comparator's (VPP near 1 V); a chain of l = 0.5
  inverters too slow at sf_cold to open the windows; 224 nA of chain leakage
  in power-down at l = 0.15 (now l = 0.25); an nfet-diode offset in the
  detector that moved the target twice with the nfet corner (not kept).

VBLP and VPSG off target at 85 C (R12, R13), third design
  The generator rebuilt: one self-biased V_GS/R reference (0.53 uA within
  +/-17 %), VBLP from two replica op-amp loops holding low-threshold replicas
  at a VDD/2 divider with twelve identical output units, VPSG from a stack of
  ten Q replicas in series from VBLP (the Q-replica current fixed by one
  mirror ratio) under a long-channel follower. Block bench (``signoff sim
  signoff/taygeta.toml blk_vgen --corner C --at vdd=1.62,1.98 --at
  temp=-40,85``): VBLP within 7.9 mV and VPSG within 12.4 mV of target at all
  20 points, droop <= 11.6 mV, power-down <= 17 nA. In the slice (``signoff
  sim signoff/taygeta.toml read --corner C --samples 0 --at vdd=V --at
  temp=T``) the cold points meet both rows (sf_cold -40 C 1.98 V: 20.0 and
  29.3 mV), the hot ones do not: ff_hot 85 C 1.98 V 24.8 and 84.5 mV, fs_hot
  85 C 1.98 V 24.0 and 59.7 mV. Causes seen: systematic offsets of the
  replica op-amps and uneven current split of the output units leave VBLP
  6 to 10 mV low, and the BST draw takes about 3 mV an operation; VPSG
  overshoots at start-up and falls back only at the sink current (0.9 uA on
  15 pF), so it has not settled when the reads start. wake_vpsg is met
  (26 mV or less). On the way: the reference loop relaxed without 1 pF on its
  mirror gate; mirror ratios 2 to 5 times off from model bins (now one W1 L2
  unit with m); VPSG 40 mV high from the follower's DIBL at L = 1 (now L = 4);
  a fast follower switch on a VDD gate leaked at hot (now a VPP-level gate);
  3.8 uA in power-down at ff 85 C from a gate pulled to VDD that fed an
  op-amp's low-threshold pair backwards. Open: the op-amp offsets, and the
  start-up overshoot of VPSG.

SA-node wiring of the drawn core (extracted core)
  The first drawn core put about 25 fF of wiring on each SA node (13 fF of it
  to VSS from grounded shields beside long SA verticals): on the core alone
  (``make core-rows``, extracted) the boost above VDD fell to 250 to 342 mV
  (453 to 607 mV on the schematic) and the boost capacitor was no longer
  inverted as PSG rose at 1.62 V -40 C (m_inv -133 mV). Shields cost more
  than they saved; moving them away only turned most of it into substrate
  fringe. Fix: the SA-node devices in adjacent rows, the NOR gates beside the
  SA precharge, SA verticals on minimum-width metal 4 with nothing beside
  them but the bitlines: 16.0 fF on each node, balanced within 0.05 fF, each
  switching line's coupling balanced within 0.06 fF; core_boost 285 mV at
  worst (six of 20 points below 300 mV), m_inv -101 mV at worst (-40 C,
  1.62 V). Still open: about 10.8 fF is in the devices themselves, and the
  cross-coupled n-pair holds about 1 fF of the 2.1 fF between SA and SAB. On
  the way: sharing one track between the NOR gates and the SA precharge
  drains broke metal spacing (reverted).

VBLP and VPSG off target in the slice (R12, R13), fourth and fifth attempts
  Fourth attempt, VBLP from a flipped follower: the n-side output became six
  units of its replica carrying a fixed bias from an internal node that also
  drove a sourcing pfet (a 0.5 MOhm resistor to a diode set that node's
  level), and the p-side loop was removed. On ``blk_vgen`` with a 2 uA load
  step it held VBLP within about 6 mV, but it could not sink: in the slice
  (``signoff sim signoff/taygeta.toml read --corner tt --samples 0 --at
  vdd=1.98 --at temp=85``) VBLP read 1.04 to 1.19 V at the operation starts
  after the start-up overshoot (vblp_error 195 mV), and VPSG followed it up.
  Putting back a four-unit replica-biased p-side made the block worse (86 mV
  in fast mode). Not kept. On the way: an output node named like the
  reference's resistor node (VBLP at 1.96 V); a diode carrying only the
  replica's 35 nA as the resistor's far end (24 mV under load, fixed with
  four more units through it); 15 to 22 mV high at 85 C with no load, the Q
  stack's return current unmatched by its sink.
  Fifth attempt, the restart: ``benches/blocks/vgen_restart.sp`` (bench
  ``blk_vgen_restart``: VPP, VBLP and VPSG at their levels, en and fast
  raised together, then twelve back-to-back loads from a real ``bstdrv`` and
  a ``wldrv`` on an 80 fF and a 45 fF line; about 10 s a point) shows what the
  read bench's start shows, since the read starts with the rails at their
  levels and the generator off, as after a short power-down: VPSG dips
  196 mV, VBLP misses by 36 mV and BST by 40 mV at tt 1.8 V 27 C. Cause,
  from the internal nodes: the reference's start-up holds the mirror gate
  down until the bias diode nr rises, and nr, carrying a quarter of i_r into
  about 40 mirror gates, overshoots to 0.79 V (0.58 V settled) for about
  400 ns; every nfet mirror then runs several times its current, so the VPSG
  sinks pull about 25 uA while the follower's gate is still low (the dip),
  the follower's gate then overshoots and VPSG overshoots and comes down only
  at the slow-mode sink current (about 60 mV/us). The p-side VBLP loop wakes
  about 300 ns after the n-side because its gate floats in power-down (VBLP
  0.95 V at restart). Tried on copies: ending the start-up pulse on nb (no
  over-pull, but nr then takes microseconds), a kick into nr (error 52 to
  105 mV), the VPSG sinks gated on the stack top (dip gone, overshoot
  +116 mV), both with a weak kick (VPSG error 24 mV, but VBLP 40 mV and the
  block's settling 1.3 us at -40 C 1.62 V). None kept.
  Under back-to-back operations both outputs are open-loop followers near
  0.7 to 0.9 uA: VBLP sags about 35 mV while BST takes about 70 fC an
  operation (about 2 uA), and in the offset bench's long run of sense cycles
  VPSG sits about 0.1 V below its start (the PSG line takes about 100 fC an
  operation from it). Raising VBLP's slow-mode output bias to its fast-mode
  value (a copy of the tt read deck) gave vblp_error 15.9 mV and bst_level
  19.6 mV at tt, 18.8 and 23.0 mV at tt 85 C 1.98 V, for about 0.7 pJ more a
  read; not kept. Open (pending ``vblp_error``, ``vpsg_error``,
  ``bst_level``): a reference that settles within about 150 ns without
  overshoot, outputs that source their average load on a loop that senses
  the output, and a VPSG sink that engages only above target.

SA-node capacitance of the drawn core, second and third passes
  Second pass: the NOR and dummy-NOR input pfets on SA and SAB from W 1.5 to
  0.42 (their gates sit on the SA nodes while those are boosted; DOUT drives
  only the sequencer's input), and the boost capacitors from W 4 to 5.4
  (L 2, drawn as 2.7-wide halves) to hold the lift over the roughly 30 fF of
  each extracted node. ``signoff sim signoff/taygeta.toml read --corner
  fs_hot --samples 0 --at vdd=1.62 --at temp=85``: with the pfets alone
  (W 4) sa_signal_1 111.0 mV, sa_boost 265 mV, m_inv -80 mV at -40 C; with
  W 5 sa_boost 299.5 mV; with W 5.4 sa_boost 310.6 mV and m_inv -14.8 mV at
  -40 C 1.62 V (met at ss_cold and tt there), but sa_signal_1 104.2 mV and
  m_dep -120 mV: every half micron of boost capacitor costs about 10 mV of
  stored-1 signal on the core bench, as it adds to C_SA. On blk_core (20
  points, extracted) core_boost became 356 mV or more. Kept: W 5.4. Shrinking
  the SA precharge to 0.42 (SA not recharged in the idle period) and Q_r to 1
  (v0_restore 93 mV: the low bitline not pulled down in c5) failed.
  Third pass: the tail drawn as two two-finger halves with shared drain strips
  (6.7 fF of tail wiring against 8.9, sa-tail and sab-tail balanced), the Q
  and n-pair halves reordered so each SA node sits beside its own bitline:
  +21 mV of boost, but sa_signal_1 99.1 mV at fs_hot 85 C 1.62 V (SA-SAB up
  from 2.16 to 2.46 fF), and with W 4.8 102.0 mV and m_inv -28.5 mV at -40 C.
  Reverted. Per line the couplings still differ although the node totals
  balance within 0.05 fF (fF): bl-sa 1.00 and blb-sab 0.79, blb-sa 0.81 and
  bl-sab 0.09, sa-vss 8.15 and sab-vss 9.10, bl-vss 9.08 and blb-vss 5.83 (the
  cell's stub accounts for about 0.2 fF of it directly; the rest is not
  traced).
  The fix for the stored-1 signal: more transfer from the reference node.
  iqref from 10 to 15 uA (VPSG about 45 mV higher): ``signoff sim
  signoff/taygeta.toml read --corner tt,ss_cold,ff_hot,sf_cold,fs_hot
  --samples 0 --at vdd=1.62,1.98 --at temp=-40,85 -j 3`` with the boost
  capacitor at W 5.4: sa_signal_1 149 mV or more at all 20 points (fs_hot
  85 C 1.62 V), sa_boost 311 mV or more, q_saturated +0.9 mV at worst
  (ss_cold 85 C 1.98 V), m_inv -13 mV at fs_hot -40 C 1.62 V (the one point
  below zero), m_dep -160 mV at worst (15 of 20 points below zero). Still
  open (pending ``boost_inverted``): the n-pair and Q drain drops on metal 1
  under the SA tracks (about 50 um of line on each node), and a layout whose
  per-line couplings are mirrored.

Offset on the real boost above its limit (R17), second and third attempts
  Where the offset comes from, on copies of the offset run deck at tt on the
  schematic (nominal, no mismatch; ``signoff sim signoff/taygeta.toml offset
  --schematic --corner tt --samples 0``, vos 0.0 mV): a 5 mV source in series
  with one gate moves vos by +3.84 mV for Q, +7.68 mV for the n-pair, -0.48 mV
  for the boost capacitor, 0.47 mV for the p-pair and 0.0 for Q_r. The
  n-pair counts 1.5 times its own threshold step at the bitline: at the SAE
  edge the BCTP has turned a -2.89 mV bitline step into only -5.6 mV at the SA
  nodes (Q's differential transfer over tau = 4 ns takes about 45 % of the
  bitline differential), and the n-only latch, whose nodes collapse together
  within 0.5 ns of SAE, resolves near the flip only slowly in the
  subthreshold region (both nodes at 0.7 to 0.9 V) and then through Q_r
  and the bitlines' p-pair in c5. With sigma(dVt) of about 8 mV for the
  n-pair (W 4 L 0.5) and 5 mV for Q this gives about 13 mV, as the runs show:
  ``signoff sim signoff/taygeta.toml offset --corner tt --samples 40 -j 2``
  on the extracted core gave 31 of 40 values, mean -10.4 mV, sigma 12.3 mV;
  six runs had the offset above the ramp's +41 mV and three more than two
  unresolved cycles. The generator's own mismatch moves VBLP by sigma 12 mV
  in the same runs, but vos does not follow it (correlation 0.1).
  Second attempt, a soft-start SAE (the NOR3 pull-ups of ``saegate`` at
  W 0.42 L 0.25 and at W 0.42 L 1, so that the tail turns on over about 1 to
  2 ns): the n-pair's weight stayed 7.7 mV per 5 mV. Not kept.
  Third attempt, more Q overdrive: with VPSG ideal and stiff at the level the
  generator gives (2.086 V after the warm-up) the n-pair's weight is 5.3 mV
  per 5 mV; at 2.15 V and 2.22 V it is 4.3 mV. With iqref raised from 10 to
  15 uA in the generator (VPSG 2.132 V after the warm-up) it is 5.3 mV per
  5 mV, Q's unchanged (3.84). Forty seeds at tt on the extracted core with
  15 uA: 35 of 40 values, mean -4.1 mV, sigma 11.1 mV; the five others have
  four to six unresolved cycles near +37 mV. iqref 15 uA is kept for the
  stored-1 signal (see the drawn core's notes). Open (pending
  ``offset_sigma``): a BCTP gain at SAE of 4 or more at small signals (a
  longer tau or more overdrive, which the letter's window limits), or a latch
  whose own offset does not reach the bitline at more than its threshold step.
  With the boost capacitor at W 5.4 (kept for the boost rows) the whole run
  (``bash .ci/run`` on a clean clone at b8bd3b8) gave sigma 18.0 mV at tt
  (35 of 40 values), 18.8 ss_cold, 18.5 ff_hot, 14.5 sf_cold, 18.1 fs_hot,
  from its run logs: the larger C_SA lowers the BCTP's small-signal gain
  further. The best figure stays 11.1 mV (W 4, iqref 15 uA); the choice
  between the boost rows and the offset is open.

Read energy above 6 pJ (read bench, tt)
  6.57 pJ at tt (``signoff sim signoff/taygeta.toml read --corner tt
  --samples 0 --at vdd=1.8 --at temp=27``). Where it went, from a copy of the
  run deck with a zero-volt source in each block's supply, over whole pump
  cycles: the pump 2.52 pC an operation from VDD (1.37 of it the
  flying-capacitor drivers and their pre-drivers, 0.44 the charge that the
  stages pass on, 0.37 the bootstrap drivers and window logic, 0.19 the
  eight-inverter chain, 0.11 the clock gate, 0.04 the detector), for 0.43 pC
  delivered to VPP (WL driver 133 fC, PRE driver 218, generator 74); the core
  0.36 pC; the generator 0.17; the WL, PRE and PSG drivers 0.42 from VDD. The
  wordline in the slice is about 3 fF (one cell's gate and a little wire), so
  nearly all of the WL driver's 133 fC was its own shifter, gate and junction
  charge. Fixes: ``wldrv`` takes its output-stage sizes as parameters; the WL
  driver at a third of the default and the PRE driver (a 31 fF line) at half,
  the same edges within 0.2 ns; the pump's flying-capacitor drivers from 16/8
  to 10/5 and their pre-drivers from 4/2 to 2.5/1.25, the same VPP. Junction
  areas were then put on every device of the pump, the drivers and the SAE
  gate, so that their charge is counted (lowest VPP at sf_cold -40 C 1.62 V
  under back-to-back operations 3.427 V, 0 ``vpp_ok`` drops). With the read
  taking six reads, the pump's bursts (about 150 ns apart at tt) no longer gave
  two VPP crossings inside the energy span at tt, and the row went unmeasured;
  the read bench now runs fourteen back-to-back reads of 0 and takes the
  energy over them: 5.75 pJ at tt with iqref 15 uA. On the way: a wldrv
  pull-down delayed by two inverters saved nothing with a real load (the
  crossover shows only unloaded); shifter pull-downs at W 1 took 138 fC
  instead of 78 at ss cold (a longer fight); flying-capacitor drivers at 6/3
  were no better than 10/5 and lowered VPP; the PSG driver at 0.6 of the
  default slowed PSG's rise and turned m_dep at tt from +6 to -0.3 mV (kept
  at the default). At 1.98 V the energy is higher (6.35 to 6.72 pJ at ff_hot);
  the row binds at tt.

The sequencer's planned energy (R21, R27), from the kit's liberty
  Counted from ``sky130_fd_sc_hd__tt_025C_1v80.lib`` (internal energy of the
  clock pins at the smallest input slew, pin capacitances, C·V² at 1.8 V for
  the nets), for back-to-back reads, nine periods of CLK an operation (c0 to
  c7 and the idle period). ``dfrtp_1``: 16.3 fJ on the rising and 24.8 fJ on
  the falling clock edge, 1.79 fF of clock pin, so 47 fJ a clocked period
  with its pin. ``dlclkp_1`` (the clock gate): 6.3 + 20.0 fJ on its clock
  pin, 4.15 fF. Planned design (R21): a four-flop Johnson counter, clocked
  through one gate, whose two-input decodes give the command lines; the
  synchronisers of PD and ``vpp_ok`` and the DOUT_Q capture flop behind a
  second gate opened only on the edges where they are needed (the last edge
  of an operation and the idle edge).

  ==============================================  ==========
  part                                            pJ a read
  ==============================================  ==========
  counter: 4 flops' clock pins, 9 periods         1.48
  its gated clock net (4 pins + about 5 fF wire)  0.35
  its clock gate (internal + pin)                 0.36
  counter outputs (8 toggles, about 5 fF each)    0.20
  the step counter and its gate                   **2.4**
  decodes and the eight command lines (one
  charge of about 10 fF of driver gate each)      0.5
  second gate, synchronisers and capture flop     0.8
  the CLK input net (two gate pins, wire)         0.4
  whole sequencer                                 **about 4.1**
  ==============================================  ==========

  The step counter with its gate matches R27's 2 pJ; the command lines, the
  synchronisers and the clock input, which R27 leaves out, about double it.
  With the slice at 3.7 pJ the whole read would come to about 7.8 pJ at tt,
  over the specification's 6 pJ: either the slice goes to about 1.9 pJ or
  the sequencer is leaner than planned (fewer clocked periods an operation,
  synchronisers sampled only at the idle edge from the counter's own gated
  clock). Open: it binds issue 7's sequencer on transistors (pending
  ``seq-energy``).

CI time (R26): step control, first attempt with spice's own trtol
  The whole CI run took over an hour on 8 cores. The slice's decks ran
  ``tran 20p`` with trtol 1 (the XSPICE parts cut it from 7 for the whole
  circuit). On copies of the read's run deck at tt, 1.8 V, 27 C
  (``signoff sim signoff/taygeta.toml read --corner tt --samples 0 --at
  vdd=1.8 --at temp=27``, then ngspice on the run folder's deck): 460 s of
  CPU alone at ``tran 20p``; ``tran 200p`` with trtol 1 gave every figure
  within 1.6 mV of it (energy 5.745 against 5.750 pJ, ``m_sat_mv`` 129.3
  against 127.7) in about three quarters of the time; ``set xtrtol=7``
  (spice's own 7) took half the time again (23,800 time points against
  47,300) but moved ``m_sat_mv`` by +10 to +16 mV, ``vpp_head_mv`` by -6 to
  +13 mV and the energy by 2 to 4 %; ``xtrtol=7`` with ``tran 20p`` stopped
  at 138 ns with "timestep too small". The whole read (20 points, ``tran
  200p``, ``xtrtol=7``, build/cmp) then moved ``q_saturated`` at ss_cold
  85 C 1.98 V from -5.7 to +36.6 mV, a pending row turned met, and copies of
  that point's deck gave ``m_sat_mv`` 29.2, 36.6 and 56.1 mV and
  ``vpp_head_mv`` 619, 589 mV at 100, 200 and 50 ps: with trtol 7 the
  figures are not converged. Not kept: the slice's decks keep trtol 1.
  Kept: ``tran 200p`` in the slice's decks, ``tran 0.2n`` in the pump bench
  (no XSPICE part: at tt 85 C 1.98 V ``vpp_max_v`` 3.976 against 3.993 V at
  0.05 ns, the pump's VDD charge 3.62 against 3.73 pC an operation; at
  ss_cold -40 C 1.98 V, the row's worst point, 4.421 against 4.419 V), and
  the pdstep deck ending 150 ns after its read (it ran to 1.6 us).

Offset not measured at any corner (R25), and the offset bench's time (R26)
  The ramp bench gave 31 to 39 values of 40 a corner. The new bench
  (``benches/offset.sp``: a six-cycle bisection after the unchanged
  warm-up, then a fine ramp of 0.96 mV steps across the flip, the band of
  unresolved cycles counted instead of a void run) runs 17 to 36 cycles
  after the warm-up against up to 87 (about 45 % of the old bench's time a
  run at tt, nominal: 71.9 against 159.9 s of CPU side by side). The same
  40 seeds at tt (``signoff sim signoff/taygeta.toml offset --corner tt
  --samples 40``, old bench in a worktree at 1f22a7c):

  ====  ============================  =======  ====  ========  =======
  seed  old vos_mv                    new      band  unresol.  gain_ss
  ====  ============================  =======  ====  ========  =======
  1     -9.66                         -8.70    0.95  0         1.78
  2     38.42                         35.52    1.92  1         1.05
  3     1.38                          0.85     1.92  1         1.46
  4     -10.58                        -10.60   0.96  0         1.46
  5     23.99                         22.30    2.88  2         1.04
  6     none: no 1 up to +41.3 mV     52.88    4.80  3         0.88
  7     -7.23                         -7.17    1.92  1         1.60
  8     23.48                         22.23    2.88  2         1.11
  9     -30.73                        -30.48   0.96  0         1.57
  10    8.66                          7.48     2.88  2         1.28
  11    -30.75                        -31.00   1.92  1         1.48
  12    -19.64                        -19.36   0.96  0         1.64
  13    -18.72                        -17.53   0.96  0         1.90
  14    none: no 1 up to +41.3 mV     40.53    3.84  3         1.04
  15    10.56                         8.88     1.92  1         1.33
  16    11.54                         10.02    1.92  1         1.36
  17    -4.77                         -4.47    0.96  0         1.37
  18    -13.04                        -12.17   1.91  1         1.48
  19    -17.75                        -17.02   1.92  1         1.78
  20    none: no 1 up to +41.3 mV     51.67    2.88  2         1.07
  21    -8.14                         -7.49    2.88  2         1.61
  22    -14.87                        -14.49   2.88  2         1.59
  23    none: no 1 up to +41.3 mV     48.84    2.88  2         1.13
  24    -0.54                         -0.78    0.96  0         1.37
  25    17.78                         16.83    3.84  3         0.93
  26    18.75                         15.32    4.80  4         0.86
  27    19.19                         17.37    2.88  2         1.12
  28    -18.19                        -16.94   1.92  1         1.59
  29    -7.26                         -7.27    1.91  1         1.27
  30    -1.04                         -1.33    1.91  1         1.47
  31    11.53                         10.94    1.92  1         1.07
  32    14.37                         14.33    2.88  2         1.30
  33    7.65                          6.87     1.92  1         1.14
  34    none: >2 unresolved, 35.5 mV  30.82    6.72  4         0.61
  35    6.19                          5.85     1.92  1         1.33
  36    -13.91                        -14.00   1.92  1         1.42
  37    32.19                         27.03    6.72  5         0.74
  38    -30.20                        -29.94   1.92  1         1.77
  39    -28.84                        -28.49   0.96  0         1.71
  40    -2.91                         -3.20    1.92  1         1.49
  ====  ============================  =======  ====  ========  =======

  Old: 35 values, mean -1.23 mV, sigma 18.30 mV. New: 40 values, mean
  4.10 mV, sigma 22.65 mV (on the old bench's 35 seeds: mean -1.73, sigma
  17.26); new less old -0.50 mV on average (sd 1.34). ``gain_ss`` 1.33 on
  average (0.61 to 1.90). With eight seeds at the other corners: ss_cold
  sigma 25.7 mV, ff_hot 18.2, fs_hot 28.2 (8 of 8 each), sf_cold 13.5 mV
  from 5 of 8: seeds 1, 4 and 6 there fail on a misread at the flip (DOUT
  0.09 to 0.19 V, a 0, while bl - blb is +0.83 to +1.19 V: the SA side and
  the bitline side of the split latch disagree). Open: the misread at
  sf_cold is a design fault, and the row cannot be measured there until it
  is mended.

  Found with it: the fine ramp pushes the flip ahead of itself. Near the
  flip with bl above blb the 0s resolve slowly and leave the restore
  unfinished; each such cycle lifts VBLP by 1.5 to 4 mV when the bitlines
  are equalised, and the flip follows at about half of VBLP's rise (over the
  40 seeds ``vos_mv - vos_srch_mv`` follows ``dvblp_mv`` with correlation
  0.93; VBLP rises up to 46 mV at tt). ``gain_ss`` follows the same drift
  (1.57 on average for the negative offsets, 0.97 above 15 mV): it does not
  stand yet for R24's small-signal gain. Both belong to the BCTP's gain and
  the latch's resolution (the issue on the BCTP's gain).

  Attempts on the bench's time: a step cap of 2 ns or 5 ns instead of 1 ns
  gave 3 % fewer points (the pulse edges, about 17 points each, set the
  steps); the step pulse's fall moved onto the 32 ns edge saved 2 %; not
  kept. In a ``let`` the sign ">" is read by ngspice as an output redirect, which
  voided a run: the measure check uses plain ``if`` lines. About 46 s of CPU a run
  remains (the warm-up about 45 %, signoff's model parse about 20 %).

Read energy above 3.7 pJ without the sequencer (R27), first attempt
  The slice draws 5.75 pJ a read at tt (``signoff sim signoff/taygeta.toml
  energy --corner tt``), with no room for the sequencer. Where it goes, from
  scratch copies of the energy deck with each block's VDD on its own source,
  charge an operation: the pump 2025 fC from VDD for 353 fC delivered to VPP
  (its flying-capacitor drivers 852, the stages' input 360, the bootstrap
  drivers 210, the pre-drivers 190, the delay chain 139, the clock gate 112,
  the window logic 116, the detector 46; VPP's charge: PRE 174, the generator
  94, WL 85); outside the pump the core 349, the generator 172, the PSG
  driver 164, the PRE driver 126, the WL driver 115, the SAE gate 93, SAP 54,
  RES 49, BST 45.
  Attempt (a helper's, on a branch, not merged): the pump clocked through a
  two-bit Johnson counter, so each phase lasts two periods of the gated clock
  and moves four times the charge (flying capacitors 17 x 17 um, about
  580 fF, stage switches and their bootstraps 1.5 times, the counter's
  outputs forming the non-overlapping switch windows in place of the last
  four inverters of the delay chain), and the PRE driver's VDD-side logic at
  half size (a new ``wlg`` parameter of ``wldrv``). Energy at tt 4.83 pJ (the
  pump 1.75 pC from VDD against 2.40, VDD charge over VPP charge 4.2 against
  5.7 on the pump bench); every read, wake, pump (1.98 V, -40 C), pd and
  clkstop check that was run held (``v1_loss_mv`` 45.7 mV at sf_cold -40 C
  1.98 V; at a third of the WL driver's logic it was 51.6 mV, so the WL
  driver kept its full logic). Not merged: short of 3.7 pJ, and not yet run
  at the pump's 85 C points, pdstep, wake at the other corners or the block
  benches. What remains above the floor: three times the VPP charge for a
  two-stage pump (about 1.26 pC) and the core's 0.35 pC are fixed; about
  0.5 pC of pump overhead is left (clock gate 112 fC, counter and detector
  91, bootstraps 82, drivers 80, pre-drivers 52). Reaching 3.7 pJ needs about
  0.6 pC more from VDD, which the pump's overhead alone cannot give: the VPP
  charge has to fall (PRE's 174 fC on a 31 fF line, by charge recycling to
  VDD on its fall and its first volts from VDD on its rise, about 0.13 pC
  est.; the generator's bias of about 2.4 uA from VPP returned to VDD).
  Open.
  Rebased onto e22f6c0 (no conflict: the branch changes only the pump, the
  WL driver, the column's driver sizes and the pump deck) and rerun one
  bench at a time (``signoff sim signoff/taygeta.toml BENCH --corner C``,
  the read one point a run): energy at tt 4.829 pJ (9.30 operations in the
  span); pump at the ten points of ``vpp_ceiling``, ``vpp_max_v`` 3.853 to
  4.417 V (ss_cold -40 C), ``q_ratio`` 3.79 to 4.13, no ``vpp_ok`` drop;
  the read at the four supply and temperature points of every corner and
  at tt's own point with its two mismatch samples (23 runs): no bit or
  sequence error, and every row met on main
  stays met, each worst figure against the table at b8bd3b8: ``dvsa0_mv``
  236.8 against 240.5 (ff_hot 85 C 1.62 V), ``dvsa1_mv`` 150.6 against
  140.1 (fs_hot 85 C 1.62 V), ``t_access_ns`` 11.60 against 11.61,
  ``v1_loss_mv`` 46.40 against 46.41, ``v1_restore_mv`` 39.22 against 39.59
  (ff_hot -40 C 1.98 V), ``vpp_head_mv`` 479.6 against 480.4,
  ``vpsg_droop_mv`` 8.47 against 8.49, ``t_psg_sae_ns`` 0.347 against
  0.347. Of the pending read rows ``sa_boost`` (301.0 against 293.3 mV) and
  ``q_saturated`` (+0.7 against -5.7 mV, ss_cold 85 C 1.98 V) are met at
  every point; ``vpsg_error`` is 5.5 mV worse (145.4 against 139.9 mV,
  sf_cold 85 C 1.98 V), ``boost_inverted`` 1.2 mV worse (-13.7 against
  -12.5 mV, fs_hot -40 C 1.62 V); ``bst_level`` 53.1 against 53.1,
  ``vblp_error`` 48.8 against 48.7, ``boost_depleted`` -160.0 against
  -164.2 mV (ff_hot 85 C 1.98 V).
  pd: 11.0 nA at ff_hot, 0.45 nA at ss_cold. Wake: 1407.9 ns at ss_cold
  (main's deck there 1519.9), 1018.0 ns at ff_hot, no wrong read,
  ``vpsg_err_mv`` 26.5 and 12.4. pdstep at ff_hot: ``pd_keeps_cell``
  37.7 mV at pdstep 8 (main's deck 40.5), 37.7 at 6 and 7, 32.4 mV at
  pdstep 0 to 5, no error at any of the nine.
  blk_core at tt (its core is main's): no wrong bit, ``core_boost`` 367.2 mV,
  ``core_restore`` 32.0 mV. blk_pump_trip at tt: trips
  at 3.713 V (stopped) and 3.673 V (running), ``vpp_ok`` rises at 3.567 V
  and falls at 3.250 V. What got worse: the pump's power-down draw with
  VPP at 0 (next note).

Pump in power-down with VPP at 0: more draw with the Johnson-counter pump
  ``blk_pump_pd`` (the pump and its detector, en low, clock gated low, VPP
  from 0): ``i_pd_vpp0_na`` 51.5 nA at tt against 39.0 on main at e22f6c0,
  628.7 against 613.3 nA at ff_hot; with VPP charged 0.15 against 0.10 nA
  at tt, 0.68 against 0.42 nA at ff_hot. Likely cause (the pending entry
  ``pump-pd-vpp0``'s mechanism, not traced on this pump): the four times
  larger flying capacitors and the 1.5 times larger switches and
  bootstraps take more charge into the reservoir while the floating stage
  gates sit at mid levels. The slice's ``pd_current``, with VPP
  decaying from its level, stays met (11.0 nA at ff_hot). Fix: open, as on
  main (the stage gates held at a defined level in power-down).

Read energy toward 3.7 pJ: PRE's rise from VDD through a wider assist
  On a scratch copy of this branch, the PRE driver's VDD-side assist
  (``mnu``, gate at VDD, which lifts the line towards VDD - V_T before the
  VPP pull-up takes it) three times wider (``wnu`` 1 to 3): energy at tt
  4.788 pJ against 4.829 (-0.04 pJ, under 1 %). Likely cause (read from
  the circuit, not measured): the assist stops at VDD less a body-affected
  threshold, and the pull-up turns on within the same shifter edge, so a
  wider assist moves little more of PRE's charge onto VDD. Not kept (no
  read, wake or pdstep run on it). What PRE needs instead: a switch that
  takes the line all the way to VDD before the pull-up opens (a gate above VDD, break-before-make against
  the pull-up), and one that returns the line's charge to VDD on its fall;
  both need a VPP-level pulse in the driver. Open.

CI time (R26): the step control kept, compared with the README's table at b8bd3b8
  Run with the kept decks (``signoff sim signoff/taygeta.toml BENCH`` at the
  points named); each figure against the same point of the whole run at
  b8bd3b8:

  - read at tt 1.8 V 27 C (trtol 1, ``tran 200p``): every figure within
    1.1 mV (``m_sat_mv`` 128.8 against 127.7, ``dvsa1_mv`` 250.07 against
    250.2, ``vpp_head_mv`` 661.3 against 661.0, ``t_access_ns`` 10.228
    against 10.225).
  - read, the worst over its 21 points (the whole run at 9ed2031, trtol 1,
    ``tran 200p``): ``dvsa0_mv`` 241.3 against 240.5, ``dvsa1_mv`` 140.2
    against 140.1, ``t_access_ns`` 11.62 against 11.61, ``v1_loss_mv``
    46.42 against 46.41, ``bst_c1_mv`` 53.09 against 53.07, ``sa_boost_mv``
    294.0 against 293.3, ``vblp_err_mv`` 48.71 against 48.69,
    ``vpsg_err_mv`` 140.0 against 139.9, ``vpsg_droop_mv`` 8.48 against
    8.49, ``m_inv_mv`` -12.46 against -12.45, ``m_sat_mv`` -6.03 against
    -5.67, ``m_dep_mv`` -164.4 against -164.2, ``v1_restore_mv`` 39.61
    against 39.59, ``t_psg_sae_ns`` 0.347 against 0.347, ``vpp_head_mv``
    478.9 against 480.4 (-1.5 mV, 0.3 %), no bit or sequence error; each at
    the same point as before. The BCTP's gain: ``gain0`` at least 2.44
    (fs_hot 85 C 1.62 V), ``gain1`` at least 1.12 (ss_cold 85 C 1.62 V).
  - pdstep at ff_hot, pdstep 8 and 0 (``xtrtol=7``): ``pd_keeps_cell``
    40.5 mV against 41.9 (its worst point), errors 0; at tt pdstep 3
    29.3 mV against 30.7 (trtol 1 and ``tran 200p``: 30.74).
  - wake at ss_cold (``xtrtol=7``): 1519.9 ns against 1511.9 (0.5 %),
    ``vpsg_err_mv`` 28.9 against 28.7, no wrong read.
  - clkstop at tt (``xtrtol=7``): no error, ``vpp_restart_v`` 2.871 against
    2.867 V, ``t_wait_ns`` 84.26 against 84.25.
  - pump at ss_cold -40 C 1.98 V (``tran 0.2n``): ``vpp_max_v`` 4.421
    against 4.419 V.

  Moved by more than 1 mV: ``vpp_head_mv`` (-1.5 mV, 0.3 %, a minimum over
  the pattern that follows the pump's phase), ``pd_keeps_cell`` (-1.4 mV)
  and the wake's time
  (+8 ns); the finer step (trtol 1, ``tran 200p`` at tt: 30.74 mV, within
  0.01 mV of the 20 ps run) shows the trtol 1 figure is the right one, and
  the 1.4 mV is the looser step's error, inside the row's 9.5 mV of margin.
  Not compared yet, because the whole run had not ended: the pump's other
  nine points, the wake's and the
  clock stop's other corners.

CI time (R26): the simulator's own options, second attempt
  Copies of the read's run deck at tt, 1.8 V, 27 C (``signoff sim
  signoff/taygeta.toml read --corner tt``, then ngspice on the deck of the
  tt point with ``rusage all``, two copies at a time, 2026-12-23; run
  without signoff's start-up file, so without ``ngbehavior=hsa``: the
  figures below differ from signoff's own run by up to 0.5 mV, and each
  option is compared with the same set-up): 330 s of
  CPU, 47,329 time points (11,110 rejected), 166,914 iterations; 250 s of it
  is device evaluation (matrix load), 37 s factoring, 15 s solving, on 2,172
  equations. So the time is the models' evaluation at each step:

  - the Sparse 1.3 solver in place of KLU (``.options sparse``): 322 s, the
    same points;
  - ``itl4=40``: the same 47,329 points and iterations: no step is cut for
    a failed Newton loop, all the rejections are the truncation error's;
  - ``bypass=1`` (skip a device whose terminals did not move): 255 s, but
    ``m_sat_mv`` 129.3 to 47.4, ``m_dep_mv`` 5.1 to 47.1, ``vpsg_err_mv``
    97.8 to 120.8: wrong;
  - ``method=trap``: 289 s (35,262 points), ``m_sat_mv`` +2.8 mV,
    ``m_dep_mv`` +1.9 mV;
  - ``xtrtol=2``: 266 s (37,096 points), ``m_sat_mv`` +8.3 mV.

  None kept: the two that save time move the window's margins by more than
  1 mV. The read's cost is set by the pump's and the sequencer's edges
  (about 160 time points a 4 ns clock period) and by the devices evaluated
  at each (the pump 137 and the generator 97 of about 400); the pump
  clocked at half rate (a branch, the energy's attempt) cuts its edges.
  What a whole run costs on this machine is the lock's count of runs (200
  offset runs, 23 reads, 45 pdstep runs) times these per-run costs: the
  budget is not met, and the lead is asked to decide how CI is to fit on a
  machine of this kind.

The sequencer's own energy (R21): the clocking rebuilt, first attempt (branch seq-gated, not on main)
  The RTL clocks all 33 of its flops on every gated edge (about 14 pJ a
  read by the liberty figures above). Rebuilt on the branch ``seq-gated``
  (its ``rtl/seq.sv``, ``rtl/seq_icg.sv`` and ``doc/sequencer.rst``,
  Clocking; main keeps the old RTL, see the end of this note): a four-flop
  Johnson step counter whose
  two-flop decodes are the command lines, three clock gates, and PD's first
  synchroniser stage on GCLK. Two faults on the way, both caught by checks
  added to ``tb/seq_tb.sv`` with the change: the end of an operation
  decoded from two of the counter's flops (c7 as d and not c) ended an
  operation in a stray state such as 0101 and left WL and PSG high in idle
  (the check sets each of the 16 states with BUSY high; fixed: the whole
  state of c7 ends an operation); and PD's first stage on the idle gate saw
  a PD raised during an operation only at its last edge, so RDY rose for
  one period with PD pending (fixed: the first stage on GCLK, +0.42 pJ).
  On the slice (``signoff sim signoff/taygeta.toml read --corner tt
  --samples 0 --at vdd=1.8 --at temp=27``, and ``pdstep --corner tt``): the
  read's figures as before (``m_sat_mv`` 128.8, ``vpp_head_mv`` 661.3,
  ``dvsa1_mv`` 250.07, ``t_access_ns`` 10.228); a PD raised during a read is
  now taken on the first idle edge after it, one precharge period later, as
  a PD raised in idle always was, so ``sn_loss_mv`` is 34.5 mV at every
  step (the old RTL on the same deck: 29.3 at step 3, 34.5 at step 8, the
  row's worst point, unchanged).
  Planned energy of a read (back-to-back, 9 GCLK edges), from the same
  liberty figures (dfrtp_1 47 fJ, dlclkp_1 about 40 fJ a clocked period
  with its pin):

  ==============================================  ==========
  part                                            pJ a read
  ==============================================  ==========
  step counter, 4 flops on 8 edges                1.50
  DOUT_Q on the counter's gate, 8 edges           0.38
  7 flops on the idle gate, 2 edges               0.66
  PD's first stage on GCLK, 9 edges               0.42
  gates: two on 9 edges, one on 2                 0.80
  gated clock wires (about 5 fF each)             0.31
  counter outputs (8 toggles, about 5 fF each)    0.20
  decodes and the eight command lines             0.5
  the CLK input net                               0.4
  whole sequencer                                 **about 5.2**
  ==============================================  ==========

  Against R27's 2 pJ it is still 2.6 times over; the clocked flops alone
  (63 flop clockings a read) cost 3.0 pJ. Reaching 2 pJ needs fewer clocked
  periods an operation or cheaper storage than the kit's flops (for
  example latches on alternate phases, or a shorter operation); open, with
  ``seq-energy`` pending, until the sequencer's netlist on transistors
  gives the figure from a simulation.
  Why it is not on main: through the stock flow (``make flow-bench`` with
  the kit's clock-gate cell standing in for ``rtl/seq_icg.sv``'s latch and
  AND, 2026-12-24) the design missed: setup -2.80 ns and hold -0.66 ns at
  the slow corner, hold -0.20 ns at the fast one, 0 routing violations; and
  the flow's final report hung for 20 minutes in its images (GUI-0111, a
  clock-tree load pin with no net) until it was stopped. With the behavioural
  latch and AND in the flow, OpenSTA stopped on an assertion in its latch
  pessimism search (CRPR) during the repair after the tree, and once the
  tree took its default non-default rule, on ODB-0445 (``-apply_ndr none``
  then). The worst paths were not read. Main keeps the RTL whose flow meets
  the three flow rows until these are mended; the branch also holds the
  clock-gate latch rewritten as a plain latch (D = ~CLK & ~PD, open while
  that or slp is high), which removes the race the flow's note below
  describes.

Offset runs void at sf_cold and ss_cold (R25): the mechanism of the "misread"
  The offset bench at sf_cold (``signoff sim signoff/taygeta.toml offset
  --corner sf_cold --samples 6``, 2026-12-24): 3 of 6 runs stop on a cycle
  near the flip where DOUT is 0.09 to 0.19 V while the bitlines are 0.8 to
  1.2 V apart towards 1. Sample 1's deck rerun with signoff's start-up file
  (the same failure at cycle 30) and its waveforms written out: SAE rises
  at 17.5 ns into the cycle with SA and SAB at 1.9 V and 4 mV apart; by
  19 ns both have fallen to 0.84 and 0.64 V and by 20 ns to 0.81 and 0.50 V,
  and there they stay (0.85 and 0.46 V at 27.8 ns). The n-pair decided the
  right way (SA above SAB, a 1), but the tail drew both nodes down to the
  slow n-pair's threshold before they parted, so the pair that should pull
  SAB to 0 has 0.8 V of gate drive and all but stops. DOUT, the NOR of SAB,
  sees 0.46 to 0.50 V at its input and rises only to 0.17 V by the check
  (0.1 V at 20.5 ns, where the sequencer captures DOUT at c5). The p-pair
  on the bitlines, fast at sf, took BL to 1.62 V within 6 ns of SAP; the
  restore passes SAB's 0.44 V onto BLB. So near the flip at the cold, slow-n
  corners the n-latch leaves its low node half-way: DOUT is not a logic
  level when it is captured, and the restored 0 is 0.44 V. Not a fault of
  the bench (it rightly fails a DOUT that is at no rail while the latch
  holds a decision). The fix is the latch's: a pull-up that holds the high
  SA node, DOUT taken from a node that reaches its rail, or the n-pair
  fired while the common level is still high. It belongs to the issue on
  the BCTP's gain (R24); until then ``offset_sigma`` is not measured at
  sf_cold and ss_cold.

The sequencer's stock flow
--------------------------

Each attempt ran ``flow/run.sh`` (the bench ``flow``) on 2026-12-23/24; the
slack of a run stopped before routing was read with OpenSTA on its tree.

Flow hangs after global routing (first run)
  The global routing step sat in its metric report for 10 minutes (killed).
  Cause: PD gates CLK ahead of the ports' reference pin (the clock gate's
  latch enable, ~CLK & ~PD), and the flow's ``report_checks -from`` then
  never ends. Fix: ``SKIP_REPORT_METRICS = 1``; ``flow/final_slack.tcl``
  writes the slack at each corner instead.

PD_INT and the column's outputs miss setup (first run, after the tree: -3.37 ns)
  PD_INT, from the clock gate's latch (opened by CLK low), was held to the
  column's output budget of 1.0 ns after the edge, which the latch's path
  cannot meet; the flops' clock-to-output at ss 100 C 1.60 V (0.7 ns) and
  the pin buffer missed 1.0 ns too (-0.33 ns). Fix: PD_INT, a power-down
  level that no step waits on, keeps a 4 ns bound (set_max_delay) instead;
  the controls are due 1.5 ns after their edge.

Clock gating check at GCLK's AND, -1.12 ns (third run, routed)
  The tree builder balanced the latch's enable against the registers behind
  the gate: 5 to 6 delay buffers ahead of the latch, which then opened about
  1.2 ns late. ``-delay_buffer_derate 0`` did not stop them (the third run).
  Fix: ``-no_insertion_delay`` in ``CTS_ARGS``. The same run: REQ to WE_COL
  -0.39 ns with the SoC's inputs at 2.0 ns (about 1.8 ns of decode at the
  slow corner), and PD's recovery at slp -0.13 ns at the fast corner. Fixes:
  the SoC's inputs at 1.5 ns; PD constrained as the asynchronous input it
  is (synchronised by pd_s1, pd_s2), as VPP_OK was: a 2 ns bound from the
  pin, without the clock's latency.

The clock gate's close on power-down entry, -0.55 ns (fourth run, after the tree; the fifth run's start cleared its directory during routing)
  slp rises on a falling GCLK edge and clears cg_en through the latch; GCLK's
  tree (1.4 ns at the slow corner), slp's clock-to-output (0.7 ns) and the
  latch (0.5 ns) exceed the half period before CLK's next rise at the AND.
  Moving slp's clock to the gate's output and a larger AND gave -0.27 ns in
  a trial, not kept. A late close lets one more GCLK edge through with
  every register of the gated tree in reset (pd_int has held rs since
  pd_st rose) or with D = Q, so it changes nothing. Fix: that close has
  two periods (set_multicycle_path -setup 2 from slp and through cg_en's
  fall; hold where it was); cg_en's rise on wake keeps one. The fifth run
  met the three rows, and the bench's run through signoff gave the same
  figures (``doc/benches.rst``).

Seen in the netlist, not simulated (open)
  Synthesis has no latch with reset on sky130hd's map and builds cg_en as a
  plain latch (dlxtp) with D = ~slp and enable (~CLK & ~PD) | slp. When PD
  falls while CLK is high, slp's clear raises D while the enable closes: the
  latch may take the 1 and open GCLK inside a high phase (a short first
  pulse), which the RTL's latch with reset does not do. To check on the
  gate-level netlist or to map the latch to ``dlrtp``.

The column model
----------------

The column model against the transistors (model bench, tt), first cut
  ``signoff sim signoff/taygeta.toml model --corner tt`` (2026-12-24, run
  folder /tmp/hm_model): ``dvsa_error_pct`` 25.7 (limit 15). The model
  gave 185.8 mV for the first read of a 1 (op 1) and 396.5 mV for the first
  read of a 0 (op 4), against 250.1 and 472.8 mV on transistors, on the same
  stored levels (1.762 V and -0.066 V). Cause: the model's rails were the
  generator's settled levels from the pump block (VPSG 2.210 V, VBLP
  0.897 V, the generator started from its operating point), while the read
  runs its first operations on the generator's restart after the wake:
  VPSG 2.331 and 2.319 V, VBLP 0.878 and 0.871 V at ops 1 and 4 (the
  overshoot of ``vpsg_error``, pending). 120 mV more on Q's gate is about
  60 % more of Q's current at V_S = VBLP. Fix: a block run of the rails
  through the read's own wake (``benches/model/rails.sp``: the sequencer
  through d_cosim, the pump, the generator and the drivers on the BCTP's
  load), whose VPSG and VBLP at each operation's PSG edge the model takes
  for that operation (2.332 and 2.324 V, 0.881 and 0.879 V at ops 1 and 4),
  with the boost's lift scaled by BST's swing, V_BLP,n.

The column model against the transistors (model bench, tt), second attempt: met
  With the rails of each operation from ``benches/model/rails.sp``,
  ``signoff sim signoff/taygeta.toml model --corner tt`` (2026-12-24, run
  folder /tmp/hm_model2): ``dvsa_error_pct`` 10.39 (limit 15): 246.8 mV
  against 250.1 mV for the 1 (1.3 %), 521.9 mV against 472.8 mV for the 0
  (10.4 %). What is left, not yet modelled: the wordline's kick into BL as it
  rises (the read's bitline signals are 147 and 125 mV where charge sharing
  alone gives about 136 mV for both: about +11 mV on BL, which lowers a 0's
  signal), PSG's coupling into the SA nodes through Q's overlap at its edges,
  and VBLP's load of the latch's restore (the rails block has no latch).

The model bench ends in an error after the wake's two counts (model bench, tt)
  In the whole CI run at 41e92f5 the bench ``model`` exited 1 with "rails:
  only 5 operations": RDY now rises about 1.02 us after PD falls, so
  ``benches/model/rails.sp``, 1.2 us long, held five operations where the
  model needs the read's twenty. Fix: ``.tran 200p 1750n`` (20 operations).
  ``make model`` (2026-12-24): ``model_agreement`` 10.64 % (limit 15),
  ``model_sa_signal_1`` 207.5 mV, ``model_sa_signal_0`` 337.0 mV.

DOUT's capture edge
-------------------

Reads of a 1 return 0 at 1.62 V cold once the sequencer's pins have a real drive and load (read bench, ss_cold 1.62 V -40 C)
  The slice decks drove the column's controls from ideal bridges 100 ps
  after the clock edge and left DOUT unloaded. With the sequencer at its
  pins (``benches/seq.inc``, ``seqp``: d_cosim's output delay 750 ps, the kit's
  ``dfrtp_1`` clock-to-Q at ss -40 C 1.60 V; every control through
  ``sky130_fd_sc_hd__buf_2``; DOUT and VPP_OK each loaded by
  ``sky130_fd_sc_hd__inv_1``) and DOUT taken on the c5 edge, ``signoff sim
  signoff/taygeta.toml read --corner ss_cold --at vdd=1.62 --at temp=-40``
  (2026-12-24) gave ``t_dout_capture_ns`` -1.013 and ``bit_errors`` 2: both
  reads of 1 returned 0. A read of 1 at that point, from the c4 edge (the
  same deck with its waveforms written): the SAE command 1.04 ns, the PSG
  line at VDD/2 1.92 ns, SAE at VDD/2 2.71 ns, SAB at VDD/2 3.18 ns and at 0
  by 3.6 ns, DOUT at VDD/2 5.00 ns. The DOUT gate (NOR of SAB and PD, its
  SAB pfet 0.42/0.5 thick with at most 0.57 V of overdrive at 1.62 V cold)
  takes 1.4 ns to lift DOUT, about 9 fF with its 7.6 fF of drawn wire and the
  input gate, to VDD/2. Cause: the capture came one period after the c4
  edge, while the column's path to DOUT needs about 5 ns there; the port
  budget (DOUT 2.5 ns after the c4 edge) had been read off ideal drives.

First attempt: DOUT_Q taken on CLK's fall in c5 (not kept)
  Six nanoseconds from the c4 edge. At ss_cold 1.62 V -40 C DOUT came
  1.00 ns before that edge (the same bench), where the sequencer needs
  about 1.3 ns for its input buffer, the capture mux and enable, the
  ``dfrtn_1``'s setup (0.38 ns), the clock's uncertainty and skew (OpenSTA on
  the flow's routed design, slow corner: -0.34 ns with 1.0 ns left to it). Widening the DOUT gate's SA and
  SAB pfets (and the dummy's) from 0.42 to 1.0 and 1.5 um gave 1.58 and
  1.69 ns there, but their gates on the SA nodes took 4 to 5 mV of the
  boost: ``sa_boost`` 299.2 mV at fs_hot 85 C 1.62 V with 1.0 um (limit 300;
  the read at every point, 2026-12-24) and sf_cold 1.62 V -40 C gave 1.40
  ns. A wider PD pfet (3.0 um) broke the drawn row (DRC and LVS of
  ``signoff/core.toml``). DOUT_Q launched on a falling edge also left the
  SoC's register at c6 less than the half period (OpenSTA on the routed
  design: -0.17 ns on DOUT_Q's path with 0.8 ns left to the SoC, without the
  flow's derate), so the SoC would have taken it at c7 anyway.

Fix: DOUT_Q takes DOUT on the c6 edge
  Eight nanoseconds from the c4 edge, no change to the column; DOUT holds
  through c7 (the latch holds until SAE falls). The SoC takes DOUT_Q on the
  edge that starts c7, as it would have with the falling-edge capture. The
  read at every point (``signoff sim signoff/taygeta.toml read --corner
  tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=1.62,1.98 --at temp=-40,85``,
  2026-12-24): ``t_dout_capture_ns`` 2.83 ns or more (least at sf_cold 1.62 V
  -40 C), no bit error, access 12.13 ns or less. The flow
  (``make flow-bench``, 2026-12-24): setup 0.094 ns, hold 0.077 ns, no
  routing violation.

RDY before VPSG has settled after a wake (the wake decks and the read at sf_cold 1.62 V -40 C; fixed)
  With the sequencer's pins driven, the read at sf_cold 1.62 V -40 C gave
  35.0 mV for the stored 1 (``sa_signal_1``, limit 120), ss_cold 1.98 V 85 C
  gave -23.4 mV for ``q_saturated``, and the wake at ss_cold found VPSG
  168.9 mV off its target at the first PSG edge (``wake_vpsg``; the whole CI
  run at 81d8a00). The wake deck then read only one 1, and no row looked at
  its SA-node signal.

  Bench first: the wake decks now run W1 R R W0 R R W1 R and six more reads
  (``benches/wake.inc``), from every rail at 0 V (``wake``) and from the
  slice's power-down DC state (``wakedc``), and print the SA-node signal of
  each datum (rows ``wake_signal_1``, ``wake_dc_signal_1`` and their
  stored-0 rows). On the RTL of b99717d (``signoff sim
  signoff/taygeta.toml wake --corner tt,ss_cold`` and ``wakedc --corner
  tt,ss_cold --at vdd=1.62,1.98``, 2026-12-24): ``wake`` at ss_cold 36.9 mV
  at the first read (VPSG 153 mV below its target, VPP_OK rising twice
  before RDY); ``wakedc`` at tt 1.62 V 27 C 46.6 mV (VPSG 182 mV low) and at
  ss_cold 1.62 V 35.7 mV, both at the first read; 147.6 mV or more at
  1.98 V. The stored 0 gave 227 mV or more.

  Cause, two ways to the same fault. (1) The settle count started at the
  first VPP_OK and then ran whatever VPP_OK did. From decayed rails the pump
  reaches the detector's trip before the generator loads VPP; VPSG's
  follower then charges its 15 pF from VPP, VPP_OK falls, the count runs out
  meanwhile, and RDY rises two edges after VPP_OK is back, with VPSG still
  rising. (2) After a short power-down (the read's preset rails) VPP_OK
  stays high from about 276 ns, but the generator's reference starts only at
  200 to 400 ns (up to about 0.9 us to settle, ``blk_vgen``), and while the
  follower's gate ``gf`` charges from 0 V (about 0.2 pF at two units of the
  reference current), the sinks, which follow the reference at once, pull
  VPSG down: from 2.12 V to 1.92 V between 400 and 650 ns at sf_cold, with
  the count ending at 679 ns (waveforms of the read's run at that point).

  First attempt: the settle count back to 0 whenever VPP_OK falls before it
  has run out. The wake decks then passed at every corner (``wake`` at ss_cold:
  RDY at 1525 ns, 152.9 mV at the first read; ``wakedc`` at 30 points, the
  five corners at 1.62 and 1.98 V and -40, 27 and 85 C, 119.7 mV or more
  over the whole burst, 150 mV or more at the first two reads), but the read
  at sf_cold 1.62 V -40 C still gave 35.0 mV: VPP_OK never fell there (way 2).

  Fix (``rtl/seq.sv``): RDY, and the end of GEN_FAST, wait for two counts:
  250 periods (1 us) from the wake edge for the generator's own start, and
  100 periods with VPP_OK high in a row, the latter going back to 0 whenever
  VPP_OK falls before RDY; RDY rises on the edge after both have run out
  (both compares from the registers: with the compare on the next state,
  ``cnt_n`` and ``gcnt_n``, the flow missed setup by 1.08 ns at the slow
  corner; now 0.109 ns setup, 0.090 ns hold, ``make flow-bench``). The read
  at every point (``signoff sim signoff/taygeta.toml read --corner
  tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=1.62,1.98 --at temp=-40,85``,
  2026-12-24): ``sa_signal_1`` 168.8 mV worst (sf_cold 1.62 V -40 C),
  ``q_saturated`` 121.2 mV worst, ``vpsg_error`` 69.4 mV worst (it was
  161.0), no bit error, access 11.98 ns or less. The figures that the
  restart's overshoot had lifted fall back to what VPSG at its target gives:
  at 1.98 V ``sa_signal_1`` drops from 259-296 to 202-273 mV and
  ``boost_depleted`` from -158.8 to -303.7 mV worst (sf_cold 1.98 V 85 C;
  still pending). ``wake`` at the five corners: 126.9 mV or more for the
  stored 1 (ss_cold, the last read of the burst), wake 1589 ns or less,
  VPSG 24.8 mV or less off its target at the first PSG edge. ``wakedc`` at
  the 30 points above (five corners, 1.62 and 1.98 V, -40, 27 and 85 C): no
  wrong bit, the stored 1 121.2 mV or more (fs 1.62 V -40 C, the last read;
  its first reads 150 mV or more), wake 1585 ns or less; VPSG off its
  target at the first PSG edge 55.9 mV at ss 1.62 V 85 C (limit 50 in
  ``wake_dc_vpsg``, whose points are 1.62 V at each corner's own
  temperature, so CI does not run it there), 44.8 mV or less elsewhere. The
  stored 1 falls read by read through the burst as VPSG sags 5 to 7 mV an
  operation: the issue on VPSG under back-to-back operations.

VPSG under back-to-back operations
----------------------------------

The stored 1 falls below 120 mV in a burst of reads (the burst bench; fixed)
  A written 1 read back-to-back 48 times with REQ held high (``benches/burst.sp``,
  rows ``burst_signal_1`` and ``burst_signal_1_low``; ``signoff sim
  signoff/taygeta.toml burst --corner tt`` and ``make burst-points`` at
  8ff0227's generator, 2026-12-25): at tt 210.8 mV at the first read, 122.8
  at the 25th and 84.7 at the 48th, with VPSG 125 mV below its target and
  VBLP 45 mV below VDD/2; at the six 1.62 V points of fs, sf and ff 64.8 mV
  (fs -40 C, VPSG 105 mV low) to 94.6 mV. No bit was wrong. The read bench
  had not shown it: its two reads of 1 came right after the generator's
  restart, with VPSG above its target, and its back-to-back reads were of 0.

  Cause: each PSG edge takes about 0.14 pC from VPSG, about 4 uA at one
  operation every 36 ns, and VPSG's source follower was biased at about
  1.3 uA; under that load its V_GS grew until VPSG sat about 0.1 V low. The
  stored 1's signal follows VPSG at about 0.8 mV a mV. On ``blk_vgen`` the
  follower sagged 60.7 mV under a 4 uA step at tt 1.8 V 27 C.

  First attempt, a flipped follower compensated by a series RC (0.57 MOhm,
  1.8 pF to VPP) at the follower's drain: the capacitor's charge had to move
  through the follower, so its drain came down from VPP over microseconds.
  The tt burst gave 125.1 mV at worst, VPSG 79 mV low. Not kept.

  Second attempt, the drain node's diode (a pfet mirror of 10 to 30 units
  into VPSG): VPSG held under load, but after RDY it stood 120 mV above its
  target at the tt burst's fourth read (258 mV for the stored 1, VPSG's error
  above ``vpsg_error``'s 50 mV). Two kicks into the replica, which the slow
  follower had hidden: the fast follower's switch, its gate swinging 0 to
  VPP as fast falls, lifted the follower's gate by 256 mV through the fast
  follower's gate capacitance; and the fast mode's mirrors on the bias diode
  nr, as they switched off, gave back their channel charge and lifted nr by
  37 mV for about 0.5 us (``blk_vgen``, tt 1.8 V 27 C). Over the corners 30
  units overshot the load step by 36 % at ff -40 C 1.98 V.

  Fix (``cells/vgen.spice``): a flipped voltage follower. The follower runs
  at a fixed 2 i_u from a VPP mirror into its drain, whose diode (one unit)
  drives 15 units of pfet from VPP into VPSG; the fast follower and its
  switch are gone (the pfet sources what the fast sink takes); the
  switched fast mirrors hang on a diode of their own, nx; the follower is
  4 units at half its replica's density, and the sink is 3 i_u as before.
  ``blk_vgen`` at every point: VPSG 10 to 17 mV lower under the 4 uA load,
  overshoot 5 % or less (new row ``vgen_loop_psg_step``), within 32 mV of
  its target unloaded. The tt burst: 189.9 mV or more over the 48 reads,
  VPSG within 12 mV of its target; at the six 1.62 V points of fs, sf and ff
  164.2 mV (sf 85 C, VPSG 39 mV low) to 178.4 mV, 170.5 mV at fs -40 C
  (``make burst-points``), no wrong bit. The read at tt (1.8 V 27 C): 193.1 mV for
  the stored 1 (210.7 before, when VPSG stood about 25 mV above its target
  at the first reads after RDY), 348.4 mV for the stored 0 (320.2), VPSG within
  11.7 mV. The read at its 20 other points (``signoff sim signoff/taygeta.toml read
  --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=1.62,1.98 --at
  temp=-40,85``, 2026-12-25): ``vpsg_error`` 40.0 mV worst (69.4 before;
  met), ``sa_signal_1`` 171.5 mV worst (168.8), ``q_saturated`` 243.5 mV
  (121.2), no bit error; ``sa_boost`` 302.8 mV (305.6; at least 300) and
  ``boost_depleted`` -364.6 mV (-303.7; pending) moved the other way. The
  wake decks at their points (``signoff sim signoff/taygeta.toml wake`` and
  ``wakedc`` at the five corners): ``wake_signal_1`` 162.7 mV worst (126.9),
  ``wake_dc_signal_1`` 162.5 mV (128.3), ``wake_vpsg`` 17.4 mV (24.8),
  ``wake_dc_vpsg`` 18.4 mV (37.8), ``wake_time`` 1545 ns (1589). The
  read energy at tt rose from 4.93 to 5.30 pJ: through the
  read's back-to-back reads the old VPSG decoupling gave up about 0.1 pC an
  operation that the pump never put back, and now the pump does. The column model's
  agreement with the transistors at tt moved from 10.6 to 13.7 % (limit 15;
  ``make model``). In the whole CI run at e0d57bf the offset bench's sigma
  fell to 10.8 to 14.3 mV (18.8 at tt before; limit 8, pending), and 28 of
  its 200 runs gave no value, each stopping at a cycle where DOUT reads 0
  while the latch holds 1 (not traced); ``pd_keeps_cell`` rose from 37.5 to
  42.1 mV (limit 50, ff_hot, PD raised in the idle period). VBLP still sags about 44 mV through the burst
  (``vblp_error``, pending); the stored 1 does not need more.

The SA precharge residue
------------------------

A read of a 1 right after a read of a 0 in another row falls below 120 mV (the rows bench; fixed)
  Two rows on BL (``benches/rows.sp``: the critical cell as row A, a second
  ``cell1t1c`` as row B on a wordline driver of WL's sizes, each selected
  through the SoC's decode), from power-down's DC state, W1 A, W0 B, R B, R A,
  R B, R A, W1 A, R A with REQ held high. On a8b2883's circuit (``signoff sim
  signoff/taygeta.toml rows`` at its 20 points, 2026-12-25) ``rows_signal_1``
  missed at fs 1.62 V 85 C: 115.7 mV for A's 1 after B's 0, 193.7 mV for A's 1
  after its write; SA stood 38.6 mV below SAB as that read's PRE fell, and SA
  and SAB stood up to 45.8 mV apart at the 85 C points (ss 1.62 V), under 1 mV
  at -40 C. 124.4 mV at fs 1.98 V 85 C. No bit was wrong. With the rails
  preset as in the read's pattern the same read gave 129.8 mV (residue 48.6
  mV): since VPSG holds through back-to-back operations that start no longer
  fails, and the bench starts from power-down's DC state, as ``wakedc`` does.

  Cause: a read leaves one SA node at 0 V, and the precharge has one idle
  period to lift it, with its inverted boost capacitor, to VDD through a W 0.7
  nfet whose gate PRE is at VPP. At 85 C and 1.62 V, with VPP at the bottom of
  its ripple (VPP - VDD about 1.6 V at fs), the device's drive near VDD is
  small and the node's time constant about 1 ns: it ends tens of millivolts
  short while the other node is within about 10 mV, and that difference adds
  to the next read's SA-node signal. The read, wake and burst patterns never
  showed it: each read of a 1 there follows an operation that left SA high (a
  write or a read of the same 1), and each read of a 0 one that left SA low,
  so the residue helped every read.

  First attempt, the precharge devices at W 2: SA and SAB within 0.6 mV of
  each other as PRE fell at fs 1.62 V 85 C (the rows pattern on preset rails,
  161.3 mV there), but as PRE
  falls the wider devices kick both nodes down through their overlap and
  channel charge. The read at its 20 points (2026-12-25): the boosted SA level
  35 to 45 mV lower at every point but fs 1.62 V 85 C (where the residue had
  cost more), ``boost_inverted`` at ss 1.62 V -40 C from 2.7 to -32.4 mV (a
  point where it held) and at fs 1.62 V -40 C from -14.7 to -48.3 mV. Not
  kept. The core alone on ideal drives with VPP at VDD + 1.6 V (runs outside
  the project's benches): the kick is about 25 mV at W 0.7 and 26 mV more for
  each further micron; a PRE fall of 2 ns instead of 0.15 ns takes back 2 to
  11 mV of it, so it is mostly overlap.

  Second attempt, an SA/SAB equaliser on PRE (W 0.42, kick about 12 mV on both
  nodes) with the boost capacitors at 5.8 x 2 to give the lift back:
  ``boost_inverted`` at ss 1.62 V -40 C fell to -1.7 mV (the read at the ten
  1.62 V points). Not kept.

  Fix (``cells/bctp.spice``, ``layout/core.tcl``): the SA/SAB equaliser XMES
  (W 0.42, gate PRE at VPP) on the axis between the Q_r pair, and the boost
  capacitors at 6 x 2 (from 5.4 x 2). What the precharge leaves is then common
  to both nodes. The drawn core passes DRC, LVS and extraction (``make
  layout-signoff``: 2565.1 um^2); where a drop's via pad came within the
  metal-2 spacing of the SA vertical's on a narrow SA track, the script now
  fills the gap. The rows bench at its 20 points (2026-12-25):
  ``rows_signal_1`` 152.3 mV worst (fs 1.62 V 85 C; 115.7 before),
  ``rows_signal_0`` 216.2 mV (ff 1.62 V 85 C; 201.0), no wrong bit, SA and SAB
  within 1.3 mV of each other as PRE falls (45.8 before). The read at its 21
  points (the 1.62 V and 1.98 V points of the five corners, 2026-12-25, and tt
  below): ``boost_inverted`` holds where it held (6.0 mV at ss 1.62 V -40 C,
  2.7 before) and stays below zero only at fs 1.62 V -40 C (-11.2 mV, -14.7
  before; pending); ``boost_depleted`` holds at the same six points (8.5 mV at
  sf 1.62 V -40 C, 19.8 before; 12.3 mV at fs 1.62 V 85 C, 34.9 before) and
  falls to -383.0 mV at sf 1.98 V 85 C (-364.6; pending); ``sa_boost`` 319.3
  mV (302.8), ``q_saturated`` 292.9 mV (243.5), ``sa_signal_1`` 147.7 mV
  (171.5) and ``sa_signal_0`` 230.8 mV (261.2), both at ff 1.62 V 85 C,
  ``full_vdd_write`` 47.6 mV (47.2; at most 50), ``dout_capture`` 2.98 ns,
  ``access_time`` 11.98 ns, no bit error; ``bst_level`` 62.9 mV (59.1) and
  ``vblp_error`` 58.4 mV (54.7) grew with the BST line's load (both pending).
  The stored 1's signal in the read falls because its reads follow a write or
  a read of the same 1, whose residue used to add to it. The read at tt
  (``make read``): 177.4 mV for the stored 1 (193.1 before), 316.6 mV for the
  stored 0 (348.4), access 10.48 ns, read energy 5.41 pJ (5.30 before; the
  equaliser's gate on PRE and the larger plates on BST). The burst: 172.9 mV
  at tt (189.9 before) and 159.1 mV at fs 1.62 V -40 C (170.5), the same loss
  of the residue's help; at the six 1.62 V points of fs, sf and ff 145.1 mV
  (fs 85 C) to 166.8 mV (164.2 to 178.4 before; ``make burst-points``), no
  wrong bit. The column model's agreement with the transistors at tt: 13.1 %
  (13.7; ``make model``).
