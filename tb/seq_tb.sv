// taygeta-sense: self-checking bench of the access sequencer (rtl/seq.sv).
// Icarus Verilog: iverilog -g2012 -P seq_tb.TAU=1 -o seq_tb tb/seq_tb.sv rtl/seq.sv
//
// The bench has its own CLK (4 ns, stoppable in its low phase), a VPP model
// (VPP_OK rises after the pump has run VOK_EDGES clock edges with PUMP_EN,
// collapses with PUMP_EN low, decays while CLK is stopped) and a column model
// that drives DOUT: the wrong value until SAE has risen, the stored bit from
// 1.5 ns after the SAE edge, and the wrong value again from 1.5 ns after the
// capture edge, so that a capture one edge early or late is caught.
// Stimulus changes at falling CLK edges; outputs are checked 1 ns after a
// rising edge. Every failed check prints a line; the last line is
// "failures = N".

`timescale 1ns/1ps

module seq_tb;
  parameter int TAU    = 1;
  parameter int SETTLE = 100;
  parameter int GEN    = 250;

  localparam int C4 = 3 + TAU;
  localparam int C5 = 4 + TAU;
  localparam int C6 = 5 + TAU;
  localparam int C7 = 6 + TAU;

  // ------------------------------------------------------------ DUT
  logic clk = 1'b0, pd = 1'b1, req = 1'b0, we = 1'b0, din = 1'b0, dout = 1'b0;
  logic vpp_ok;
  logic rdy, dout_q, pump_en, gen_en, gen_fast, pre, res, bst, wl, psg, sae, sap, we_col, pd_int, gclk;

  seq #(.TAU(TAU), .SETTLE(SETTLE), .GEN(GEN)) dut (.*);

  int failures = 0;
  int checks   = 0;

  task automatic check(input string what, input logic got, input logic exp);
    checks++;
    if (got !== exp) begin
      failures++;
      $display("FAIL t=%0.3f ns: %s = %b, expected %b", $realtime, what, got, exp);
    end
  endtask

  task automatic check_true(input string what, input bit ok);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL t=%0.3f ns: %s", $realtime, what);
    end
  endtask

  // ------------------------------------------------------------ clock
  // Toggles every 2 ns; stops only in its low phase when clk_run is 0.
  bit clk_run = 1'b1;
  initial forever begin
    #2;
    if (clk_run || clk) clk = ~clk;
  end

  int   ecnt = 0;            // rising CLK edges at the pin
  realtime t_clk_rise = 0, t_clk_fall = 0;
  always @(posedge clk) begin ecnt++; t_clk_rise = $realtime; end
  always @(negedge clk) t_clk_fall = $realtime;

  // ------------------------------------------------------------ clock-gate monitor
  // Every GCLK edge must be a CLK edge: a rise on a CLK rise, a fall on a CLK
  // fall (no runt, no glitch); gedges counts gated rising edges.
  int gedges = 0;
  bit gmon = 1'b0;           // armed once the first wake has defined the state
  always @(posedge gclk) begin
    gedges++;
    #0.01;
    if (gmon) check_true("GCLK rises only with a CLK rise", clk === 1'b1 && ($realtime - 0.01 - t_clk_rise) < 0.001);
  end
  always @(negedge gclk) begin
    #0.01;
    if (gmon) check_true("GCLK falls only with a CLK fall (whole high phase)",
                         clk === 1'b0 && ($realtime - 0.01 - t_clk_fall) < 0.001);
  end

  // ------------------------------------------------------------ VPP model
  int  VOK_EDGES = 40;       // pump edges to reach VPP_OK
  localparam int VFULL = 200;
  int  vlev = VFULL;         // VPP unknown at supply power-up; collapses while PUMP_EN is low
  bit  vok_kill = 1'b0;      // forces VPP_OK low (an external VPP dip)
  // charges on falling edges, so VPP_OK never moves on a rising edge (no race)
  always @(negedge clk) if (pump_en && vlev < VFULL) vlev = vlev + 1;
  always @(negedge pump_en) vlev = 0;
  initial forever begin      // decay: one step per 4 ns while CLK is stopped
    #4;
    if (!clk_run && vlev > 0) vlev = vlev - 1;
  end
  assign vpp_ok = (vlev >= VOK_EDGES) && !vok_kill;

  // ------------------------------------------------------------ column model
  bit cellv = 1'b0;           // stored bit
  bit cell_known = 1'b0;

  // ------------------------------------------------------------ helpers
  task automatic at_fall; @(negedge clk); endtask
  task automatic after_rise; @(posedge clk); #1; endtask

  // the two edges after vpp_ok is back with REQ high: RDY rises at the second, and no
  // operation starts before the third
  task automatic rdy_after_vok(input string what);
    after_rise();
    check({what, ", edge 1: rdy low"}, rdy, 1'b0);
    check({what, ", edge 1: no start"}, pre, 1'b1);
    after_rise();
    check({what, ", edge 2: rdy high"}, rdy, 1'b1);
    check({what, ", edge 2: no start yet"}, pre, 1'b1);
  endtask

  // All operation outputs at idle (precharged) or in power-down.
  task automatic check_idle(input string where);
    check({where, ": pre (idle)"}, pre, 1'b1);
    check({where, ": bst (idle)"}, bst, 1'b0);
    check({where, ": wl (idle)"}, wl, 1'b0);
    check({where, ": psg (idle)"}, psg, 1'b0);
    check({where, ": sae (idle)"}, sae, 1'b0);
    check({where, ": sap (idle)"}, sap, 1'b0);
    check({where, ": res (idle)"}, res, 1'b0);
    check({where, ": we_col (idle)"}, we_col, 1'b0);
    check({where, ": pd_int (idle)"}, pd_int, 1'b0);
    check({where, ": gen_en (idle)"}, gen_en, 1'b1);
    check({where, ": pump_en (idle)"}, pump_en, 1'b1);
  endtask

  task automatic check_pd_state(input string where);
    check({where, ": pd_int (power-down)"}, pd_int, 1'b1);
    check({where, ": rdy (power-down)"}, rdy, 1'b0);
    check({where, ": dout_q (power-down)"}, dout_q, 1'b0);
    check({where, ": pump_en (power-down)"}, pump_en, 1'b0);
    check({where, ": gen_en (power-down)"}, gen_en, 1'b0);
    check({where, ": gen_fast (power-down)"}, gen_fast, 1'b0);
    check({where, ": pre (power-down)"}, pre, 1'b0);
    check({where, ": res (power-down)"}, res, 1'b0);
    check({where, ": bst (power-down)"}, bst, 1'b0);
    check({where, ": wl (power-down)"}, wl, 1'b0);
    check({where, ": psg (power-down)"}, psg, 1'b0);
    check({where, ": sae (power-down)"}, sae, 1'b0);
    check({where, ": sap (power-down)"}, sap, 1'b0);
    check({where, ": we_col (power-down)"}, we_col, 1'b0);
  endtask

  // In power-down with CLK running: no gated edge over n periods.
  task automatic check_gate_closed(input string where, input int n);
    int g0;
    g0 = gedges;
    repeat (n) begin
      @(posedge clk); #1;
      check_pd_state(where);
    end
    check_true({where, ": no GCLK edge in power-down"}, gedges == g0);
  endtask

  // One operation, checked period by period. Called at a falling edge with
  // the sequencer idle and RDY high (or about to be: the operation starts on
  // the first rising edge at which RDY is high). pd_rise / pd_fall: the period
  // index (0..C7) in whose middle PD rises / falls (-1: never). hold_req keeps
  // REQ high after the operation. Returns with PD still as left.
  task automatic op(input string name, input bit w, input bit d,
                    input int pd_rise = -1, input int pd_fall = -1,
                    input bit hold_req = 1'b0);
    bit exp_q;
    int k;
    string tag;
    exp_q = w ? d : cellv;
    // request
    req = 1'b1; we = w; din = d;
    dout = ~exp_q;                     // wrong value until SAE
    // wait for the start edge (RDY sampled high with REQ)
    begin : wait_start
      int guard;
      bit r, started;
      guard = 0; started = 0;
      while (!started) begin
        if (clk) @(negedge clk);
        #1.5 r = rdy;                  // RDY 0.5 ns before the rising edge
        @(posedge clk); #1;
        if (pre === 1'b0) begin
          check_true({name, ": started only with RDY high"}, r);
          started = 1;
        end else begin
          check_true({name, ": RDY and REQ high, no PD: the operation must start"}, !r);
          guard++;
          if (guard > 2000) begin
            check_true({name, ": operation never started"}, 1'b0);
            return;
          end
        end
      end
    end
    // period 0 (c0) has just begun
    for (k = 0; k <= C7; k++) begin
      if (k > 0) after_rise();
      tag = $sformatf("%s c-index %0d", name, k);
      check({tag, ": pre"},    pre,    1'b0);
      check({tag, ": bst"},    bst,    k >= 1  && k <= C6);
      check({tag, ": wl"},     wl,     k >= 2  && k <= C6);
      check({tag, ": psg"},    psg,    k >= 3  && k <  C4);
      check({tag, ": sae"},    sae,    k >= C4);
      check({tag, ": res"},    res,    k >= C5);
      check({tag, ": sap"},    sap,    k >= C5);
      check({tag, ": we_col"}, we_col, w && k >= C4 && k <= C6);
      check({tag, ": rdy"},    rdy,    1'b0);
      check({tag, ": pd_int"}, pd_int, 1'b0);
      check({tag, ": gen_en"}, gen_en, 1'b1);
      check({tag, ": pump_en"}, pump_en, 1'b1);
      if (k >= C6) check({tag, ": dout_q"}, dout_q, exp_q);
      // column model: a read's DOUT is valid only from 0.5 ns after the c5
      // edge, so a capture on that edge would take the wrong value (a write
      // keeps DOUT wrong to prove dout_q takes DIN); wrong again after the c6
      // edge, the capture edge (now 1 ns after it)
      if (k == C5 && !w) begin #0.5 dout = exp_q; end
      if (k == C6) dout = ~exp_q;
      if (k == 0 && !hold_req) begin @(negedge clk); req = 1'b0; end
      else @(negedge clk);
      if (k == pd_rise) pd = 1'b1;
      if (k == pd_fall) pd = 1'b0;
    end
    if (w) begin cellv = d; cell_known = 1'b1; end
    // the edge that ends c7
    after_rise();
    dout = 1'b0;                      // precharged SA: DOUT low
    if (!pd_int) begin
      // either idle, or PD still on its way through the synchroniser
      check({name, " end: pre"}, pre, 1'b1);
      check({name, " end: bst"}, bst, 1'b0);
      check({name, " end: wl"}, wl, 1'b0);
      check({name, " end: sae"}, sae, 1'b0);
      check({name, " end: sap"}, sap, 1'b0);
      check({name, " end: res"}, res, 1'b0);
      check({name, " end: we_col"}, we_col, 1'b0);
      check({name, " end: dout_q holds"}, dout_q, exp_q);
      // a PD raised before the last period and still high has reached the first
      // synchroniser stage: RDY stays low, no new REQ is invited
      if (pd_rise >= 0 && pd_rise < C7 && pd_fall < 0)
        check({name, " end: rdy low with PD pending"}, rdy, 1'b0);
    end else begin
      check_pd_state({name, " end (PD taken)"});
    end
    @(negedge clk);
  endtask

  // Wake from power-down: PD falls 1 ns after a rising CLK edge (inside the
  // high phase, to exercise the gate), and the wake order and RDY timing are
  // checked edge by edge. REQ is held high from the start (it must wait).
  // With dip_at > 0, VPP_OK falls dip_at edges after it was first seen high
  // and stays low for dip_len periods (the generator's start loading VPP):
  // the settle count starts again when it is back. Leaves the sequencer with
  // the first operation (a write of wbit) started and checked by op().
  task automatic wake_and_write(input string name, input bit wbit, input int vok_edges,
                                input int dip_at = 0, input int dip_len = 0);
    int e_pd, e_gen, e_vok2, e_vok_last, e_rdy, e_fast;
    int e, g0;
    bit seen_gen, seen_rdy, seen_fast_fall, vok_prev;
    realtime t_pd, t_g;
    VOK_EDGES = vok_edges;
    @(posedge clk); #1;
    g0 = gedges;
    pd = 1'b0; t_pd = $realtime; e_pd = ecnt;
    req = 1'b1; we = 1'b1; din = wbit;
    // the gate opens only in the next low phase
    #0.5;
    check_true({name, ": no GCLK edge inside the high phase in which PD fell"}, gedges == g0);
    @(negedge clk); #0.2;
    check({name, ": pd_int falls in the first low phase after PD"}, pd_int, 1'b0);
    seen_gen = 0; seen_rdy = 0; seen_fast_fall = 0; e_vok2 = -1; e_vok_last = -1; vok_prev = 0;
    e_gen = -1; e_rdy = -1; e_fast = -1;
    e = 0;
    while (!seen_rdy && e < GEN + SETTLE + VOK_EDGES + dip_at + dip_len + 20) begin
      bit vok_at_edge;
      @(posedge clk);
      e++;
      vok_at_edge = vpp_ok;            // VPP_OK moves only on falling edges
      #1;
      if (e == 1) check_true({name, ": first gated edge is the first CLK edge after PD fell"}, gedges == g0 + 1);
      if (vok_at_edge && e_vok2 < 0) e_vok2 = e + 1;   // RDY may rise on the next edge
      if (vok_at_edge && !vok_prev) e_vok_last = e;    // VPP_OK (back) high at this edge
      vok_prev = vok_at_edge;
      if (dip_at > 0 && e_vok2 > 0 && e == e_vok2 - 1 + dip_at)
        fork
          begin
            @(negedge clk) vok_kill = 1'b1;
            repeat (dip_len) @(negedge clk);
            vok_kill = 1'b0;
          end
        join_none
      if (!seen_gen && gen_en) begin
        seen_gen = 1; e_gen = e;
        check({name, ": gen_fast rises with gen_en"}, gen_fast, 1'b1);
        check({name, ": pump_en rises with gen_en"}, pump_en, 1'b1);
        check({name, ": pre rises with gen_en"}, pre, 1'b1);
      end
      if (!seen_gen) begin
        check({name, ": pump_en low before wake edge"}, pump_en, 1'b0);
        check({name, ": pre low before wake edge"}, pre, 1'b0);
        check({name, ": gen_fast low before wake edge"}, gen_fast, 1'b0);
      end
      if (seen_gen && !seen_fast_fall && !gen_fast) begin seen_fast_fall = 1; e_fast = e; end
      if (rdy) begin seen_rdy = 1; e_rdy = e; end
      check({name, ": no operation before RDY"}, wl, 1'b0);
    end
    check_true($sformatf("%s: wake edge is the 3rd gated edge (got %0d)", name, e_gen), e_gen == 3);
    // the settle count starts on the first edge after VPP_OK was sampled high
    // with the sequencer awake (R23), again after each fall of VPP_OK before
    // RDY; the generator count runs GEN periods from the wake edge. GEN_FAST
    // falls and RDY rises on the edge after the later of the two has run out
    begin
      int e_cnt0, e_end;
      e_cnt0 = (e_gen > e_vok_last) ? e_gen : e_vok_last;
      e_end  = 1 + ((e_cnt0 + SETTLE > e_gen + GEN) ? e_cnt0 + SETTLE : e_gen + GEN);
      check_true($sformatf("%s: gen_fast falls at edge %0d (settle count from %0d, generator count from %0d), got %0d",
                           name, e_end, e_cnt0, e_gen, e_fast), seen_fast_fall && e_fast == e_end);
      check_true($sformatf("%s: RDY rises at edge %0d (settle count from %0d, generator count from %0d), got %0d",
                           name, e_end, e_cnt0, e_gen, e_rdy), e_rdy == e_end);
    end
    @(negedge clk);
    op({name, " first write"}, 1'b1, wbit);
  endtask

  // Wait for PD to be taken, check power-down and the closed gate.
  task automatic expect_pd(input string name, input int max_edges);
    int e;
    for (e = 0; e < max_edges && !pd_int; e++) after_rise();
    check_true({name, ": power-down taken"}, pd_int === 1'b1);
    check_gate_closed(name, 20);
    @(negedge clk);
  endtask

  // ------------------------------------------------------------ the sequence
  initial begin : main
    int k;
    // Power-up state: gate latch closed (as a zero-initialised or a powered-up
    // macro with PD high): the sequencer sits in reset with PD_INT high.
    force dut.cg_en = 1'b0;
    #1 release dut.cg_en;
    repeat (5) @(posedge clk);
    #1;
    gmon = 1;
    check_gate_closed("power-up", 10);

    // ---- 1. wake with VPP_OK early (RDY waits for the generator count); REQ held while RDY low
    @(negedge clk);
    wake_and_write("wake1", 1'b1, 40);
    op("read after write 1", 1'b0, 1'b0);
    op("write 0", 1'b1, 1'b0);
    op("read 0", 1'b0, 1'b0);

    // ---- 2. back-to-back: REQ held high, one idle period between operations
    op("b2b write 1", 1'b1, 1'b1, -1, -1, 1'b1);
    // now 0.5 period into the idle period: PRE high, RDY high
    check("b2b: idle period, pre", pre, 1'b1);
    check("b2b: idle period, rdy", rdy, 1'b1);
    op("b2b read 1", 1'b0, 1'b0, -1, -1, 1'b1);
    check("b2b: idle period 2, pre", pre, 1'b1);
    op("b2b read 1 again", 1'b0, 1'b0);
    check("b2b: no operation after REQ fell (pre)", pre, 1'b1);
    after_rise();
    check("b2b: stays idle (pre)", pre, 1'b1);
    check("b2b: stays idle (wl)", wl, 1'b0);
    @(negedge clk);

    // ---- 3. RDY follows VPP_OK at idle; REQ waits while RDY is low
    vok_kill = 1'b1;
    #0.3;
    check("vpp_ok low: RDY cleared at once (async)", rdy, 1'b0);
    req = 1'b1; we = 1'b0;
    repeat (6) begin
      after_rise();
      check("vpp_ok low: REQ waits (pre)", pre, 1'b1);
      check("vpp_ok low: REQ waits (rdy)", rdy, 1'b0);
    end
    @(negedge clk);
    vok_kill = 1'b0;
    rdy_after_vok("vpp_ok back");
    @(negedge clk);
    op("read after vpp_ok dip", 1'b0, 1'b0);   // starts at edge 3

    // ---- 4. case B: CLK stopped in idle, VPP decays, CLK restarted with REQ high
    // 4a: VPP_OK falls and comes back while CLK is stopped
    clk_run = 1'b0;
    #10;
    vok_kill = 1'b1;
    #0.3;
    check("case B: RDY cleared asynchronously while CLK stopped", rdy, 1'b0);
    req = 1'b1; we = 1'b0;
    #20 vok_kill = 1'b0;
    #20 clk_run = 1'b1;
    rdy_after_vok("case B (vpp_ok high at restart)");
    @(negedge clk);
    op("case B read (a)", 1'b0, 1'b0);
    // 4b: CLK stopped long enough for VPP to decay in the model; restart with
    // REQ high: the pump must recover and RDY needs two edges with VPP_OK high.
    clk_run = 1'b0;
    #1000;
    check("case B: VPP_OK decayed while CLK stopped", vpp_ok, 1'b0);
    check("case B: RDY low while CLK stopped", rdy, 1'b0);
    req = 1'b1; we = 1'b0;
    clk_run = 1'b1;
    begin : caseb
      int e, e_first_vok, e_start;
      bit v;
      e_first_vok = -1; e_start = -1;
      e = 0;
      while (e_start < 0 && e < 400) begin
        @(posedge clk);
        e++;
        v = vpp_ok;
        #1;
        if (v && e_first_vok < 0) e_first_vok = e;
        if (!pre) e_start = e;
      end
      check_true($sformatf("case B (decayed VPP): start %0d edges after VPP_OK first seen high at an edge (expected 2)",
                           e_start - e_first_vok), e_first_vok > 1 && e_start == e_first_vok + 2);
    end
    // finish that operation (already started): run the remaining periods
    req = 1'b0;
    repeat (C7 + 1) @(posedge clk);
    #1;
    check_idle("case B end");
    dout = 1'b0;
    @(negedge clk);

    // ---- 5. power-down in idle, gate closed, wake again
    pd = 1'b1;
    expect_pd("PD in idle", 4);
    req = 1'b1;  // a REQ during power-down does nothing
    check_gate_closed("PD in idle with REQ", 10);
    req = 1'b0;
    @(negedge clk);
    wake_and_write("wake2 (vpp_ok late: RDY waits for the settle count)", 1'b0, GEN - SETTLE + 30);
    op("read 0 after wake2", 1'b0, 1'b0);

    // ---- 6. case A: PD rising in each period c0..c7 of a read
    for (k = 0; k <= C7; k++) begin
      string nm;
      nm = $sformatf("case A, PD rises in c-index %0d", k);
      op({nm, " write"}, 1'b1, k[0]);
      req = 1'b1;                 // REQ held high: PD must win after the read
      op({nm, " read"}, 1'b0, 1'b0, k, -1, 1'b1);
      expect_pd(nm, 4);
      req = 1'b0;
      @(negedge clk);
      wake_and_write({nm, " wake"}, ~k[0], 40);
      op({nm, " read after wake"}, 1'b0, 1'b0);
    end

    // ---- 7. PD pulses inside an operation: completed, not taken
    op("PD pulse c1..c5 read", 1'b0, 1'b0, 1, C5);
    op("PD pulse c0..c7 write", 1'b1, 1'b0, 0, C7);
    op("PD pulse c6..c7 read", 1'b0, 1'b0, C6, C7);
    repeat (4) begin
      after_rise();
      check_idle("after PD pulses");
      check("after PD pulses: rdy", rdy, 1'b1);
    end
    @(negedge clk);
    op("read after PD pulses", 1'b0, 1'b0);

    // ---- 8. PD pending in idle, then REQ: PD wins, RDY falls
    pd = 1'b1;
    after_rise();                  // first synchroniser stage takes PD
    @(negedge clk);
    req = 1'b1; we = 1'b0;         // RDY is still high here
    after_rise();
    check("PD pending, REQ high: no start (pre)", pre, 1'b1);
    check("PD pending: rdy falls", rdy, 1'b0);
    begin : pdreq
      int e;
      e = 0;
      while (e < 3 && !pd_int) begin
        after_rise();
        e++;
        check("PD with REQ in idle: no operation (wl)", wl, 1'b0);
      end
    end
    check_true("PD with REQ in idle: power-down taken", pd_int === 1'b1);
    check_gate_closed("PD with REQ in idle", 20);
    req = 1'b0;
    @(negedge clk);
    wake_and_write("wake3", 1'b1, 40);
    op("read 1 after wake3", 1'b0, 1'b0);

    // ---- 9. VPP_OK falls during the settle count (the generator's start loads VPP): the
    // count starts again when VPP_OK is back, mid-count, one edge before it runs out, and
    // after it has run out while the generator count still runs
    pd = 1'b1;
    expect_pd("PD before the dips", 4);
    wake_and_write("wake4 (VPP_OK low for 60 periods mid-count)", 1'b0, GEN - SETTLE + 30, SETTLE / 2, 60);
    op("read 0 after wake4", 1'b0, 1'b0);
    pd = 1'b1;
    expect_pd("PD after wake4", 4);
    wake_and_write("wake5 (VPP_OK low for 1 period at the count's end)", 1'b1, GEN - SETTLE + 30, SETTLE - 2, 1);
    op("read 1 after wake5", 1'b0, 1'b0);
    pd = 1'b1;
    expect_pd("PD after wake5", 4);
    wake_and_write("wake6 (VPP_OK low for 5 periods after the settle count, before the generator count)",
                   1'b1, 40, SETTLE + 10, 5);
    op("final read 1", 1'b0, 1'b0);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog (a count of CLK edges, not of time)
  always @(posedge clk) if (ecnt > 200000) begin
    $display("FAIL: watchdog");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
