The access sequencer: timing
============================

Reference manual, ``rtl/seq.sv`` (module ``seq``, parameters ``TAU``, the PSG
width in CLK periods, default 1; ``SETTLE``, the periods with VPP_OK high in
a row that VBLP and VPSG are given to settle, default 100: 0.4 us at 4 ns;
``GEN``, the periods from the wake edge that the generator is given to
start, default 250: 1 us).
In the benches it runs inside ngspice through d_cosim (``rtl/seq_cosim.sv``
behind ``benches/seq.inc``); its self-checking bench is ``tb/seq_tb.sv``
(``make seq-test``).

One operation
-------------

A read or a write lasts 7 + TAU periods of CLK, steps c0 to c7, c3 lasting
TAU periods. Every step is taken on a rising CLK edge and every control
output is a register, so no output glitches. Period index p of an
operation: c0 = 0, c1 = 1, c2 = 2, c3 = 3 .. 2 + TAU, c4 = 3 + TAU,
c5 = 4 + TAU, c6 = 5 + TAU, c7 = 6 + TAU.

==========  =================================================================
step        what happens on its first edge
==========  =================================================================
c0          PRE falls, on the edge that samples REQ (WE and DIN are captured
            with it; the captured DIN feeds DOUT_Q only)
c1          BST rises
c2          WL rises
c3          PSG high for TAU periods
c4          PSG falls, SAE rises (the slice gates SAE on the PSG line, R9);
            on a write WE_COL rises (c4 to c6) and the column write takes
            DIN from the pin (the datasheet's DIN row: its hold)
c5          RES and SAP rise
c6          the restore goes on (two periods of restore, R14); DOUT (read) or
            DIN (write) is captured into DOUT_Q
c7          WL and BST fall while the latch holds; WE_COL is already low
end of c7   SAE, SAP and RES fall and PRE rises (idle)
==========  =================================================================

SAE rises one clock-to-output after the c4 edge and only once the PSG line
has fallen (R9); the latch then resolves and the DOUT gate rises, which at
1.62 V on the slow corners ends about 5 ns after the c4 edge (5.0 ns at
ss_cold 1.62 V -40 C, ``doc/failures.rst``). So DOUT_Q takes
DOUT on the c6 edge, two periods after the c4 edge. The flow's constraint
keeps the last 1.5 ns before that edge for the sequencer's input path and
the capture flop (DOUT valid within 6.5 ns of the c4 edge), and the read
bench's row ``dout_capture`` measures DOUT's margin to the c6 edge at every
read point. DOUT holds at the c6 edge: the latch holds until SAE falls
after c7.
DOUT_Q changes one clock-to-output after the c6 edge; the SoC takes it on
the edge that starts c7 or on a later one, up to the next operation's c6.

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
    DOUT_Q                           X captured at c6

Wake
----

PD falls, then PD_INT falls and the clock gate opens on the next low phase
of CLK; the reset is released on the second gated edge; on the next edge
GEN_EN, GEN_FAST, PUMP_EN and PRE rise together. VPSG is fed from VPP and
can settle only after it (R23). Two counts start at the wake edge: the
generator count runs GEN periods, the time the generator's reference and
its VPSG follower take to start (the reference alone took up to 878 ns to
come within 2 % of its level, ``blk_vgen`` at ss 85 C 1.62 V in the whole
CI run at 31ada47), and the settle count runs on the edges after VPP_OK
has been seen high and needs SETTLE periods with VPP_OK high in a row. If
VPP_OK falls before RDY, as it does when the generator's start loads VPP
after the pump has reached its trip, the settle count goes back to 0 and
starts again once VPP_OK is back. GEN_FAST falls and RDY rises on the edge
after both counts have run out (RDY also needs VPP_OK on two edges, which
the settle count implies); afterwards both counts hold until power-down and
RDY follows VPP_OK at every idle edge. After a short power-down, with VPP still
up, VPP_OK comes early and the generator count sets RDY; from rails that
have decayed, the pump and the settle count do. RDY and the VPP_OK
synchroniser are cleared asynchronously while VPP_OK is low, so a CLK
stopped in idle with a decaying VPP cannot leave a stale RDY (R10).

Power-down
----------

PD (synchronised over two edges) is taken on the edge that ends an
operation, or on any idle edge; PD has priority over a REQ. Once the first
synchroniser stage has seen PD, RDY falls and no new REQ is taken, so a PD
raised during an operation is taken at its end or on the first or second
idle edge after it, even with REQ held high. On that edge every output goes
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

Supply power-up
---------------

If cg_en comes up low, the sequencer is held in reset with PD_INT high until
PD falls; if it comes up high, the state runs to idle (at most 2^PW periods,
PW the width of the step counter) and then takes PD if PD is high. PD must
be held high while VDD ramps up, and the wake starts when PD falls: with PD
low through the ramp the reset flops can come up released, the reset is
skipped and the settle count starts from its power-up value, so RDY can rise
before VPSG has settled.

CLK must run through an operation; a clock stopped in idle is covered above
(the ``clk_stop_idle`` row, ``benches/clkstop.sp``).
