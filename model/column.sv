// taygeta-sense: real-number model of the column (Icarus Verilog, -g2012).
//
// One column of 128 rows on a folded bitline pair: even rows on BL, odd rows on BLB. Every
// parameter comes from the block runs of the `model` bench (scripts/model_bench.py), which
// writes them to model_params.svh and three tables in its run folder; nothing here is a figure
// of the design. The equations, in the order of a read:
//
//   the rails of operation n (from the first after the wake): V_PSG,n and V_BLP,n, from the
//     generator's block run through the read's wake; the settled levels after its last one.
//     BST's high level is V_BLP,n (its driver's rail)
//   charge sharing (WL high, the cell on line X, the other line the reference):
//     V_X = V_BLP,n + C_s / (C_s + C_X) * (V_sn - V_BLP,n)
//   boost: both SA nodes start the transfer at V_SA0,n = VDD + (V_SA0 - VDD) * V_BLP,n / V_BLP,
//     V_SA0 the BCTP block's level (SA precharged to VDD, lifted by BST through the boost
//     capacitor, BST at V_BLP): the lift scales with BST's swing
//   charge transfer (the BCTP letter, eqn. 1 in its differential form), integrated over the
//     PSG line's own waveform from the BCTP block, scaled by V_PSG,n / V_PSG:
//     dV_SA/dt  = -I_Q(V_PSG, V_SA, V_X) / C_SA(V_SA),  dV_X/dt = +I_Q / (C_X + C_s)
//     (and the same for /SA on the reference line, without C_s), so that
//     dV_SA = (I_SA - I_/SA) * tau / C_SA when I and C_SA hold still
//   Q's current: its table I_Q(V_G, V_D, V_S) from the block run, trilinear between points
//   C_SA: the boost capacitor's move from inversion to depletion as V_SA falls through
//     V_BST + V_T,BC:  C_SA = C_dep + (C_inv - C_dep) / (1 + exp(-(V_SA - V_BST - V_T,BC) / W_BC))
//   the latch: reads 1 (DOUT high, BL side high) when V_SA - V_/SA > V_os
//   restore and write: V_sn = VDD for a 1, limited to VPP - V_T,A (the access device at
//     V_SB = VDD); 0 for a 0
//   VPP, per operation: its low VPP - dVPP_op, then VPP <- min(VPP_reg, VPP - dVPP_op + r_rec * T_op)
module column;
`include "model_params.svh"

  localparam int ROWS = 128;

  // Q's table: for each source level, a sweep of the drain inside a sweep of the gate
  real iq_tab [0:Q_NS*Q_NG*Q_ND-1];
  // the PSG line at the core, sampled every PSG_DT seconds from where it passes VBLP rising
  real psg_wave [0:PSG_N-1];
  // the rails of the operations after the wake
  real rail_vpsg [0:RAIL_N-1];
  real rail_vblp [0:RAIL_N-1];

  // state: storage nodes and VPP
  real v_sn [0:ROWS-1];
  real vpp;      // VPP as an operation starts
  real vpp_low;  // its lowest within the last operation
  integer n_ops;

  // -- Q: drain current, trilinear in (V_G, V_D, V_S) on the block run's grid
  function automatic real i_q(input real vg, input real vd, input real vs);
    real fg, fd, fs, wg, wd, ws, acc;
    integer ig, id, is, a, b, c;
    begin
      fg = (vg - Q_G0) / Q_DG;
      fd = (vd - Q_D0) / Q_DD;
      fs = (vs - Q_S0) / Q_DS;
      if (fg < 0.0) fg = 0.0;
      if (fg > Q_NG - 1.001) fg = Q_NG - 1.001;
      if (fd < 0.0) fd = 0.0;
      if (fd > Q_ND - 1.001) fd = Q_ND - 1.001;
      if (fs < 0.0) fs = 0.0;
      if (fs > Q_NS - 1.001) fs = Q_NS - 1.001;
      ig = $rtoi(fg);
      id = $rtoi(fd);
      is = $rtoi(fs);
      wg = fg - ig;
      wd = fd - id;
      ws = fs - is;
      acc = 0.0;
      for (a = 0; a < 2; a++)
        for (b = 0; b < 2; b++)
          for (c = 0; c < 2; c++)
            acc += (a ? ws : 1.0 - ws) * (b ? wg : 1.0 - wg) * (c ? wd : 1.0 - wd)
                   * iq_tab[((is + a) * Q_NG + ig + b) * Q_ND + id + c];
      return acc;
    end
  endfunction

  // -- charge sharing onto the cell's line
  function automatic real v_share(input real vsn, input real c_line, input real vblp);
    return vblp + C_S / (C_S + c_line) * (vsn - vblp);
  endfunction

  // -- C_SA with BST at vbst: inversion above vbst + V_T,BC, depletion below
  function automatic real c_sa_at(input real vsa, input real vbst);
    return C_DEP + (C_INV - C_DEP) / (1.0 + $exp(-(vsa - vbst - VT_BC) / W_BC));
  endfunction

  // -- the charge transfer of operation n: returns V_SA - V_/SA at the end of the PSG pulse,
  //    for a cell at level vsn on BL (on_bl = 1) or on BLB
  function automatic real transfer(input real vsn, input bit on_bl, input integer n);
    real vsa, vsab, vbl, vblb, cbl, cblb, i1, i2, vps, vblp, vg;
    integer k, m;
    begin
      m = (n < RAIL_N) ? n : RAIL_N - 1;
      vps = rail_vpsg[m];
      vblp = rail_vblp[m];
      vsa = VDD + (V_SA0 - VDD) * vblp / V_BLP;
      vsab = vsa;
      cbl = C_BL;
      cblb = C_BLB;
      if (on_bl) begin
        vbl = v_share(vsn, C_BL, vblp);
        vblb = vblp;
        cbl = C_BL + C_S;
      end else begin
        vbl = vblp;
        vblb = v_share(vsn, C_BLB, vblp);
        cblb = C_BLB + C_S;
      end
      for (k = 0; k < PSG_N; k++) begin
        vg = psg_wave[k] * vps / V_PSG;
        i1 = i_q(vg, vsa, vbl);
        i2 = i_q(vg, vsab, vblb);
        vsa -= i1 * PSG_DT / c_sa_at(vsa, vblp);
        vsab -= i2 * PSG_DT / c_sa_at(vsab, vblp);
        vbl += i1 * PSG_DT / cbl;
        vblb += i2 * PSG_DT / cblb;
      end
      return vsa - vsab;
    end
  endfunction

  // -- VPP over one operation
  task automatic vpp_step;
    begin
      vpp_low = vpp - DVPP_OP;
      vpp = vpp - DVPP_OP + R_REC * T_OP;
      if (vpp > VPP_REG) vpp = VPP_REG;
      n_ops++;
    end
  endtask

  // -- the level that a write or restore leaves
  function automatic real v_write(input bit level);
    real v1;
    begin
      v1 = vpp - DVPP_OP - VT_A;
      if (v1 > VDD) v1 = VDD;
      return level ? v1 : 0.0;
    end
  endfunction

  // -- a write of data d to row r: the cells on BLB hold the complement (the column write
  //    pulls BL low for a 0 and BLB low for a 1)
  task automatic write(input integer r, input bit d);
    bit on_bl;
    begin
      on_bl = (r % 2 == 0);
      v_sn[r] = v_write(on_bl ? d : !d);
      vpp_step();
    end
  endtask

  // -- the transfer depends on the stored level and the line alone (the rails are the block
  //    runs' settled levels after the wake's table): each line keeps its last few results
  real kept_vsn [0:1][0:3];
  real kept_dv [0:1][0:3];
  integer kept_n [0:1];
  function automatic real transfer_kept(input real vsn, input bit on_bl);
    integer k;
    real dv;
    begin
      if (n_ops < RAIL_N) return transfer(vsn, on_bl, n_ops);
      for (k = 0; k < kept_n[on_bl]; k++)
        if (kept_vsn[on_bl][k] == vsn) return kept_dv[on_bl][k];
      dv = transfer(vsn, on_bl, n_ops);
      k = kept_n[on_bl] % 4;
      kept_vsn[on_bl][k] = vsn;
      kept_dv[on_bl][k] = dv;
      if (kept_n[on_bl] < 4) kept_n[on_bl] = kept_n[on_bl] + 1;
      return dv;
    end
  endfunction

  // -- a read of row r with latch offset vos: the data read, V_SA - V_/SA, and the restore.
  //    DOUT is high when the BL side is high, which is a 1 on either line (a BLB cell holds
  //    the complement)
  task automatic read(input integer r, input real vos, output bit d, output real dvsa);
    bit on_bl, dout;
    begin
      on_bl = (r % 2 == 0);
      dvsa = transfer_kept(v_sn[r], on_bl);
      dout = (dvsa > vos);
      d = dout;
      v_sn[r] = v_write(on_bl ? dout : !dout);
      vpp_step();
    end
  endtask

  task automatic load_tables;
    integer fd, k, n;
    real x;
    begin
      fd = $fopen(Q_FILE, "r");
      if (fd == 0) begin
        $display("column: cannot open %s", Q_FILE);
        $fatal(1);
      end
      for (k = 0; k < Q_NS * Q_NG * Q_ND; k++) begin
        n = $fscanf(fd, "%f", x);
        if (n != 1) begin
          $display("column: %s ends at %0d values", Q_FILE, k);
          $fatal(1);
        end
        iq_tab[k] = x;
      end
      $fclose(fd);
      fd = $fopen(PSG_FILE, "r");
      if (fd == 0) begin
        $display("column: cannot open %s", PSG_FILE);
        $fatal(1);
      end
      for (k = 0; k < PSG_N; k++) begin
        n = $fscanf(fd, "%f", x);
        if (n != 1) begin
          $display("column: %s ends at %0d values", PSG_FILE, k);
          $fatal(1);
        end
        psg_wave[k] = x;
      end
      $fclose(fd);
      fd = $fopen(RAIL_FILE, "r");
      if (fd == 0) begin
        $display("column: cannot open %s", RAIL_FILE);
        $fatal(1);
      end
      for (k = 0; k < RAIL_N; k++) begin
        n = $fscanf(fd, "%f %f", rail_vpsg[k], rail_vblp[k]);
        if (n != 2) begin
          $display("column: %s ends at %0d rows", RAIL_FILE, k);
          $fatal(1);
        end
      end
      $fclose(fd);
    end
  endtask

  initial begin
    integer r;
    load_tables();
    vpp = VPP_REG;
    n_ops = 0;
    for (r = 0; r < ROWS; r++) v_sn[r] = 0.0;
    kept_n[0] = 0;
    kept_n[1] = 0;
  end
endmodule
