// taygeta-sense access sequencer: c0..c7 an operation, the wake order, power-down
// and the clock gate. Timing and behaviour: doc/sequencer.rst.

module seq #(
  parameter int TAU    = 1,    // PSG width, CLK periods
  parameter int SETTLE = 100,  // periods for VBLP/VPSG with VPP_OK high throughout (0.4 us at 4 ns)
  parameter int GEN    = 250   // periods from the wake edge for the generator's own start (1 us)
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

  localparam int C4 = 3 + TAU;
  localparam int C5 = 4 + TAU;
  localparam int C6 = 5 + TAU;
  localparam int C7 = 6 + TAU;
  localparam int PW = $clog2(C7 + 1);
  localparam int SW = $clog2(SETTLE + 1);
  localparam int GW = $clog2(GEN + 1);

  logic take_pd;   // PD is taken on this edge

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

  always_ff @(posedge gclk or negedge pd) begin
    if (!pd)       pd_st <= 1'b0;
    else if (take_pd) pd_st <= 1'b1;
  end

  always_ff @(negedge gclk or negedge pd) begin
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

  // ------------------------------------------------------- reset synchroniser
  // Asserted asynchronously with PD_INT, released on the second gated edge.
  logic [1:0] rs;
  logic       rst_n;

  always_ff @(posedge gclk or posedge pd_int) begin
    if (pd_int) rs <= 2'b00;
    else        rs <= {rs[0], 1'b1};
  end
  assign rst_n = rs[1];

  // --------------------------------------------------------- PD synchroniser
  logic pd_s1, pd_s2;

  always_ff @(posedge gclk or negedge pd) begin
    if (!pd) begin
      pd_s1 <= 1'b0;
      pd_s2 <= 1'b0;
    end else begin
      pd_s1 <= 1'b1;
      pd_s2 <= pd_s1;
    end
  end

  // ----------------------------------------------------- VPP_OK synchroniser
  // vok_s1 and RDY form the two-edge synchroniser; both are cleared
  // asynchronously while VPP_OK is low (case B, R10).
  logic vok_s1;
  logic vok_clr;

  assign vok_clr = ~vpp_ok | ~rst_n;

  always_ff @(posedge gclk or posedge vok_clr) begin
    if (vok_clr) vok_s1 <= 1'b0;
    else         vok_s1 <= 1'b1;
  end

  // ------------------------------------------------------------ state
  logic          busy;     // an operation runs
  logic [PW-1:0] p;        // period index within the operation
  logic          we_r, din_r;
  logic          awake;    // out of reset, not in power-down
  logic [SW-1:0] cnt;      // settle count: periods with VPP_OK high in a row
  logic [GW-1:0] gcnt;     // generator count: periods since the wake edge
  logic          cnt_done, gcnt_done;
  logic          settled;  // both counts have run out (from the registers: RDY one edge later)

  logic          last, start;
  logic          busy_n, awake_n, we_n;
  logic [PW-1:0] p_n;
  logic [SW-1:0] cnt_n;
  logic [GW-1:0] gcnt_n;

  assign last    = busy && (p == PW'(C7));
  assign take_pd = pd_s2 && (!busy || last);
  assign start   = !busy && awake && rdy && req && !pd_s1 && !take_pd;  // a pending PD blocks a REQ

  always_comb begin
    awake_n = !take_pd;
    if (take_pd)      busy_n = 1'b0;
    else if (start)   busy_n = 1'b1;
    else if (last)    busy_n = 1'b0;
    else              busy_n = busy;
    if (busy && !last) p_n = p + 1'b1;
    else               p_n = '0;
    we_n = start ? we : we_r;
    // RDY waits for both counts: GEN periods from the wake edge, and SETTLE periods with VPP_OK
    // high in a row. Until both have run out, a fall of VPP_OK (the generator's start loads VPP)
    // sends the settle count back to 0; afterwards both hold until power-down
    cnt_done  = (cnt == SW'(SETTLE));
    gcnt_done = (gcnt == GW'(GEN));
    settled   = cnt_done && gcnt_done;
    if (take_pd)                           gcnt_n = '0;
    else if (awake && !gcnt_done)          gcnt_n = gcnt + 1'b1;
    else                                   gcnt_n = gcnt;
    if (take_pd)                           cnt_n = '0;
    else if (awake && !settled)            cnt_n = !vok_s1 ? '0 : cnt_done ? cnt : cnt + 1'b1;
    else                                   cnt_n = cnt;
  end

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      busy     <= 1'b0;
      p        <= '0;
      we_r     <= 1'b0;
      din_r    <= 1'b0;
      awake    <= 1'b0;
      cnt      <= '0;
      gcnt     <= '0;
      dout_q   <= 1'b0;
      pump_en  <= 1'b0;
      gen_en   <= 1'b0;
      gen_fast <= 1'b0;
      pre      <= 1'b0;
      res      <= 1'b0;
      bst      <= 1'b0;
      wl       <= 1'b0;
      psg      <= 1'b0;
      sae      <= 1'b0;
      sap      <= 1'b0;
      we_col   <= 1'b0;
    end else begin
      busy     <= busy_n;
      p        <= p_n;
      awake    <= awake_n;
      cnt      <= cnt_n;
      gcnt     <= gcnt_n;
      if (start) begin
        we_r  <= we;
        din_r <= din;
      end
      // DOUT (read) or DIN (write) is taken on the c6 edge, two periods after
      // SAE's c4 edge (timing: doc/sequencer.rst)
      if (take_pd)
        dout_q <= 1'b0;
      else if (busy_n && p_n == PW'(C6))
        dout_q <= we_r ? din_r : dout;
      pump_en  <= awake_n;
      gen_en   <= awake_n;
      gen_fast <= awake_n && !settled;
      pre      <= awake_n && !busy_n;
      bst      <= busy_n && p_n >= PW'(1)  && p_n <= PW'(C6);
      wl       <= busy_n && p_n >= PW'(2)  && p_n <= PW'(C6);
      psg      <= busy_n && p_n >= PW'(3)  && p_n <  PW'(C4);
      sae      <= busy_n && p_n >= PW'(C4);
      res      <= busy_n && p_n >= PW'(C5);
      sap      <= busy_n && p_n >= PW'(C5);
      we_col   <= busy_n && we_n && p_n >= PW'(C4) && p_n <= PW'(C6);
    end
  end

  // RDY: second stage of the VPP_OK synchroniser; low during an operation.
  always_ff @(posedge gclk or posedge vok_clr) begin
    if (vok_clr) rdy <= 1'b0;
    else         rdy <= awake_n && !busy_n && settled && vok_s1 && !pd_s1;
  end

endmodule
