// taygeta-sense: the sequencer's clock gate (rtl/seq.sv).
// The enable is taken while CLK is low and held through the high phase, so the
// gated clock has whole pulses only: a latch and an AND, the function of a clock-gate cell.
module seq_icg (
  input  logic clk,
  input  logic en,
  output logic gck
);
  logic en_l;

  always_latch begin
    if (!clk) en_l = en;
  end

  assign gck = clk & en_l;
endmodule
