// taygeta-sense: the column model's top. Runs the 128-row array's patterns on the model
// (model/column.sv) once for each latch offset of the block runs (vos.txt, one value for each
// mismatch seed), and one read of each stored level given as +vsn1=V +vsn0=V (the levels that
// the transistor read held in its cell) on a row of BL, as operations 1 and 4 after the wake
// (the transistor read's first read of each datum). Each seed's patterns start from the wake.
//
// Patterns, each a write of every row and then a read of every row, in row order:
//   all 0, all 1, checkerboard (row r holds r mod 2), walking 1 (for each row k: a 1 written
//   at k, then every row read, then a 0 written back at k; starts from all 0)
// Every read restores its row, and every operation moves VPP by one step of the pump's model.
//
// Prints, as name = value (the reads themselves go to +reads=FILE, one line each):
//   model_ref_dvsa1_mv, model_ref_dvsa0_mv   V_SA - V_/SA signed so that the right polarity is
//                                            positive, on the transistor read's stored levels
//   model_dvsa1_mv, model_dvsa0_mv           the same, the lowest over every read of the
//                                            patterns (the model's own written levels)
//   model_bit_errors                         wrong bits over the patterns and the offsets
//   model_reads                              reads done
//   model_vpp_min_v, model_vpp_max_v         VPP's lowest within an operation, and its highest
//                                            as one starts
module tb_column;
  column col();

  integer fr, nvos, errors, nreads, k, r, p, s;
  real vos [0:63];
  real vsn1, vsn0, dvsa, sig, min1, min0, vppmin, vppmax, ref1, ref0;
  reg [8*256-1:0] reads_file;
  bit d, dr, phys;

  task automatic note_read(input integer pat, input integer row, input bit want, input real vo);
    begin
      col.read(row, vo, dr, dvsa);
      nreads++;
      phys = (row % 2 == 0) ? want : !want;
      // the signal of this read, positive for the right polarity
      sig = ((row % 2 == 0) ? dvsa : -dvsa) * (phys ? 1.0 : -1.0);
      if (phys && sig < min1) min1 = sig;
      if (!phys && sig < min0) min0 = sig;
      if (dr !== want) errors++;
      if (col.vpp_low < vppmin) vppmin = col.vpp_low;
      if (col.vpp > vppmax) vppmax = col.vpp;
      $fdisplay(fr, "%0d %0d %0d %0d %0d %.3f %.4f %.3f", s, pat, row, want, dr, dvsa * 1e3,
                col.vpp_low, vo * 1e3);
    end
  endtask

  task automatic reset_array;
    integer i;
    begin
      for (i = 0; i < 128; i++) col.v_sn[i] = 0.0;
      col.vpp = col.VPP_REG;
      col.n_ops = 0;
    end
  endtask

  initial begin
    integer fd, n;
    real x;
    if (!$value$plusargs("vsn1=%f", vsn1) || !$value$plusargs("vsn0=%f", vsn0)) begin
      $display("tb_column: give +vsn1=V +vsn0=V");
      $fatal(1);
    end
    if (!$value$plusargs("reads=%s", reads_file)) reads_file = "model_reads.log";
    fr = $fopen(reads_file, "w");
    fd = $fopen(col.VOS_FILE, "r");
    if (fd == 0 || fr == 0) begin
      $display("tb_column: cannot open %s or %0s", col.VOS_FILE, reads_file);
      $fatal(1);
    end
    nvos = 0;
    while (nvos < 64 && $fscanf(fd, "%f", x) == 1) begin
      vos[nvos] = x;
      nvos++;
    end
    $fclose(fd);
    if (nvos != col.VOS_N) begin
      $display("tb_column: %0d offsets read, %0d expected", nvos, col.VOS_N);
      $fatal(1);
    end
    #1;
    // the transistor read's stored levels, on row 0 (BL), at its operations 1 (a 1) and 4 (a 0)
    ref1 = col.transfer(vsn1, 1'b1, 1);
    ref0 = -col.transfer(vsn0, 1'b1, 4);
    errors = 0;
    nreads = 0;
    min1 = 1e9;
    min0 = 1e9;
    vppmin = 1e9;
    vppmax = -1e9;
    $fdisplay(fr, "# seed pattern row written read dvsa_mv vpp_low_v vos_mv");
    for (s = 0; s < nvos; s++) begin
      // all 0, all 1, checkerboard
      for (p = 0; p < 3; p++) begin
        reset_array();
        for (r = 0; r < 128; r++) begin
          d = (p == 0) ? 1'b0 : (p == 1) ? 1'b1 : r[0];
          col.write(r, d);
        end
        for (r = 0; r < 128; r++) begin
          d = (p == 0) ? 1'b0 : (p == 1) ? 1'b1 : r[0];
          note_read(p, r, d, vos[s]);
        end
      end
      // walking 1
      reset_array();
      for (r = 0; r < 128; r++) col.write(r, 1'b0);
      for (k = 0; k < 128; k++) begin
        col.write(k, 1'b1);
        for (r = 0; r < 128; r++) note_read(3, r, (r == k), vos[s]);
        col.write(k, 1'b0);
      end
    end
    $fclose(fr);
    $display("model_ref_dvsa1_mv = %.3f", ref1 * 1e3);
    $display("model_ref_dvsa0_mv = %.3f", ref0 * 1e3);
    $display("model_dvsa1_mv = %.3f", min1 * 1e3);
    $display("model_dvsa0_mv = %.3f", min0 * 1e3);
    $display("model_bit_errors = %0d", errors);
    $display("model_reads = %0d", nreads);
    $display("model_vpp_min_v = %.4f", vppmin);
    $display("model_vpp_max_v = %.4f", vppmax);
    $finish;
  end
endmodule
