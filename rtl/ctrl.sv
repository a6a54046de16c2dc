// Conversion control of the Tinshade noise-shaping SAR ADC.
`timescale 1ns/1ps
module ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        fcmp,          // TP > TN, d = -1
  input  logic        bcmp,          // BP > BN, d = -1

  output logic        trk, topb,
  output logic        fup_e0, fdn_e0, fupb_e0, fdnb_e0, fmid_e0,
  output logic        fup_e1, fdn_e1, fupb_e1, fdnb_e1, fmid_e1,
  output logic        fup_e2, fdn_e2, fupb_e2, fdnb_e2, fmid_e2,
  output logic        fup_e3, fdn_e3, fupb_e3, fdnb_e3, fmid_e3,
  output logic        fup_e4, fdn_e4, fupb_e4, fdnb_e4, fmid_e4,
  output logic        fup_e5, fdn_e5, fupb_e5, fdnb_e5, fmid_e5,
  output logic        fup_e6, fdn_e6, fupb_e6, fdnb_e6, fmid_e6,
  output logic        fup_g4, fdn_g4, fupb_g4, fdnb_g4, fmid_g4,
  output logic        fup_g2, fdn_g2, fupb_g2, fdnb_g2, fmid_g2,
  output logic        fup_g1, fdn_g1, fupb_g1, fdnb_g1, fmid_g1,
  output logic        fup_r2, fdn_r2, fupb_r2, fdnb_r2, fmid_r2,
  output logic        fmid_d, fen,
  output logic        kfe_k2, ksh_k2, kshb_k2, kbe_k2,
  output logic        kfe_k1a, ksh_k1a, kshb_k1a, kbe_k1a,
  output logic        kfe_k1b, ksh_k1b, kshb_k1b, kbe_k1b,
  output logic        preb, intg,
  output logic        bup_b8, bdn_b8, bupb_b8, bdnb_b8, bmid_b8,
  output logic        bup_b4, bdn_b4, bupb_b4, bdnb_b4, bmid_b4,
  output logic        bup_b2, bdn_b2, bupb_b2, bdnb_b2, bmid_b2,
  output logic        bup_b1, bdn_b1, bupb_b1, bdnb_b1, bmid_b1,
  output logic        bup_bh, bdn_bh, bupb_bh, bdnb_bh, bmid_bh,
  output logic        ben,
  output logic [10:0] dout,
  output logic        dvalid
);

  // GROUPS
  localparam int FE_GROUPS = 11;     // e0..e6, g4, g2, g1, r2
  localparam int BE_GROUPS = 5;      // b8, b4, b2, b1, bh
  localparam int PAIRS     = 3;      // k2, k1a, k1b
  localparam logic [FE_GROUPS-1:0] R2_ONLY = 11'b100_0000_0000;

  function automatic logic [2:0] fe_step(input int group, input logic [2:0] rotation);
    logic [3:0] slot;
    case (group)
      7:       return 3'd4;
      8:       return 3'd5;
      9:       return 3'd7;
      10:      return 3'd6;
      default: begin
        slot = 4'(group) + 4'd7 - {1'b0, rotation};
        if (slot >= 4'd7)
          slot = slot - 4'd7;
        return slot < 4'd4 ? 3'd1 : slot < 4'd6 ? 3'd2 : 3'd3;
      end
    endcase
  endfunction

  // STATE
  logic [4:0] cycle;
  logic [2:0] rotation;                // first element of step 1 in this conversion
  logic       k1b_active;              // K1b injects and stores in this conversion
  logic [1:0] conversions;             // since reset, saturating at 3

  logic [FE_GROUPS-1:0] f_up, f_dn, f_upb, f_dnb, f_mid;
  logic [BE_GROUPS-1:0] b_up, b_dn, b_upb, b_dnb, b_mid;
  logic [PAIRS-1:0]     k_fe, k_sh, k_shb, k_be;

  // NEXT CYCLE
  logic       wrap;
  logic [4:0] next;
  logic [2:0] next_rotation;
  logic       next_k1b;
  logic [PAIRS-1:0] active;

  assign wrap          = cycle == 5'd19;
  assign next          = wrap ? 5'd0 : cycle + 5'd1;
  assign next_rotation = !wrap ? rotation : rotation == 3'd6 ? 3'd0 : rotation + 3'd1;
  assign next_k1b      = wrap ? ~k1b_active : k1b_active;
  assign active        = {next_k1b, ~next_k1b, 1'b1};

  // FRONT-END SEARCH
  // f_take marks the groups that take fcmp at the coming edge. It is registered a cycle ahead,
  // so a decision reaches its flip-flops through one multiplexer within the 2.5 ns input budget.
  logic [FE_GROUPS-1:0] f_up_next, f_dn_next, f_mid_next;
  logic [FE_GROUPS-1:0] f_take, f_take_next;

  always_comb
    for (int group = 0; group < FE_GROUPS; group++)
      f_take_next[group] = next >= 5'd3 && next <= 5'd9 && {2'b00, fe_step(group, rotation)} == next - 5'd2;

  always_comb begin
    f_up_next  = f_up;
    f_dn_next  = f_dn;
    f_mid_next = f_mid;
    if (next == 5'd0) begin
      f_up_next  = '0;
      f_dn_next  = '0;
      f_mid_next = R2_ONLY;
    end else if (next == 5'd3) begin
      f_mid_next = '1;
    end else begin
      for (int group = 0; group < FE_GROUPS; group++)
        if (f_take[group]) begin
          f_up_next[group]  = ~fcmp;
          f_dn_next[group]  = fcmp;
          f_mid_next[group] = 1'b0;
        end
    end
  end

  // BACK-END SEARCH
  logic [BE_GROUPS-1:0] b_up_next, b_dn_next, b_mid_next;
  logic [BE_GROUPS-1:0] b_take, b_take_next;

  always_comb
    for (int step = 0; step < BE_GROUPS; step++)
      b_take_next[step] = next == 5'd13 + 5'(step);

  always_comb begin
    b_up_next  = b_up;
    b_dn_next  = b_dn;
    b_mid_next = b_mid;
    if (next == 5'd1) begin
      b_up_next  = '0;
      b_dn_next  = '0;
      b_mid_next = '1;
    end else begin
      for (int step = 0; step < BE_GROUPS; step++)
        if (b_take[step]) begin
          b_up_next[step]  = ~bcmp;
          b_dn_next[step]  = bcmp;
          b_mid_next[step] = 1'b0;
        end
    end
  end

  // MERGE
  // With every group decided, sum(d w) = 2 U - 65 over the FE units that went up (U) and
  // sum(b v) = 2 B - 31 over the BE decisions read as a binary number (B), so the code is
  // 32 U + 2 B - 1071. U is registered at k11, because one cycle from the FE groups through
  // the whole merge was 16 ns at ss_n40C_1v60.
  logic [6:0]         fe_units_up, fe_units_up_next;
  logic [4:0]         be_up;
  logic signed [12:0] code;
  logic        [10:0] code_saturated;

  assign fe_units_up_next = 7'(8 * $countones(f_up[6:0])) + 7'(4 * f_up[7]) + 7'(2 * f_up[8])
                            + 7'(f_up[9]) + 7'(2 * f_up[10]);
  assign be_up = {b_up[0], b_up[1], b_up[2], b_up[3], b_up[4]};
  assign code  = 13'sd32 * $signed({6'b0, fe_units_up}) + $signed({7'b0, be_up, 1'b0}) - 13'sd1071;

  assign code_saturated = code > 13'sd1023  ? 11'h3ff :
                          code < -13'sd1024 ? 11'h400 : code[10:0];

  // REGISTERS
  // Reset stands for cycle 19 of a conversion before conversion 0, so the first rising edge
  // after reset starts conversion 0 with rotation 0 and K1a active.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle       <= 5'd19;
      rotation    <= 3'd6;
      k1b_active  <= 1'b1;
      conversions <= 2'd0;
      trk         <= 1'b0;
      topb        <= 1'b0;
      f_take      <= '0;
      b_take      <= '0;
      f_up        <= '0;
      f_dn        <= '0;
      f_upb       <= '1;
      f_dnb       <= '1;
      f_mid       <= '1;
      fmid_d      <= 1'b1;
      fen         <= 1'b0;
      k_fe        <= '0;
      k_sh        <= '0;
      k_shb       <= '1;
      k_be        <= '1;
      preb        <= 1'b0;
      intg        <= 1'b0;
      b_up        <= '0;
      b_dn        <= '0;
      b_upb       <= '1;
      b_dnb       <= '1;
      b_mid       <= '1;
      ben         <= 1'b0;
      fe_units_up <= '0;
      dout        <= '0;
      dvalid      <= 1'b0;
    end else begin
      cycle      <= next;
      rotation   <= next_rotation;
      k1b_active <= next_k1b;
      if (wrap && conversions != 2'd3)
        conversions <= conversions + 2'd1;

      trk    <= next <= 5'd2;
      topb   <= next >= 5'd2;
      f_take <= f_take_next;
      b_take <= b_take_next;
      f_up   <= f_up_next;
      f_dn   <= f_dn_next;
      f_upb  <= ~f_up_next;
      f_dnb  <= ~f_dn_next;
      f_mid  <= f_mid_next;
      fmid_d <= next >= 5'd3;
      fen    <= next >= 5'd3 && next <= 5'd9;

      // A pair joins at the falling edge after k_fe or k_be rises, through a latch of the enable
      // and CLK inside fe_switch and be_cdac, and leaves when the enable falls.
      for (int pair = 0; pair < PAIRS; pair++) begin
        k_fe[pair]   <= active[pair] && next <= 5'd10;
        k_sh[pair]   <= active[pair] && next >= 5'd3 && next <= 5'd10;
        k_shb[pair]  <= !(active[pair] && next >= 5'd3 && next <= 5'd10);
        k_be[pair]   <= active[pair] && next >= 5'd11;
      end

      // The BE top plates are also precharged in cycle 1, with the BE groups back at VCM, while
      // the top-plate switches hold the FE top plates. Resetting them in cycle 11 instead stepped
      // BP and BN by the held error while the FE held its residue, and the integrator's input
      // devices fed that step back onto TP and TN. preb stays low through the window, and integ
      // ends its precharge at the rise of intg, so one output sets the end of the precharge and
      // the start of the window.
      preb  <= next != 5'd1 && next != 5'd11 && next != 5'd12;
      intg  <= next == 5'd12;
      b_up  <= b_up_next;
      b_dn  <= b_dn_next;
      b_upb <= ~b_up_next;
      b_dnb <= ~b_dn_next;
      b_mid <= b_mid_next;
      ben   <= next >= 5'd13 && next <= 5'd17;

      if (next == 5'd11)
        fe_units_up <= fe_units_up_next;
      if (next == 5'd19)
        dout <= code_saturated;
      dvalid <= next == 5'd19 && conversions == 2'd3;
    end
  end

  // PORTS
  assign {fup_r2, fup_g1, fup_g2, fup_g4, fup_e6, fup_e5, fup_e4, fup_e3, fup_e2, fup_e1, fup_e0} = f_up;
  assign {fdn_r2, fdn_g1, fdn_g2, fdn_g4, fdn_e6, fdn_e5, fdn_e4, fdn_e3, fdn_e2, fdn_e1, fdn_e0} = f_dn;
  assign {fupb_r2, fupb_g1, fupb_g2, fupb_g4, fupb_e6, fupb_e5, fupb_e4, fupb_e3, fupb_e2, fupb_e1,
          fupb_e0} = f_upb;
  assign {fdnb_r2, fdnb_g1, fdnb_g2, fdnb_g4, fdnb_e6, fdnb_e5, fdnb_e4, fdnb_e3, fdnb_e2, fdnb_e1,
          fdnb_e0} = f_dnb;
  assign {fmid_r2, fmid_g1, fmid_g2, fmid_g4, fmid_e6, fmid_e5, fmid_e4, fmid_e3, fmid_e2, fmid_e1,
          fmid_e0} = f_mid;

  assign {kfe_k1b, kfe_k1a, kfe_k2}       = k_fe;
  assign {ksh_k1b, ksh_k1a, ksh_k2}       = k_sh;
  assign {kshb_k1b, kshb_k1a, kshb_k2}    = k_shb;
  assign {kbe_k1b, kbe_k1a, kbe_k2}       = k_be;

  assign {bup_bh, bup_b1, bup_b2, bup_b4, bup_b8}      = b_up;
  assign {bdn_bh, bdn_b1, bdn_b2, bdn_b4, bdn_b8}      = b_dn;
  assign {bupb_bh, bupb_b1, bupb_b2, bupb_b4, bupb_b8} = b_upb;
  assign {bdnb_bh, bdnb_b1, bdnb_b2, bdnb_b4, bdnb_b8} = b_dnb;
  assign {bmid_bh, bmid_b1, bmid_b2, bmid_b4, bmid_b8} = b_mid;

endmodule
