taygeta-sense: datasheet
========================

Reference manual of the macro. Every figure names where it comes from: the
sense core extracted from its layout with the periphery on its schematic
(the slice benches), the schematic alone, or the kit's liberty (planned, not
simulated). The whole specification's figures over corners are the results
table of the README, which ``scripts/readme_table.py`` writes from
``signoff run signoff/taygeta.toml`` and which names the commit it ran on.
What is not met yet, with its best figure, is ``signoff/pending``.

This is a first cut: the plots and the τ window are not in it yet (see the
last section).

What it is
----------

One column of an embedded 1T1C DRAM for a low-power radio SoC's packet
buffer, on SKY130: a 128-row folded bitline pair (64 cells on each bitline),
sensed by a boosted charge-transfer preamplifier (BCTP) in front of a split
n/p latch, with its wordline pump, its half-VDD and PSG generator, its
drivers and an access sequencer. It is powered down between bursts; data
are lost in power-down. The drawn part is the sense core (the critical
cell, precharge and equalise, the charge-transfer pair Q, the boost
capacitors, the latch and the column write); the pump, the drivers, the
generator and the sequencer are on their schematics (the sequencer as RTL).

Pins
----

The SoC sees the sequencer's pins. All are VDD-level CMOS.

==========  ======  ===============================================================
pin         dir     function
==========  ======  ===============================================================
CLK         in      clock, 4 ns nominal (250 MHz); must run through an operation;
                    may stop in idle
PD          in      power-down request, asynchronous
REQ         in      operation request, taken on an idle edge with RDY high
WE          in      1: write, 0: read; captured with REQ
DIN         in      write data; must be held from the edge that takes REQ
                    until the end of c6: the column write takes it from the
                    pin during c4 to c6 (the sequencer's capture with REQ
                    feeds DOUT_Q only)
DOUT_Q      out     read data (DIN on a write), taken on the edge that starts
                    c6; the SoC takes it on the edge that starts c7 or on a
                    later one, until the next operation's c6; 0 in power-down
RDY         out     the macro takes a REQ on the next idle edge; low during an
                    operation, while VPP is low and in power-down
VDD, VSS    supply  1.62 to 1.98 V
==========  ======  ===============================================================

Internal levels, made in the macro: VPP (the wordline, PRE and RES supply,
about 3.4 to 4.4 V, from the pump), VBLP (VDD/2, the bitline precharge),
VPSG (VBLP plus the gate-source voltage of a replica of Q, the high level of
the PSG pulse).

Operating conditions
--------------------

==================  ======================================================
supply VDD          1.62 to 1.98 V (1.8 V typical)
temperature         -40 to 85 C
process             SKY130 corners tt, ss, ff, sf, fs (the sign-off's five:
                    tt, ss_cold, ff_hot, sf_cold, fs_hot, each at both
                    supply ends and both temperature ends where a row asks)
clock               4 ns period
power-up            PD held high while VDD ramps up; the wake starts when
                    PD falls
==================  ======================================================

Operation
---------

A read or a write is eight CLK periods, c0 to c7, followed by one idle
(precharge) period: one operation every 36 ns with REQ held high. c0 PRE
falls; c1 BST rises and lifts the SA nodes above VDD; c2 WL rises and the
cell shares its charge with the bitline; c3 PSG pulses to VPSG for one
period and Q moves the bitline signal onto the SA nodes; c4 PSG falls and
SAE fires the latch (a write drives its data here); c5 RES and SAP restore
the cell; c6 DOUT is captured into DOUT_Q; c7 WL and BST fall; then SAE,
SAP and RES fall and PRE rises. Wake: PD falls, the generator and the pump
start, and RDY rises once the generator has had 250 periods (1 us) to start
and VPP_OK has stayed high for 100 periods in a row to let VBLP and VPSG
settle (that count starts again if VPP_OK falls before RDY). Power-down: PD is taken at the end of a running operation or
in idle; every line goes low and the clock is gated. Edge by edge, with a
diagram: ``doc/sequencer.rst``.

Figures
-------

Each row of the specification, with its limit, its worst figure over the
corners and points it is judged at, and where that is: the results table of
the README, from the last whole run (command and commit named there). Rows
measured on the slice benches are "on the schematic" in signoff's words
(its kind models), but the sense core in them is the netlist extracted from
its layout.

Read energy: with the sequencer on main a read misses the
specification's 6 pJ: about 14 pJ a read for the sequencer, by the kit's tt
liberty, on top of the slice's 5.41 pJ. The slice's figure is the row
``read_energy`` of the results table: at tt, pump included, without the
sequencer, whose d_cosim draws no current and whose output buffers and input
gates sit on a supply of their own in the bench (``make read CORNER=tt``,
its energy run, 2026-12-25, with the SA/SAB equaliser and the 6 x 2 boost
capacitors). The sequencer's share is not simulated yet: the 14 pJ is the
RTL on main, which clocks all its flops on every edge, with 33 flops (it has
38 since the wake's generator count; not recomputed); a step-counter design
with clock gates would take about 5.2 pJ (``doc/failures.rst``, "The
sequencer's own energy").

In a burst the stored 1 keeps its signal: over 48 back-to-back reads of it
the SA-node signal is 172.9 mV or more at tt and 145.1 mV or more at the
six 1.62 V points of fs, sf and ff, with VPSG within 9.1 mV of its target at
tt (``signoff sim signoff/taygeta.toml burst`` at its two points and ``make
burst-points``, 2026-12-25).

Reads that alternate between rows of one bitline keep their signal: a read
of a 1 right after a read of a 0 in another row gives 152.3 mV or more at
every read point, and SA and SAB stand within 1.3 mV of each other as PRE
falls (the rows bench, from power-down's DC state, W1 A, W0 B, R B, R A,
R B, R A, W1 A, R A: ``signoff sim signoff/taygeta.toml rows``,
2026-12-25).

The column model (``model/column.sv``, bench ``model``) agrees with the
transistors' SA-node signal within 13.1 % at tt (``signoff sim
signoff/taygeta.toml model --corner tt``, 2026-12-25, with the SA/SAB
equaliser and the 6 x 2 boost capacitors). The sequencer
meets its setup and hold slack and has no routing violation after the stock
OpenROAD flow (``make flow-bench``, the flow bench's command, 2026-12-24,
with the wake's two counts: 0.109 ns setup at the slow corner, 0.090 ns hold
at the fast one).

Timing at the pins: DOUT_Q takes the column's DOUT on the edge that starts
c6, and the SoC takes DOUT_Q on the edge that starts c7 or on a later one.
DOUT reaches VDD/2 2.98 ns or more before the c6 edge at every read point,
with the sequencer's pins driven through the kit's cells (its registers'
clock-to-output at the slow corner, buf_2 on each control, inv_1 on DOUT):
``signoff sim signoff/taygeta.toml read --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=1.62 --at temp=-40,85`` and the
same at 1.98 V, 2026-12-25, least at sf_cold 1.62 V -40 C (row ``dout_capture``, at least
1.5 ns). The wordline command to DOUT at VDD/2 (the specification's access
time) is 11.98 ns or less in that run; DOUT_Q changes one clock-to-output
after the c6 edge, which comes 16 ns after the wordline command's edge.

Not built yet
-------------

The τ window (``make tau-window``), the sequencer's Icarus bench around
the column model, the sequencer on the kit's standard-cell transistors in
the energy and
power-down benches, and this sheet's plots (read waveforms at tt and at the
cold low-supply corner, ΔV_SA over supply and temperature, the offset
distribution, the wake, the τ window, the layout). Each is a row or key of
``signoff/pending``.
