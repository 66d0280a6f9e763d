The benches
===========

Reference manual: what each bench of ``signoff/taygeta.toml`` simulates, how
long it runs and how its steps are controlled. Every bench is a plain ngspice
deck run by ``signoff`` (``signoff sim signoff/taygeta.toml BENCH --corner
C``, or the whole sign-off with ``make test``); signoff supplies the kit's
models at the corner, the temperature, the supply ``{vdd}``, the seed and the
cells, and the sense core ``core`` is its netlist extracted from the layout.
Each deck prints its figures as ``name = number`` and exits non-zero when a
measure it needs fails.

Step control
------------

ngspice sets the largest step of ``tran TSTEP TSTOP`` to TSTEP when no TMAX is
given, and the local truncation error sets the step below it. A deck with
XSPICE parts (the sequencer through d_cosim, its bridges and the decks'
pattern chains) has its truncation tolerance ``trtol`` cut from spice's own 7
to 1 for the whole circuit. The slice's decks keep that 1 and give a TSTEP of
200 ps (the read, clock-stop and power-down-in-each-step decks gave 20 ps);
the pump bench, which has no XSPICE part, gives 0.2 ns (it gave 0.05 ns).
``set xtrtol=7`` (spice's own 7 with the XSPICE parts) about halved the
read's time, but moved its figures at ss_cold 85 C 1.98 V by tens of
millivolts from one TSTEP to the next (``m_sat_mv`` 29, 37 and 56 mV at
100, 200 and 50 ps, against -5.7 mV with trtol 1): the read and energy
decks do not use it (``doc/failures.rst``, section "CI time"). The wake, pdstep and clock-stop decks, whose figures are event times, error
counts and stored levels, run with ``xtrtol=7`` for CI time: at tt their
figures moved by 1.4 mV or less (``sn_loss_mv`` 29.3 against 30.7 mV,
``t_wake_ns`` 1154.53 ns both, ``vpsg_err_mv`` 12.4 against 12.6 mV at the
wake's first PSG edge, ``vpp_restart_v`` 2.871 against 2.867 V), and they
ran in about half the CPU time.

===========  ==============================  ================================================================
deck         step control                    length
===========  ==============================  ================================================================
read         trtol 1, ``tran 200p``          stops 40 ns after REQ falls
energy       trtol 1, ``tran 200p``          as read
wake         ``xtrtol=7``, ``tran 200p``     stops once REQ falls
wakedc       as wake                         as wake
pd           trtol 1, ``tran 200p``          2 us
pdstep       ``xtrtol=7``, ``tran 200p``     ends 150 ns after REQ falls (the read's end); it ran to 1.6 us
clkstop      ``xtrtol=7``, ``tran 200p``     stops 40 ns after REQ falls
pump         trtol 7, ``tran 0.2n``          5 us
offset       trtol 7, ``tran 1n``            see the offset bench below
===========  ==============================  ================================================================

The figures before and after are compared row by row in
``doc/failures.rst`` (section "CI time").

The slice's benches
-------------------

The slice is ``cells/column.spice`` (pump, generator, drivers, the other 127
rows lumped, the bitline wire) with the sense core, placed by
``benches/slice.inc`` together with the sequencer at its pins
(``benches/seq.inc``, subcircuit ``seqp``): the RTL through d_cosim (built by
``make seq-lib``) with an output delay of 750 ps, the kit's ``dfrtp_1``
clock-to-Q at ss -40 C 1.60 V by its liberty, at every corner; each control
that goes to the column through the kit's ``sky130_fd_sc_hd__buf_2`` on
transistors; DOUT and VPP_OK each loaded by one ``sky130_fd_sc_hd__inv_1``
(the sequencer's input gate). These cells sit on a supply of their own at
VDD, so that the slice's energy and power-down current stay the slice's (the
sequencer's share is pending). The decks give VDD, CLK (250 MHz), PD, REQ,
WE and DIN.

``read`` (``benches/read.sp``)
  The read's pattern (``benches/readpat.inc``): the rails start at their
  regulated levels, the sequencer runs its wake order, then write 1, two
  reads, write 0 and fourteen back-to-back reads of 0, one operation every
  36 ns. The run stops 40 ns after REQ falls. Figures: bit errors, sequence
  errors, the SA-node and bitline signals of each datum, the BCTP's gain of
  each datum (``gain0``, ``gain1``: SA-node signal at the SAE edge over the
  bitline signal as PSG rises, the lowest over the reads), access time,
  DOUT's margin to the sequencer's capture edge on the reads of 1
  (``t_dout_capture_ns``: the c6 edge less DOUT's last rise through VDD/2
  before it; row ``dout_capture``, at least 1.5 ns), the
  written and restored levels, and the letter's window and the rails'
  errors as the project's rows. Runs at every corner at 1.62 and 1.98 V and
  at -40 and 85 C.
``energy`` (``benches/energy.sp``)
  The same pattern; the VDD charge of the fourteen back-to-back reads between
  the first and the last rise of VPP through the middle of its ripple (whole
  pump cycles, VPP at the same level at both ends), times VDD, per
  operation. At tt alone (the lock's ``read_energy``). The sequencer's
  transistor netlist is to join this deck, not the read's 21 points.
``wake`` (``benches/wake.sp``) and ``wakedc`` (``benches/wakedc.sp``)
  Power-down release, then W1 R R W0 R R W1 R and six more reads, one
  operation every 36 ns from RDY (``benches/wake.inc``): ``wake`` starts with
  every internal rail at 0 V, ``wakedc`` from the slice's DC state with PD
  high (a long power-down: the rails where the disabled blocks hold them).
  Every read after RDY counts. Figures: the wake time (PD to the first
  read's DOUT), wrong bits (DOUT_Q as each operation ends), the SA-node
  signal of each datum at the SAE edge, the lowest over its reads
  (``dvsa1_mv`` over nine reads of 1, ``dvsa0_mv`` over two of 0), VPSG
  against its target at the first PSG edge, and the times of GEN_EN,
  VPP_OK (with its rises before RDY) and RDY. ``wake`` runs at each
  corner's own supply and temperature, ``wakedc`` at 1.62 V and each
  corner's own temperature.
``burst`` (``benches/burst.sp``)
  The read's preset rails and wake order, then a write of 1 and 48
  back-to-back reads of it with REQ held high (one operation every 36 ns):
  the SA-node signal at each SAE edge, the lowest over the 48 reads
  (``dvsa1_mv``, rows ``burst_signal_1`` at tt and ``burst_signal_1_low``
  at fs 1.62 V -40 C), with the first and the last, VPSG against its target
  at each PSG edge and VBLP against VDD/2 at each start (the largest shortfall
  of each), and the wrong bits. ``make burst-points`` runs it at the six
  1.62 V points of fs, sf and ff.
``rows`` (``benches/rows.sp``)
  Two rows on BL: the core's critical cell (row A) and a second
  ``cell1t1c`` (row B) on a wordline driver of WL's sizes on VPP. The SoC's
  row decode, a kit ``sky130_fd_sc_hd__and2_1`` a row on the sequencer's
  supply, gates the sequencer's WL command into each row's driver (the slice
  of ``benches/slice.inc`` otherwise, placed in the deck). From the slice's
  DC state with PD high (as ``wakedc``), REQ held high from the wake: W1 A,
  W0 B, R B, R A, R B, R A, W1 A, R A, one operation every 36 ns. A read of
  A's 1 right after a read of B's 0 starts from the SA nodes that the read
  of the 0 left. Figures: the SA-node signal at the SAE edge of the two
  reads of A's 1 after a read of B's 0 (``dvsa1_mv``, the lower; row
  ``rows_signal_1``), of the read of A's 1 after its write
  (``dvsa1_w_mv``), of B's two reads of 0 (``dvsa0_mv``; row
  ``rows_signal_0``), ``V_SA - V_/SA`` as PRE falls (``sa_residue_mv``, the
  largest over the operations: what the precharge left of the operation
  before) and the wrong bits (row ``rows_reads``). Runs at every corner at
  1.62 and 1.98 V and at -40 and 85 C.
``pd`` (``benches/pd.sp``)
  PD held high with CLK running at the pin; the mean supply current over
  1 us to 2 us.
``pdstep`` (``benches/pdstep.sp``)
  PD raised in each step c0 to c7 of a read of 1 and in the idle period
  after it (``pdstep`` = 0 to 8): the read ends whole, every line ends low,
  no wordline pulse follows, the cell keeps its 1.
``clkstop`` (``benches/clkstop.sp``)
  CLK stopped in idle until ``vpp_ok`` falls, then restarted with REQ high:
  the read waits for ``vpp_ok``, reads and restores the 1.

The blocks' benches
-------------------

``pump`` (``benches/pump.sp``)
  The pump on its real loads (WL and PRE drivers on VPP, the generator and a
  PSG driver on VPSG), enabled from VPP = 0, back-to-back operations from
  1.2 to 4.0 us, idle to 5 us: the highest VPP (``vpp_ceiling``), the time to
  ``vpp_ok``, the settled VPP and the sag of an operation, the VDD charge of
  an operation against the charge delivered to VPP.
``retention`` (``benches/retention.sp``)
  Two cells with the wordline at VSS: the time for a stored 1 on a bitline at
  VSS, or a 0 on a bitline at VDD, to lose VDD/4.
``blk_core`` (``benches/blocks/core.sp``)
  The sense core alone on ideal drives and rails that follow the corner:
  write 1, read, read, write 0, read, read. The planted circuit faults aim at
  its rows through ``make core-typ``.
``offset`` (``benches/offset.sp``)
  The sense core with the column's drivers, the generator and the lumped
  bitline loads, its critical cell's wordline at VSS; one sense cycle of
  36 ns with the read's phases a step, the test step coupled through 5 fF
  into each bitline at c2 (+a/2 and -a/2), the decision read at DOUT 0.2 ns
  before BST falls (0 below 0.2 VDD, 1 above 0.8 VDD, else unresolved; a
  DOUT that disagrees with the latch's bitlines is a misread). One transient
  stops at the end of every cycle; between cycles the deck reads the
  cycle's measures and sets the next amplitude on a DC source while the step
  pulse is at 0. Each cycle records its imposed ``v(bl) - v(blb)`` (0.5 ns
  after the step less 0.1 ns before), its decision and the SA-node
  differential at the SAE edge.

  - Warm-up: 18 cycles (650 ns) at -96 mV, each reading 0; the first takes
    the coupling ratio (with an assumed 0.03 it lands near -94 mV), and
    every cycle above 20 mV refreshes it.
  - Search: six bisection cycles between the last warm-up cycle and
    +96 mV, a bracket about 3 mV wide (its middle is ``vos_srch_mv``).
  - Fine ramp, u = 0.96 mV: from 6u below the bracket's low end in 2u steps
    to 1u below it, then 1u steps across the flip; after three 1s in a row
    2u steps, until that run of 1s reaches 6u above its first cycle. It
    starts again 10u lower (at most twice) when the first cycle not reading
    0 has too few 0s below it.
  - Band: from the last 0 before the first cycle that does not read 0 to
    the first of the final run of 1s; ``vos_mv`` is its middle,
    ``vos_band_mv`` its width, ``n_unresolved`` and ``n_stray`` the cycles
    inside it at no rail and at a rail.
  - ``gain_ss``: the least-squares slope of the SA-node differential at the
    SAE edge against the imposed differential over the fine ramp's cycles
    2u to 6u beyond each edge (at least two each side; ``n_fit``).
  - ``dvblp_mv``: VBLP's rise over the fine ramp. Also ``n_late`` (decisions
    not yet at their rail at the read's capture edge), ``n_cycles``,
    ``vblp_v`` and ``vpsg_v``.
  - A run fails on a failed measure, a warm-up cycle not reading 0, a
    misread, a third early flip, no stable 1 within 80 fine cycles, a step
    over 1 mV at a band edge, or too few cycles for the fit.
  - ``tran 1n``, gear, trtol 7 (no XSPICE part): the pulse edges, not the
    cap, set the steps (``tran 2n`` and ``5n`` gave 3% fewer points).

  The bench's PRE driver has wldrv's default sizes and its bitline wire is
  85 fF and 10 fF, where ``cells/column.spice`` has the sized PRE driver and
  77.8 fF and 9.15 fF; kept so that the old and the new bench compare on the
  same seeds (open).
``blk_vgen``, ``blk_vgen_restart``, ``blk_wldrv``, ``blk_pump_pd``, ``blk_pump_trip``, ``blk_seq_cosim``
  One block each, while designing; ``blk_vgen`` carries the generator's rows:
  the reference's start-up, the VBLP replica loops' step and the VPSG loop's
  step (a 4 uA load on VPSG for 250 ns, about the PSG line's average at one
  operation every 36 ns: ``vpsg_load_mv``, the sag under it, and
  ``loop_psg_os_pct``, the overshoot once it has gone).

The sequencer's flow
--------------------

``flow`` (``make -s flow-bench``, ``flow/run.sh``)
  The sequencer alone (``rtl/seq.sv``, top ``seq``; not the d_cosim wrapper)
  through the stock OpenROAD flow at ``$FLOW_HOME`` (OpenROAD-flow-scripts,
  platform sky130hd), synthesis to the final report, every step on one
  thread, all of it written under ``build/flow`` (``WORK_HOME``; the flow
  runs with ``build/flow`` as its working directory). ``flow/config.mk``
  gives it both corners in every timing step (``CORNERS = slow fast``: the
  kit's ``ss_100C_1v60`` and ``ff_n40C_1v95`` Liberty), a hold margin of
  0.1 ns, the tree without the builder's latency balancing
  (``-no_insertion_delay``), and its own repair after the tree
  (``SKIP_CTS_REPAIR_TIMING = 1``; ``flow/post_cts.tcl`` reads the SDC
  again with the tree built, then repairs and legalises). The flow's metric
  reports are off (``SKIP_REPORT_METRICS = 1``: PD gates the clock, and
  their ``report_checks -from`` never ends); ``flow/final_slack.tcl`` writes
  the worst setup and hold slack at each corner on the routed design with
  its extracted parasitics.

  Constraints (``flow/constraint.sdc``): CLK (port ``clk``) at 4 ns, 5 %
  derate early and late on cells and nets, uncertainty 0.2 ns setup and
  0.05 ns hold, inputs driven by ``buf_4``, 10 fF on every output. Port
  budgets count from the built tree's mean arrival (``/opt/signoff/sdc.tcl``):

  - REQ, WE, DIN from the SoC's registers on the same CLK: max 1.5 ns, min 0.
    The min 0 is the hold at the capture flops alone: DIN must be held from
    the edge that takes REQ until the end of c6, because the column write
    takes it from the pin during c4 to c6.
  - DOUT from the sense amplifier, taken on the c6 edge two periods after
    SAE's c4 edge: max 2.5 ns counted from the c5 edge (DOUT valid within
    6.5 ns of the c4 edge, which the read bench's row ``dout_capture``
    checks), min 0.
  - PD and VPP_OK, asynchronous and synchronised inside: a bound of 2 ns
    from the pin, no hold.
  - RDY, DOUT_Q to the SoC's registers on the next edge (DOUT_Q: the edge
    that starts c7): max 2.0 ns, min 0.
  - The column's controls (PRE, BST, WL, PSG, SAE, SAP, RES, WE_COL,
    PUMP_EN, GEN_EN, GEN_FAST): max 2.5 ns (valid 1.5 ns after the edge),
    min 0. PD_INT, a level: a bound of 4 ns from its register or latch. GCLK,
    the pump's gated clock: none.
  - Power-down entry: slp's rise and cg_en's fall may close the clock gate
    one period later (setup 2): the extra GCLK edge finds every register in
    reset or with D = Q (the reasons in the SDC).

  Figures: ``setup_slack_ns`` and ``hold_slack_ns``, the worst over both
  corners (``6_corner_slack.rpt``), and ``drc_violations``, the detailed
  router's (the entries of ``5_route_drc.rpt``, which must agree with the
  router's last count in its log). A failed step, a missing report or an
  unread line fails the bench.

  The run that made the rows' figures: ``make flow-bench`` (the bench's
  command) on 2026-12-24 at 20:57 UTC (the wake's generator and settle
  counts): setup 0.109 ns (slow), hold 0.090 ns (fast), 0 violations; 177 s
  wall, 144 s of CPU (user and sys, one thread; the machine shared).

The column model
----------------

``model`` (``scripts/model_bench.py``, a command bench)
  The column model ``model/column.sv`` (real-number SystemVerilog for Icarus,
  ``iverilog -g2012``) with its top ``model/tb_column.sv``, and the block
  decks of ``benches/model/`` that give every one of its parameters. Each
  deck is run as ``.include $SIGNOFF_HEADER`` and ``.include
  $SIGNOFF_NETLIST`` (the kit's models at the corner, and the cells, the
  core extracted) followed by the deck's body, one ngspice process at a time
  and one thread each, beside the transistor read (``benches/read.sp``
  unchanged, a few measures appended). Its decks, logs, parameters
  (``model_params.svh``), tables and the model's reads
  (``model_reads.log``) stay in ``$SIGNOFF_DIR``. It exits non-zero when a
  simulation, a measure, a parse or a step fails. Run at tt only (the lock's
  ``model_agreement``), by ``make model``.

  The block decks:

  - ``q.sp``: Q (in ``bctp``, precharge and restore devices off) on sources,
    its drain current over V_G 0.5 to 3.0 V (25 mV), V_D 0.5 to 3.0 V
    (50 mV) and V_S (the bitline) 0.5 to 1.7 V (0.1 V): a table of 66,963
    points.
  - ``csa.sp``: the SA node's capacitance on the sense core (every control
    low, BST at VBLP), ``dq/dv`` of an ac source on SA with SAB an ac
    ground, both at V from 0.6 to 2.6 V in 20 mV steps.
  - ``cbl.sp``: C_BL and C_BLB (the column with the core, the selected
    cell's wordline off), C_s (the cell's storage node, its mean at 0, VDD/2
    and VDD), and V_T,A (the access device at 100 nA·W/L, source at VDD, as
    the read's replica).
  - ``pump.sp``: the pump and the generator on their drivers' load (as
    ``benches/pump.sp``), 20 back-to-back operations: VPP's regulated level,
    its sag in an operation (mean of 20), its recovery slope after the last,
    and the settled VBLP and VPSG.
  - ``rails.sp``: the sequencer (d_cosim) wakes the pump and the generator as
    the read's pattern does (rails from the read's levels, PD falling at
    10 ns, REQ high); the drivers drive the BCTP and one cell's gate, the
    bitlines are C_BL and C_BLB. VPSG and VBLP as each operation's PSG
    command rises (20 operations in 1.75 us).
  - ``boost.sp``: the column's drivers and the core on the read's phases with
    the wordline and SAE low, rails on sources at the pump block's levels:
    the boosted SA level V_SA0 as the PSG line passes VBLP rising, the SA
    nodes' common mode as PSG falls through VDD/2, and the PSG line's
    waveform.
  - ``latch.sp``, seeds 1 to 8: the latch's offset with the kit's mismatch
    on (``.option seed`` before the header, ``MC_MM_SWITCH=1``). A stand-in
    for the offset bench, which takes minutes a seed: the n-pair's static
    balance point, the differential of the SA nodes (at the boost block's
    common mode, SAE high) at which its two drain currents are equal. It
    leaves out the Q pair, the loads' and capacitances' mismatch and the
    latch's dynamics, so it is not the lock's ``offset_sigma``.

  The model's equations (one read of operation n after the wake; even rows
  on BL, odd rows on BLB, which hold the complement):

  - rails: V_PSG,n and V_BLP,n from ``rails.sp`` (the last row after its
    20 operations); BST's high level is V_BLP,n.
  - charge sharing: V_X = V_BLP,n + C_s/(C_s + C_X)·(V_sn - V_BLP,n) on the
    cell's line X; the other line stays at V_BLP,n.
  - boost: both SA nodes at V_SA0,n = VDD + (V_SA0 - VDD)·V_BLP,n/V_BLP.
  - charge transfer, the BCTP letter's eqn. 1 integrated in 10 ps steps over
    the PSG line's waveform scaled by V_PSG,n/V_PSG:
    dV_SA = -I_Q(V_PSG, V_SA, V_X)·dt/C_SA(V_SA), dV_X = I_Q·dt/(C_X + C_s),
    the same for /SA on the other line; I_Q trilinear in Q's table.
  - C_SA = C_dep + (C_inv - C_dep)/(1 + exp(-(V_SA - V_BST - V_T,BC)/W_BC)):
    the boost capacitor's move from inversion to depletion, fitted (least
    squares) to the ``csa.sp`` table.
  - latch: DOUT high when ``V_SA - V_/SA > V_os``; the read restores VDD (at
    most VPP - V_T,A) or 0 into the cell.
  - VPP: VPP - dVPP_op within an operation, then
    min(VPP_reg, VPP - dVPP_op + r_rec·T_op).

  The top runs, for each of the eight offsets, all 0, all 1, a checkerboard
  (row r holds r mod 2) and a walking 1 (for each row k: a 1 written at k,
  every row read, a 0 written back), each from the wake: 134,144 reads. It
  prints the model's lowest signal of each datum over them
  (``model_dvsa0_mv``, ``model_dvsa1_mv``), the wrong bits and VPP; each
  read goes to ``model_reads.log`` (seed, pattern, row, written, read,
  dV_SA, VPP). ``dvsa_error_pct`` compares the model with the transistor
  read on the read's first read of each datum (op 1, a 1; op 4, a 0), the
  model given the level that the cell held as that read's wordline rose.

  Parameters and figures at tt (``signoff sim signoff/taygeta.toml model
  --corner tt``, 2026-12-24, the run that the commit adding this section
  names):

  ==========================  ==========================================
  parameter                   value
  ==========================  ==========================================
  V_BLP, V_PSG (settled)      0.897 V, 2.210 V
  V_PSG,n, V_BLP,n, op 1      2.332 V, 0.881 V (op 4: 2.324 V, 0.879 V;
                              op 18: 2.217 V, 0.874 V)
  V_SA0                       2.297 V (common mode as PSG falls 2.058 V)
  C_s, C_BL, C_BLB            25.5 fF, 141.1 fF, 137.2 fF
  C_inv, C_dep                58.7 fF, 40.7 fF
  V_T,BC, W_BC                0.75 V, 0.09 V (fit within 0.57 fF from
                              1.5 to 2.6 V; 8.1 fF at 0.8 V, below the
                              transfer's range)
  I_Q at V_PSG, V_S = V_BLP   10.2 uA
  V_T,A                       1.030 V
  VPP_reg, dVPP_op, r_rec     3.693 V, 86.9 mV, 11.5 mV/ns
  V_os, 8 seeds               mean 3.5 mV, sigma 11.3 mV (stand-in)
  ==========================  ==========================================

  Against the transistors: op 1 (a 1, stored 1.762 V) 246.8 mV against
  250.1 mV; op 4 (a 0, stored -0.066 V) 521.9 mV against 472.8 mV;
  ``dvsa_error_pct`` 10.39 (limit 15). The transistor read's own worst
  figures are ``dvsa1_mv`` 250.1 and ``dvsa0_mv`` 350.3 mV (the latter at
  a late read on settled rails). The model's own signals: ``model_dvsa1_mv``
  218.8 mV, ``model_dvsa0_mv`` 375.9 mV, no wrong bit in 134,144 reads,
  VPP at least 3.606 V.

  Time: 447 s wall and 14.4 min of CPU (two processes at once): the
  transistor read 443 s, the block decks 410 s in series beside it (rails
  241 s, pump 134 s, the rest 35 s), the model 5 s. A second run of the same
  commit with the project's two rows added (``--out /tmp/hm_model3``) gave
  the same figures in 504 s wall and 15.4 min of CPU on the shared machine.

  Not done: ``make tau-window`` (the PSG width and Q's W/L swept on the
  model) and the sequencer's Icarus bench around the model.
