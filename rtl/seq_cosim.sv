// taygeta-sense: the access sequencer behind one input and one output vector,
// for ngspice's d_cosim with a Verilator library (vlnggen reorders ports).
//
// d_cosim maps the first node of each bracketed list to the MSB of the
// vector, so the lists in a netlist read in the order below:
//   inputs  [clk pd req we din vpp_ok dout]                   din_v[6] .. din_v[0]
//   outputs [rdy dout_q pump_en gen_en gen_fast pre res bst wl psg sae sap
//            we_col pd_int gclk]                                dout_v[14] .. dout_v[0]

module seq_cosim #(
  parameter int TAU    = 1,
  parameter int SETTLE = 100,
  parameter int GEN    = 250
) (
  input  logic [6:0]  din_v,
  output logic [14:0] dout_v
);

  seq #(.TAU(TAU), .SETTLE(SETTLE), .GEN(GEN)) u_seq (
    .clk      (din_v[6]),
    .pd       (din_v[5]),
    .req      (din_v[4]),
    .we       (din_v[3]),
    .din      (din_v[2]),
    .vpp_ok   (din_v[1]),
    .dout     (din_v[0]),
    .rdy      (dout_v[14]),
    .dout_q   (dout_v[13]),
    .pump_en  (dout_v[12]),
    .gen_en   (dout_v[11]),
    .gen_fast (dout_v[10]),
    .pre      (dout_v[9]),
    .res      (dout_v[8]),
    .bst      (dout_v[7]),
    .wl       (dout_v[6]),
    .psg      (dout_v[5]),
    .sae      (dout_v[4]),
    .sap      (dout_v[3]),
    .we_col   (dout_v[2]),
    .pd_int   (dout_v[1]),
    .gclk     (dout_v[0])
  );

endmodule
