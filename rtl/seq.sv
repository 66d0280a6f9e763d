// taygeta-sense access sequencer: c0..c7 an operation, the wake order, power-down
// and the clock gate. Timing and behaviour: doc/sequencer.rst.

module seq #(
  parameter int TAU    = 1,    // PSG width, CLK periods
  parameter int SETTLE = 100   // periods from the first VPP_OK for VBLP/VPSG (0.4 us at 4 ns)
) (
  input  logic clk,
  input  logic pd,
  input  logic req,
  input  logic we,
  input  logic din,
  input  logic vpp_ok,
  input  logic dout,
  output logic rdy,
  output logic dout_q,
  output logic pump_en,
  output logic gen_en,
  output logic gen_fast,
  output logic pre,
  output logic res,
  output logic bst,
  output logic wl,
  output logic psg,
  output logic sae,
  output logic sap,
  output logic we_col,
  output logic pd_int,
  output logic gclk            // gated clock (stopped in power-down), for the slice's pump
);

  localparam int SW = $clog2(SETTLE + 1);
  localparam int TW = (TAU > 1) ? $clog2(TAU) : 1;

  logic take_pd;   // PD is taken on this edge

  // Clocking (R21): only the step counter runs on every edge of an operation. Each group of
  // flops sits behind its own clock gate, open only on the edges where the group can change:
  //   gck_j  step counter and DOUT_Q     edges of an operation (busy)
  //   gck_s  VPP_OK synchroniser, RDY,   idle edges and the edge that ends an operation
  //          PD's second stage, busy,
  //          PRE, the captured WE and DIN
  //   gck_w  wake, settle count, PD      from reset until the settle count ends, and the
  //          taken, reset synchroniser   edge that takes PD (each an edge of gck_s)
  // The command lines are two-input decodes of a four-flop Johnson counter, one flop of which
  // changes on each edge, so none can glitch. Timing: doc/sequencer.rst.

  // ---------------------------------------------------------------- clock gate
  // pd_st : power-down taken; set on a gated rising edge, cleared while PD is low.
  // slp   : pd_st moved to the following falling edge of GCLK (CLK is low then);
  //         it clears cg_en, closing the gate, and holds it closed in power-down.
  // cg_en : the gate's enable, a latch with reset: D = 1, transparent while CLK
  //         is low and PD is low, reset by slp. In power-down (PD high) its enable
  //         is static low and slp holds it reset; when PD falls slp clears and
  //         cg_en sets in the next low phase of CLK, never inside a high phase.
  logic pd_st;
  logic slp;
  logic cg_en;
  logic cg_g;
  logic gck_j, gck_s, gck_w;
  logic en_j, en_s, en_w;

  always_ff @(posedge gck_w or negedge pd) begin
    if (!pd)          pd_st <= 1'b0;
    else if (take_pd) pd_st <= 1'b1;
  end

  always_ff @(negedge gck_w or negedge pd) begin
    if (!pd) slp <= 1'b0;
    else     slp <= pd_st;
  end

  assign cg_g = ~clk & ~pd;

  always_latch begin
    if (slp)       cg_en = 1'b0;
    else if (cg_g) cg_en = 1'b1;
  end

  assign gclk   = clk & cg_en;
  assign pd_int = pd_st | ~cg_en;   // pd_st moves first, cg_en second, both the same way: no glitch

  // the group gates (rtl/seq_icg.sv). Every edge on which gck_w must run is one of gck_s's,
  // so gck_w's gate hangs on gck_s and sees two edges an operation, not nine
  seq_icg u_gj (.clk(gclk),  .en(en_j), .gck(gck_j));
  seq_icg u_gs (.clk(gclk),  .en(en_s), .gck(gck_s));
  seq_icg u_gw (.clk(gck_s), .en(en_w), .gck(gck_w));

  // ------------------------------------------------------- reset synchroniser
  // Asserted asynchronously with PD_INT, released on the second gated edge.
  logic [1:0] rs;
  logic       rst_n;

  always_ff @(posedge gck_w or posedge pd_int) begin
    if (pd_int) rs <= 2'b00;
    else        rs <= {rs[0], 1'b1};
  end

  assign rst_n = rs[1];

  // --------------------------------------------------------- PD synchroniser
  // The first stage runs on every edge, so that a PD raised during an operation holds RDY
  // low at its end; the second stage runs on gck_s, where PD can be taken.
  logic pd_s1, pd_s2;

  always_ff @(posedge gclk or negedge pd) begin
    if (!pd) pd_s1 <= 1'b0;
    else     pd_s1 <= 1'b1;
  end

  always_ff @(posedge gck_s or negedge pd) begin
    if (!pd) pd_s2 <= 1'b0;
    else     pd_s2 <= pd_s1;
  end

  // ----------------------------------------------------- VPP_OK synchroniser
  // vok_s1 and RDY form the two-edge synchroniser; both are cleared
  // asynchronously while VPP_OK is low (case B, R10).
  logic vok_s1;
  logic vok_clr;

  assign vok_clr = ~vpp_ok | ~rst_n;

  always_ff @(posedge gck_s or posedge vok_clr) begin
    if (vok_clr) vok_s1 <= 1'b0;
    else         vok_s1 <= 1'b1;
  end

  // ------------------------------------------------------------ state
  // step counter j = {a, b, c, d}: c0 0000, c1 1000, c2 1100, c3 1110 (held TAU periods),
  // c4 1111, c5 0111, c6 0011, c7 0001; idle is 0000 with busy low
  logic          ja, jb, jc, jd;
  logic [TW-1:0] tc;       // periods spent in c3 (TAU > 1)
  logic          busy;     // an operation runs
  logic          we_r, din_r;
  logic          awake;    // out of reset, not in power-down
  logic          settled;  // the settle count has ended
  logic [SW-1:0] cnt;      // settle count, from the first VPP_OK

  logic          in_c3, in_c4, hold, last, start;
  logic          busy_n, awake_n, settled_n;
  logic [SW-1:0] cnt_n;

  assign in_c3   = jc && !jd;
  assign in_c4   = ja && jd;
  assign hold    = (TAU > 1) && in_c3 && (tc != TW'(TAU - 1));
  assign last    = busy && ({ja, jb, jc, jd} == 4'b0001);   // whole state: no stray state ends an operation
  assign take_pd = pd_s2 && (!busy || last);
  assign start   = !busy && awake && rdy && req && !pd_s1 && !take_pd;  // a pending PD blocks a REQ

  assign en_j = busy;
  assign en_s = !busy || last;
  assign en_w = !awake || !settled || take_pd;

  always_comb begin
    awake_n = !take_pd;
    if (take_pd)      busy_n = 1'b0;
    else if (start)   busy_n = 1'b1;
    else if (last)    busy_n = 1'b0;
    else              busy_n = busy;
    if (take_pd)                           cnt_n = '0;
    else if (awake && (vok_s1 || cnt != '0) && cnt != SW'(SETTLE))
                                           cnt_n = cnt + 1'b1;
    else                                   cnt_n = cnt;
    settled_n = (cnt_n == SW'(SETTLE));
  end

  // the step counter: a Johnson counter whose first stage also takes it back into the
  // eight-state cycle from any state within three edges (a state left by power-up)
  always_ff @(posedge gck_j or negedge rst_n) begin
    if (!rst_n) begin
      {ja, jb, jc, jd} <= 4'b0000;
      tc     <= '0;
      dout_q <= 1'b0;
    end else begin
      if (!hold) {ja, jb, jc, jd} <= {!jd && (ja || !(jb || jc)), ja, jb, jc};
      tc <= hold ? tc + 1'b1 : '0;
      if (in_c4) dout_q <= we_r ? din_r : dout;   // captured on the edge that starts c5
    end
  end

  always_ff @(posedge gck_s or negedge rst_n) begin
    if (!rst_n) begin
      busy  <= 1'b0;
      we_r  <= 1'b0;
      din_r <= 1'b0;
      pre   <= 1'b0;
    end else begin
      busy <= busy_n;
      if (start) begin
        we_r  <= we;
        din_r <= din;
      end
      pre <= awake_n && !busy_n;
    end
  end

  always_ff @(posedge gck_w or negedge rst_n) begin
    if (!rst_n) begin
      awake    <= 1'b0;
      settled  <= 1'b0;
      cnt      <= '0;
      gen_fast <= 1'b0;
    end else begin
      awake    <= awake_n;
      settled  <= settled_n;
      cnt      <= cnt_n;
      gen_fast <= awake_n && !settled_n;
    end
  end

  assign pump_en = awake;
  assign gen_en  = awake;

  // command lines: two-input decodes of the step counter
  assign bst    = ja || jc;               // c1 .. c6
  assign wl     = jb || jc;               // c2 .. c6
  assign psg    = jc && !jd;              // c3
  assign sae    = jd;                     // c4 .. c7
  assign res    = jd && !ja;              // c5 .. c7
  assign sap    = jd && !ja;
  assign we_col = we_r && jc && jd;       // c4 .. c6, on a write

  // RDY: second stage of the VPP_OK synchroniser; low during an operation.
  always_ff @(posedge gck_s or posedge vok_clr) begin
    if (vok_clr) rdy <= 1'b0;
    else         rdy <= awake_n && !busy_n && settled_n && vok_s1 && !pd_s1;
  end

endmodule
