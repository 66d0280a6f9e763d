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
100, 200 and 50 ps, against -5.7 mV with trtol 1): it is not used
(``doc/failures.rst``, section "CI time").

===========  ==========================  ===================================
deck         step control                length
===========  ==========================  ===================================
read         trtol 1, ``tran 200p``       stops 40 ns after REQ falls
energy       trtol 1, ``tran 200p``       as read
wake         trtol 1, ``tran 200p``       stops once REQ falls
pd           trtol 1, ``tran 200p``       2 us
pdstep       trtol 1, ``tran 200p``       ends 150 ns after REQ falls (the
                                          read's end); 1.6 us before
clkstop      trtol 1, ``tran 200p``       stops 40 ns after REQ falls
pump         trtol 7, ``tran 0.2n``       5 us
offset       trtol 7                      see the offset bench below
===========  ==========================  ===================================

The figures before and after are compared row by row in
``doc/failures.rst`` (section "CI time").

The slice's benches
-------------------

The slice is ``cells/column.spice`` (pump, generator, drivers, the other 127
rows lumped, the bitline wire) with the sense core, placed by
``benches/slice.inc`` together with the sequencer (``benches/seq.inc``,
d_cosim, built by ``make seq-lib``). The decks give VDD, CLK (250 MHz), PD,
REQ, WE and DIN.

``read`` (``benches/read.sp``)
  The read's pattern (``benches/readpat.inc``): the rails start at their
  regulated levels, the sequencer runs its wake order, then write 1, two
  reads, write 0 and fourteen back-to-back reads of 0, one operation every
  36 ns. The run stops 40 ns after REQ falls. Figures: bit errors, sequence
  errors, the SA-node and bitline signals of each datum, the BCTP's gain of
  each datum (``gain0``, ``gain1``: SA-node signal at the SAE edge over the
  bitline signal as PSG rises, the lowest over the reads), access time, the
  written and restored levels, and the letter's window and the rails'
  errors as the project's rows. Runs at every corner at 1.62 and 1.98 V and
  at -40 and 85 C.
``energy`` (``benches/energy.sp``)
  The same pattern; the VDD charge of the fourteen back-to-back reads between
  the first and the last rise of VPP through the middle of its ripple (whole
  pump cycles, VPP at the same level at both ends), times VDD, per
  operation. At tt alone (the lock's ``read_energy``). The sequencer's
  transistor netlist is to join this deck, not the read's 21 points.
``wake`` (``benches/wake.sp``)
  Power-down release with every internal rail at 0 V, then write 1, read,
  write 0, read; every read after RDY counts.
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
``blk_vgen``, ``blk_vgen_restart``, ``blk_wldrv``, ``blk_pump_pd``,
``blk_pump_trip``, ``blk_seq_cosim``
  One block each, while designing; ``blk_vgen`` carries the generator's rows.
