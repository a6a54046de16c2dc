// Reference model of the conversion frame and the merge, written from the frame table.
`timescale 1ns/1ps
module frame_model (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        fcmp,
  input  logic        bcmp,
  output logic [10:0] f_up, f_dn, f_upb, f_dnb, f_mid,     // e0..e6, g4, g2, g1, r2
  output logic [4:0]  b_up, b_dn, b_upb, b_dnb, b_mid,     // b8, b4, b2, b1, bh
  output logic [2:0]  k_fe, k_sh, k_shb, k_be,             // k2, k1a, k1b
  output logic        trk, topb, fmid_d, fen, preb, intg, ben, dvalid,
  output logic [10:0] dout
);

  // STATE
  int cycle;                 // -1 in reset, then 0 to 19
  int conversion;            // since reset
  int fe_decision [1:7];     // +1 input above the estimate, -1 below, 0 not yet
  int be_decision [1:5];
  int code;                  // merged, before saturation
  int faults;                // unknown comparator at a sampling edge

  // Step of each FE group in a conversion: elements n to n+3 take step 1, n+4 and n+5 step 2,
  // n+6 step 3, then g4, g2, r2 and g1.
  function automatic int group_step(input int group, input int conversion_index);
    int slot;
    case (group)
      7:  return 4;
      8:  return 5;
      10: return 6;
      9:  return 7;
      default: begin
        slot = ((group - conversion_index) % 7 + 7) % 7;
        return slot < 4 ? 1 : slot < 6 ? 2 : 3;
      end
    endcase
  endfunction

  function automatic int decision_of(input logic comparator);
    if ($isunknown(comparator)) begin
      faults++;
      $display("FAIL t=%0.3f ns frame model: comparator unknown at its sampling edge", $realtime);
      return 0;
    end
    return comparator ? -1 : 1;
  endfunction

  function automatic int fe_weight(input int step);
    case (step)
      1: return 32;
      2: return 16;
      3: return 8;
      4: return 4;
      5, 6: return 2;
      default: return 1;
    endcase
  endfunction

  function automatic int merge();
    int sum;
    sum = 0;
    for (int step = 1; step <= 7; step++)
      sum += 16 * fe_decision[step] * fe_weight(step);
    for (int step = 1; step <= 5; step++)
      sum += be_decision[step] * (32 >> step);
    return sum;
  endfunction

  function automatic logic [10:0] saturate(input int value);
    if (value > 1023) return 11'h3ff;
    if (value < -1024) return 11'h400;
    return 11'(value);
  endfunction

  // OUTPUTS OF A CYCLE
  task automatic drive;
    int step;
    logic [2:0] active;
    if (cycle < 0) begin
      {trk, topb, fen, preb, intg, ben, dvalid} = '0;
      fmid_d = 1'b1;
      f_up = '0;
      f_dn = '0;
      f_mid = '1;
      k_fe = '0;
      k_sh = '0;
      k_be = '1;
      b_up = '0;
      b_dn = '0;
      b_mid = '1;
    end else begin
      trk    = cycle <= 2;
      topb   = cycle >= 2;
      fmid_d = cycle >= 3;
      fen    = cycle >= 3 && cycle <= 9;
      preb   = !(cycle == 1 || cycle == 11 || cycle == 12);
      intg   = cycle == 12;
      ben    = cycle >= 13 && cycle <= 17;
      dvalid = cycle == 19 && conversion >= 2;

      // K2 always, K1a in even conversions, K1b in odd ones
      active = {conversion % 2 == 1, conversion % 2 == 0, 1'b1};
      for (int pair = 0; pair < 3; pair++) begin
        k_fe[pair] = active[pair] && cycle <= 10;
        k_sh[pair] = active[pair] && cycle >= 3 && cycle <= 10;
        k_be[pair] = active[pair] && cycle >= 11;
      end

      for (int group = 0; group < 11; group++) begin
        step = group_step(group, conversion);
        f_up[group] = 1'b0;
        f_dn[group] = 1'b0;
        if (cycle <= 2)
          f_mid[group] = group == 10;
        else if (cycle < 3 + step)
          f_mid[group] = 1'b1;
        else begin
          f_mid[group] = 1'b0;
          f_up[group] = fe_decision[step] > 0;
          f_dn[group] = fe_decision[step] < 0;
        end
      end

      // BE groups hold their decisions until k1 of the next conversion
      for (int step = 1; step <= 5; step++) begin
        if (cycle >= 1 && cycle < 13 + step || be_decision[step] == 0) begin
          b_up[step - 1] = 1'b0;
          b_dn[step - 1] = 1'b0;
          b_mid[step - 1] = 1'b1;
        end else begin
          b_up[step - 1] = be_decision[step] > 0;
          b_dn[step - 1] = be_decision[step] < 0;
          b_mid[step - 1] = 1'b0;
        end
      end
    end
    f_upb = ~f_up;
    f_dnb = ~f_dn;
    k_shb = ~k_sh;
    b_upb = ~b_up;
    b_dnb = ~b_dn;
  endtask

  task automatic enter_reset;
    cycle = -1;
    conversion = 0;
    foreach (fe_decision[step]) fe_decision[step] = 0;
    foreach (be_decision[step]) be_decision[step] = 0;
    code = 0;
    dout = '0;
    drive();
  endtask

  // EDGES
  always @(negedge rst_n) enter_reset();

  always @(posedge clk) if (rst_n) begin
    if (cycle == 19)
      conversion++;
    cycle = cycle == 19 || cycle < 0 ? 0 : cycle + 1;

    if (cycle == 0)
      foreach (fe_decision[step]) fe_decision[step] = 0;
    if (cycle == 1)
      foreach (be_decision[step]) be_decision[step] = 0;
    if (cycle >= 4 && cycle <= 10)
      fe_decision[cycle - 3] = decision_of(fcmp);
    if (cycle >= 14 && cycle <= 18)
      be_decision[cycle - 13] = decision_of(bcmp);
    if (cycle == 19) begin
      code = merge();
      dout = saturate(code);
    end
    drive();
  end

  initial begin
    faults = 0;
    cycle = -1;
    conversion = 0;
    foreach (fe_decision[step]) fe_decision[step] = 0;
    foreach (be_decision[step]) be_decision[step] = 0;
    code = 0;
    dout = 'x;
    {trk, topb, fmid_d, fen, preb, intg, ben, dvalid} = 'x;
    {f_up, f_dn, f_upb, f_dnb, f_mid, b_up, b_dn, b_upb, b_dnb, b_mid} = 'x;
    {k_fe, k_sh, k_shb, k_be} = 'x;
  end

endmodule
