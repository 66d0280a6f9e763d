The access sequencer: timing
============================

Reference manual, ``rtl/seq.sv`` (module ``seq``, with its clock gate
``rtl/seq_icg.sv``; parameters ``TAU``, the PSG
width in CLK periods, default 1, and ``SETTLE``, the periods from the first
VPP_OK that VBLP and VPSG are given to settle, default 100: 0.4 us at 4 ns).
In the benches it runs inside ngspice through d_cosim (``rtl/seq_cosim.sv``
behind ``benches/seq.inc``); its self-checking bench is ``tb/seq_tb.sv``
(``make seq-test``).

One operation
-------------

A read or a write lasts 7 + TAU periods of CLK, steps c0 to c7, c3 lasting
TAU periods. Every step is taken on a rising CLK edge; every control
output is a register or a decode of at most two step-counter flops, of
which one changes on an edge, so no output glitches (see Clocking). Period index p of an
operation: c0 = 0, c1 = 1, c2 = 2, c3 = 3 .. 2 + TAU, c4 = 3 + TAU,
c5 = 4 + TAU, c6 = 5 + TAU, c7 = 6 + TAU.

==========  =================================================================
step        what happens on its first edge
==========  =================================================================
c0          PRE falls, on the edge that samples REQ (WE and DIN are captured
            with it)
c1          BST rises
c2          WL rises
c3          PSG high for TAU periods
c4          PSG falls, SAE rises (the slice gates SAE on the PSG line, R9);
            on a write WE_COL rises (c4 to c6)
c5          DOUT (read) or DIN (write) is captured into DOUT_Q; RES and SAP
            rise
c6          the restore goes on (two periods of restore, R14)
c7          WL and BST fall while the latch holds; WE_COL is already low
end of c7   SAE, SAP and RES fall and PRE rises (idle)
==========  =================================================================

A REQ is taken on an idle edge with RDY high. RDY is low during an
operation, so a REQ held high starts the next operation after one idle
(precharge) period: one operation every 8 + TAU periods (36 ns at 4 ns and
TAU = 1).

::

    CLK    _|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_
    step     c0  c1  c2  c3  c4  c5  c6  c7  idle
    PRE    ~~|___________________________________|~~~
    BST    ______|___________________________|~~~~~~~ (high c1..c7)
    WL     __________|~~~~~~~~~~~~~~~~~~~~~~~|_______
    PSG    ______________|~~~|___________________
    SAE    __________________|~~~~~~~~~~~~~~~~~~~|___
    RES/SAP______________________|~~~~~~~~~~~~~~~|___
    DOUT_Q                       X captured at c5

Wake
----

PD falls, then PD_INT falls and the clock gate opens on the next low phase
of CLK; the reset is released on the second gated edge; on the next edge
GEN_EN, GEN_FAST, PUMP_EN and PRE rise together. VPSG is fed from VPP and
can settle only after it (R23), so the SETTLE count starts on the first edge
after VPP_OK has been seen high (awake), and GEN_FAST stays high until it
ends. RDY rises with the end of the count (VPP_OK high on two edges by
then); afterwards RDY follows VPP_OK at every idle edge. RDY and the VPP_OK
synchroniser are cleared asynchronously while VPP_OK is low, so a CLK
stopped in idle with a decaying VPP cannot leave a stale RDY (R10).

Power-down
----------

PD (synchronised over two edges) is taken on the edge that ends an
operation, or on any idle edge; PD has priority over a REQ. The first
synchroniser stage runs on every gated edge, the second only on idle edges
and the edge that ends an operation (see Clocking). Once the first stage
has seen PD, RDY falls (or stays low at the end of an operation) and no new
REQ is taken, so a PD raised during an operation is taken on the first idle
edge after it (in idle, on the second or third edge after it), even with
REQ held high. On that edge every output goes
low (PRE too) and PD_INT rises; the clock gate closes in the following low
phase of CLK. A PD pulse that falls again before the operation ends clears
the synchroniser and is never taken. PD_INT, not the PD pin, drives the pd
input of every analog block.

Clock gate
----------

GCLK = CLK and cg_en, where cg_en is a latch with reset (D = 1, enable = CLK
low and PD low, reset = slp). On power-down entry slp takes pd_st on the
falling GCLK edge, when CLK is already low, and clears cg_en: the last gated
pulse is whole. In power-down the latch enable is static low (PD high) and
slp holds cg_en reset, so with CLK running at the pin only the inputs of two
static gates toggle: no latch, flop or clock buffer of the sequencer sees
the pin clock (R4). When PD falls, pd_st and slp clear at once and cg_en
sets in the next low phase of CLK: the first gated pulse is a whole CLK high
phase.

Clocking
--------

Only what changes on an edge is clocked on it (R21). Below GCLK three clock
gates (``rtl/seq_icg.sv``: a latch open while its clock is low, and an AND)
each feed one group of flops:

==========  =============================================  ======================
gate        flops                                          open on
==========  =============================================  ======================
gck_j       the step counter (four flops) and DOUT_Q       every edge of an
                                                           operation (BUSY high)
gck_s       BUSY, PRE, the captured WE and DIN, VPP_OK's   idle edges and the
            synchroniser and RDY, PD's second stage        edge that ends an
                                                           operation
gck_w       the wake flop (PUMP_EN, GEN_EN), GEN_FAST,     reset to the end of
            the settle count, PD taken, the reset          the settle count, and
            synchroniser; slp on its falling edge          the edge that takes PD
==========  =============================================  ======================

gck_w's gate is clocked by gck_s, since each of its edges is one of gck_s's.
PD's first synchroniser stage runs on GCLK itself. The step counter is a
Johnson counter {a, b, c, d}: c0 0000, c1 1000, c2 1100, c3 1110 (held TAU
periods by a small count), c4 1111, c5 0111, c6 0011, c7 0001; idle is
0000 with BUSY low. One flop changes on each edge, and each command line is
a decode of at most two of them (BST a or c, WL b or c, PSG c and not d,
SAE d, RES and SAP d and not a, WE_COL c and d with the captured WE), so
none can glitch. PRE is a flop of gck_s, GEN_FAST of gck_w, PUMP_EN and
GEN_EN the wake flop itself.

Supply power-up
---------------

If cg_en comes up low, the sequencer is held in reset with PD_INT high until
PD falls; if it comes up high, the state runs to idle and then takes PD if
PD is high: the step counter's first stage takes any of its 16 states into
its eight-state cycle within three edges, and an operation ends only on the
whole state of c7, so a stray state ends within eleven edges (the bench sets
each of the 16 states with BUSY high and checks this, and the idle outputs
after it).

CLK must run through an operation; a clock stopped in idle is covered above
(the ``clk_stop_idle`` row, ``benches/clkstop.sp``).
