Design review table
===================

Each finding of the design review of the plan (R1 to R10), of the review of
the first slice (R11 to R23), of the review of the drawn core and the corners
(R24 to R28), each case of the second review of the plan (S1 to S5) and
each defect filed as an issue (I19: the issue on DOUT's capture edge; I20:
the issue on the first reads after a wake; I21: the issue on VPSG under
back-to-back operations; I22: the issue on a read of a 1 right after a read
of a 0 in another row; I23: the issue on the documents' DIN hold, PD through
power-up and the read energy with the sequencer): the
failing case in brief, its severity, the fix or the reason for none, and the
row, test, fault or run that guards it. Rows named here are
``signoff/taygeta.toml``'s (the project's own) or the lock's; a row listed in
``signoff/pending`` is not met yet, with its figure there.

Severity: *fatal* (the macro does not work), *binding* (a specification row
fails), *margin* (a row passes with too little room, or a figure is wrong).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - guard
   * - R1
     - SA precharged to VDD/2: the boost capacitor never inverts, SA barely
       lifts, Q is not saturated and ΔV_SA ≈ ΔV_BL < 120 mV.
     - fatal
     - SA/SAB precharge to VDD through g5v0d10v5 nfets gated by PRE at VPP
       (``cells/bctp.spice``).
     - rows ``sa_boost``, ``boost_inverted``, ``sa_signal_0/1``, ``core_boost``;
       planted fault ``sa_precharge_vblp`` (SA precharge to VBLP) fails
       ``core_boost``
   * - R2
     - A p-pair on the boosted SA nodes needs a VPP well and cannot lift BL at
       1.62 V cold: the written 1 is short.
     - binding
     - split latch: n-pair on SA/SAB, p-pair on BL/BLB in the VDD well
       (``cells/sa.spice``).
     - ``full_vdd_write``, ``bit_errors`` at ss and sf cold, ``core_restore``;
       planted fault ``ppair_on_sa`` (p-pair on SA in a VPP well) fails
       ``core_restore``
   * - R3
     - VPP planned without the access device's body effect: a full-VDD write
       needs VPP ≥ 3.4 V at 1.62 V cold.
     - binding
     - VPP regulated against a replica of the access device at V_SB = VDD
       (``cells/pump.spice``).
     - ``vpp_ceiling`` (pump bench at 1.98 V), row ``vpp_headroom`` (VPP less
       VDD less the access threshold at V_SB = VDD ≥ 300 mV at every read
       point), ``full_vdd_write``
   * - R4
     - CLK runs into the sequencer in power-down; d_cosim draws no current,
       so ``pd`` and ``read`` would miss the sequencer.
     - binding
     - CLK gated at the pin by a static gate, reset asserted asynchronously
       (``rtl/seq.sv``); the sequencer's netlist on transistors in the benches
       is not built.
     - ``sequencer_bench`` (``make seq-test``: no GCLK edge in power-down);
       planted fault ``ungated_clock`` fails it; pending ``seq-energy``,
       ``seq-pd``
   * - R5
     - The DOUT inverter draws crowbar current from a floating SA node in
       power-down.
     - binding
     - DOUT = NOR(SAB, pd) on thick gates (``cells/sa.spice``).
     - ``pd_current``
   * - R6
     - The PSG edge shares charge with a small VPSG decoupling: VPSG drops and
       Q's overdrive moves.
     - margin
     - VPSG held within 20 mV across a PSG edge (``cells/vgen.spice``).
     - row ``vpsg_droop`` (read), ``wake_time``
   * - R7
     - Offset budget too tight with Cs = 15 fF and a latch sized for area.
     - binding
     - Cs = 25 fF; Q W·L = 5.46 µm²; n-pair W·L = 2 µm².
     - ``offset_sigma`` at every corner (40 seeds)
   * - R8
     - WL falling couples charge out of a small cell: most of the 50 mV write
       margin.
     - binding
     - Cs = 25 fF with a minimum-width access device.
     - ``full_vdd_write`` at every read point
   * - R9
     - SAE rising while Q still conducts loads the latch with the bitline.
     - margin
     - SAE gated on the PSG line being low (``cells/saegate.spice``).
     - row ``sae_after_psg`` (read); the offset bench drives SAE through the
       same gate
   * - R10
     - CLK stopped in idle: VPP decays and a stale ``vpp_ok`` lets an access
       write a weak 1.
     - binding
     - RDY follows ``vpp_ok`` on two edges at every idle cycle; REQ waits.
     - ``sequencer_bench``: a clock stop with ``vpp_ok`` low, then a REQ that
       must wait; planted fault ``rdy_ignores_vpp_ok`` fails it
   * - R11
     - BST never rises: the driver's pfet_01v8 on the VBLP rail is off; SA
       1.74 V at PSG rise, the capacitor never leaves inversion.
     - fatal
     - ``cells/bstdrv.spice``: one pfet_01v8_lvt pull-up in its own n-well at
       VBLP, gate at VDD when off (no leakage in power-down).
     - rows ``bst_level``, ``sa_boost``, ``boost_inverted``,
       ``boost_depleted``
   * - R12
     - VBLP 0.95 to 1.01 V at VDD 1.8 V: the pfet_01v8 p-side replica pins its
       gate at VSS.
     - binding
     - low-threshold replicas held at a VDD/2 divider by replica op-amp
       loops, twelve identical output units each side (``cells/vgen.spice``);
       still 27 to 38 mV in the slice: the generator's restart overshoots and
       its open-loop outputs sag under back-to-back operations (pending, five
       attempts in ``doc/failures.rst``).
     - row ``vblp_error`` (≤ 20 mV at each operation start); rows
       ``vgen_loop_n_step``, ``vgen_loop_p_step`` (the loops' step response)
   * - R13
     - VPSG capped by VPP less the follower's V_GS: Q below threshold at
       1.62 V −40 C.
     - fatal
     - VPSG from a stack of ten Q replicas in series from VBLP at a fixed
       current from a V_GS/R reference, under a long-channel follower fed
       from VPP (``cells/vgen.spice``), iqref 15 µA; the error in the slice is
       still above 50 mV at 1.98 V, from the restart's overshoot (pending
       ``vpsg_error``).
     - rows ``vpsg_error``, ``vpsg_droop``, ``q_saturated``, ``wake_vpsg``;
       row ``vgen_ref_startup`` (the reference's start-up); block bench
       ``blk_vgen_restart`` (the restart with the rails charged)
   * - R14
     - Restore weak at 1.62 V cold: the cell is left at 1.21 V and the next
       read of 1 fails.
     - fatal
     - p-pair pfet_01v8_lvt behind a pfet_01v8 head switch; WL falls with BST
       at c7, so the restore has two periods.
     - row ``restore_1`` (after every read of 1), ``bit_errors`` (two reads
       after each write)
   * - R15
     - ``vpp_ok`` has no hysteresis: it drops in an operation, RDY falls and
       operations slip; VPP 3.2 V at 1.62 V cold.
     - binding
     - hysteresis on ``vpp_ok`` (it falls 9 to 11 % below the target), 4 pF
       reservoir (``cells/pump.spice``); stage switches on bootstrapped gates
       driven inside non-overlapping windows: VPP under back-to-back
       operations at 1.62 V -40 C 3.64 V (ss) and 3.435 V (sf), en to
       ``vpp_ok`` under 0.8 us there.
     - row ``sequence`` (no operation delayed), row ``vpp_headroom``; the
       pump bench prints the settled VPP and the sag of one operation
   * - R16
     - The read bench voids its runs where the design fails; ``v1_loss_mv``
       mixes the write and the restores.
     - margin
     - the pattern stops 40 ns after it ends (2.5 µs at most); missing reads
       are bit errors, missing or late operations sequence errors; every
       measure preset, checked and listed in ``may_fail``; ``v1_loss_mv``
       after the write alone, ``v1_restore_mv`` after the reads.
     - the read gives figures at every point (the corners run)
   * - R17
     - The offset bench used an ideal BST step, SAP low and a 3 ns decision.
     - binding
     - the core with its real drivers and generator, SAP on, a ramp read at
       the latch's output; sigma still 11 to 12 mV at tt: the n-pair's offset
       reaches the bitline at 1.1 to 1.5 times its threshold step, because
       the BCTP gives only about 2 at small signals by the SAE edge (pending,
       three attempts in ``doc/failures.rst``).
     - ``offset_sigma`` at every corner
   * - R18
     - The retention bench voids its runs: a failed ``meas`` stops ngspice.
     - margin
     - preset and tested measures; the failure level from the read's margin
       is not derived yet (pending ``retention-level``).
     - ``retention`` (stretch) gives a figure at every corner
   * - R19
     - ``make read`` exits with an error; the scripts parse signoff's
       shortened summary and judge rows themselves.
     - margin
     - ``make read`` runs the corner's own point with pipefail and prints the
       figures from the run's own log; the README's table is signoff's own.
     - ``tests/test_scripts.py``; ``make read`` on a clean clone
   * - R20
     - The pending list hid measured failures.
     - margin
     - each pending row gives its worst figure and where.
     - read at each review
   * - R21
     - The gated clock runs every flop while awake: about 13 pJ an operation.
     - binding
     - not on main: a step counter during operations with the rest behind
       clock gates is on the branch ``seq-gated`` (its bench passes; the
       stock flow misses setup by 2.80 ns there, ``doc/failures.rst``).
     - pending ``seq-energy``
   * - R22
     - The ratioed level shifters' crowbar takes ≥ 0.8 pC from VPP an
       operation.
     - binding
     - level shifters with no crowbar (``cells/wldrv.spice``), each driver
       sized for its line (the wordline is about 3 fF in the slice, PRE about
       31 fF): about 0.33 pC an operation from VPP at tt.
     - the pump bench prints Q_VPP of an operation (on heavier line loads
       than the column's); ``read_energy`` over fourteen back-to-back reads
       at tt
   * - R23
     - VPSG follows VPP, yet the settle count ran from wake: RDY rose with
       VPSG low.
     - binding
     - the settle count needs ``vpp_ok`` high for 100 periods in a row, and
       ``gen_fast`` holds until it ends (``rtl/seq.sv``; see I20).
     - ``sequencer_bench`` (RDY and ``gen_fast`` timed from the last rise of
       ``vpp_ok``); ``wake_time`` counts every wrong read after RDY
   * - S1
     - Boost capacitor out of inversion before transfer with BST at VDD.
     - fatal
     - BST swings to VDD/2 only (``cells/bstdrv.spice`` on VBLP).
     - rows ``boost_inverted`` and ``boost_depleted`` at every point
   * - S2
     - The extracted core would drop the 128-row bitline wire.
     - binding
     - ``cells/column.spice`` keeps the full wire less the 42.5 µm of
       bitline drawn in the core (77.8 fF of 85 fF on each line); the
       extracted core adds its own part.
     - every slice bench simulates the extracted core (``core``'s layout key
       in ``signoff/taygeta.toml``); ``signoff run signoff/core.toml``
   * - S3
     - No row checked that a read restores its cell; restore weak at 1.62 V
       cold.
     - fatal
     - as R14; two reads after each write.
     - row ``restore_1``, ``bit_errors``
   * - S4
     - PD from the pin cuts a running operation.
     - fatal
     - ``pd_int`` from the sequencer drives every block's pd, set at the end
       of an operation.
     - ``sequencer_bench`` (PD rising and pulsing in each step); on the slice,
       rows ``pd_in_step`` and ``pd_keeps_cell`` (``benches/pdstep.sp``: PD in
       each of c0 to c7 and in idle)
   * - S5
     - After CLK stops in idle an old RDY lets an access start with VPP
       collapsed.
     - binding
     - RDY and the ``vpp_ok`` synchroniser cleared asynchronously while
       ``vpp_ok`` is low.
     - ``sequencer_bench`` (CLK stopped in idle); on the slice, row
       ``clk_stop_idle`` (``benches/clkstop.sp``: the clock stops after a
       write until ``vpp_ok`` falls, restarts with REQ high; the read must
       wait, then read and restore the 1)
   * - R24
     - The BCTP amplifies little: at fs_hot 85 C 1.62 V a stored 1 gives
       ΔV_BL 124 mV and ΔV_SA 138 mV at the SAE edge (gain 1.1); the n-pair's
       threshold step reaches the bitline at 1.5 times its size.
     - binding
     - measured first (this issue): the offset bench prints its small-signal
       gain ``gain_ss``, a slope fitted beside the flip; the read prints
       ``gain0`` and ``gain1``, the lowest over its reads of each datum. The
       design change (gain of 4 or more, the latch resolved before the
       restore) is the issue on the BCTP's gain.
     - figures ``offset.gain_ss``, ``read.gain0``, ``read.gain1`` (no limit
       yet); ``offset_sigma`` pending
   * - R25
     - 5 to 11 of the 40 offset runs at each corner gave no value, so
       ``offset_sigma`` was "not measured" at every corner.
     - binding
     - a coarse search for the flip, then steps of at most 1 mV across it;
       unresolved cycles near the flip counted and printed with the band they
       span (the offset is the band's middle); a ramp with no flip or a
       misread still fails (``benches/offset.sp``).
     - ``offset_sigma`` measured from 40 of 40 runs at all five corners
   * - R26
     - The whole CI run took over an hour on 8 cores and about 530
       CPU-minutes; on 2 cores it would not land.
     - binding
     - step control: no step cap below 200 ps in the slice decks (0.2 ns in
       the pump bench); each deck no longer than its checks need (pdstep ends
       150 ns after its read); the offset bench's coarse-then-fine ramp.
       Spice's own trtol with the XSPICE parts (``xtrtol=7``) was tried and
       dropped: it moved figures by tens of millivolts. Every row's worst
       figure compared with the run before (``doc/failures.rst``).
     - ``.ci/run`` timed on a clean clone (wall and user + sys), recorded in
       the README
   * - R27
     - 5.75 pJ at tt without the sequencer, which d_cosim does not count:
       no room for the sequencer's 2 pJ.
     - binding
     - the energy in a bench of its own at tt (``benches/energy.sp``, the
       read's pattern through ``benches/readpat.inc``), so that the
       sequencer's transistor netlist costs one run; the slice at 3.7 pJ or
       less without it (4.93 pJ with the pump clocked through a Johnson
       counter: not there yet); the sequencer's planned energy from the
       kit's liberty in ``doc/failures.rst``.
     - ``read_energy`` (``energy.energy_pj`` at tt); the pump bench prints
       its VDD charge of an operation against the charge it delivers to VPP
   * - R28
     - The sequencer's timing and the offset bench's summary stood as long
       comments in the sources; the README's table said "on the schematic"
       for rows run on the extracted core.
     - margin
     - ``doc/sequencer.rst`` and ``doc/benches.rst`` (reference manual); the
       sources keep labels; the README says under its table where its
       figures come from.
     - read at the next review
   * - I19
     - At 1.62 V on slow corners DOUT crossed VDD/2 after the c5 capture
       edge: reads of 1 returned 0.
     - fatal
     - DOUT_Q takes DOUT on the c6 edge.
     - row ``dout_capture`` (1.5 ns before the capture edge, every read
       point); ``sequencer_bench``
   * - I20
     - After a wake RDY rose with VPSG 150 to 215 mV low; stored 1 gave
       35 to 45 mV.
     - binding
     - the settle count restarts when VPP_OK falls; RDY also waits 250
       periods for the generator.
     - rows ``wake_signal_1``, ``wake_dc_signal_1``, ``sa_signal_1``;
       faults ``settle_runs_on``, ``gen_count_ignored``
   * - I21
     - 48 back-to-back reads of a 1: VPSG sagged 125 mV; the stored 1 fell
       to 84.7 mV at tt.
     - binding
     - flipped voltage follower: fixed-current follower, a pfet from its
       drain sources the load.
     - rows ``burst_signal_1``, ``burst_signal_1_low``,
       ``vgen_loop_psg_step``
   * - I22
     - Read of 1 right after a read of 0 in another row: SA started
       38.6 mV below SAB; 115.7 mV at fs 1.62 V 85 C.
     - binding
     - SA/SAB equaliser (W 0.42); boost capacitors 6 x 2.
     - rows ``rows_signal_1``, ``rows_signal_0``, ``rows_reads``
   * - I23
     - DIN moved after REQ's edge: wrong data written. PD low through
       power-up: reset skipped. With the sequencer a read misses 6 pJ.
     - binding
     - documents: DIN held to c6's end; PD high through the ramp; energy
       stated.
     - ``seq-energy`` (pending)
