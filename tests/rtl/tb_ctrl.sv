// Smoke test of ctrl against the ideal analog path at a few DC inputs.
`timescale 1ns/1ps
module tb_ctrl;

  localparam real LSB       = 2.4 / 1024.0;
  localparam real HALF_LSB  = LSB / 2.0;
  localparam int  CONVERSIONS = 24;
  localparam int  FIRST_MEAN  = 8;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic fcmp, bcmp;

  logic trk, topb;
  logic fup_e0, fdn_e0, fupb_e0, fdnb_e0, fmid_e0;
  logic fup_e1, fdn_e1, fupb_e1, fdnb_e1, fmid_e1;
  logic fup_e2, fdn_e2, fupb_e2, fdnb_e2, fmid_e2;
  logic fup_e3, fdn_e3, fupb_e3, fdnb_e3, fmid_e3;
  logic fup_e4, fdn_e4, fupb_e4, fdnb_e4, fmid_e4;
  logic fup_e5, fdn_e5, fupb_e5, fdnb_e5, fmid_e5;
  logic fup_e6, fdn_e6, fupb_e6, fdnb_e6, fmid_e6;
  logic fup_g4, fdn_g4, fupb_g4, fdnb_g4, fmid_g4;
  logic fup_g2, fdn_g2, fupb_g2, fdnb_g2, fmid_g2;
  logic fup_g1, fdn_g1, fupb_g1, fdnb_g1, fmid_g1;
  logic fup_r2, fdn_r2, fupb_r2, fdnb_r2, fmid_r2;
  logic fmid_d, fen;
  logic kfe_k2, ksh_k2, kshb_k2, kbe_k2;
  logic kfe_k1a, ksh_k1a, kshb_k1a, kbe_k1a;
  logic kfe_k1b, ksh_k1b, kshb_k1b, kbe_k1b;
  logic preb, intg;
  logic bup_b8, bdn_b8, bupb_b8, bdnb_b8, bmid_b8;
  logic bup_b4, bdn_b4, bupb_b4, bdnb_b4, bmid_b4;
  logic bup_b2, bdn_b2, bupb_b2, bdnb_b2, bmid_b2;
  logic bup_b1, bdn_b1, bupb_b1, bdnb_b1, bmid_b1;
  logic bup_bh, bdn_bh, bupb_bh, bdnb_bh, bmid_bh;
  logic ben;
  logic [10:0] dout;
  logic dvalid;

  ctrl dut (.*);

  // GROUP VECTORS
  wire [10:0] f_up   = {fup_r2, fup_g1, fup_g2, fup_g4, fup_e6, fup_e5, fup_e4, fup_e3, fup_e2, fup_e1, fup_e0};
  wire [10:0] f_dn   = {fdn_r2, fdn_g1, fdn_g2, fdn_g4, fdn_e6, fdn_e5, fdn_e4, fdn_e3, fdn_e2, fdn_e1, fdn_e0};
  wire [10:0] f_upb  = {fupb_r2, fupb_g1, fupb_g2, fupb_g4, fupb_e6, fupb_e5, fupb_e4, fupb_e3, fupb_e2, fupb_e1, fupb_e0};
  wire [10:0] f_dnb  = {fdnb_r2, fdnb_g1, fdnb_g2, fdnb_g4, fdnb_e6, fdnb_e5, fdnb_e4, fdnb_e3, fdnb_e2, fdnb_e1, fdnb_e0};
  wire [10:0] f_mid  = {fmid_r2, fmid_g1, fmid_g2, fmid_g4, fmid_e6, fmid_e5, fmid_e4, fmid_e3, fmid_e2, fmid_e1, fmid_e0};
  wire [2:0]  k_fe   = {kfe_k1b, kfe_k1a, kfe_k2};
  wire [2:0]  k_sh   = {ksh_k1b, ksh_k1a, ksh_k2};
  wire [2:0]  k_shb  = {kshb_k1b, kshb_k1a, kshb_k2};
  wire [2:0]  k_be   = {kbe_k1b, kbe_k1a, kbe_k2};
  wire [4:0]  b_up   = {bup_bh, bup_b1, bup_b2, bup_b4, bup_b8};
  wire [4:0]  b_dn   = {bdn_bh, bdn_b1, bdn_b2, bdn_b4, bdn_b8};
  wire [4:0]  b_upb  = {bupb_bh, bupb_b1, bupb_b2, bupb_b4, bupb_b8};
  wire [4:0]  b_dnb  = {bdnb_bh, bdnb_b1, bdnb_b2, bdnb_b4, bdnb_b8};
  wire [4:0]  b_mid  = {bmid_bh, bmid_b1, bmid_b2, bmid_b4, bmid_b8};

  wire [110:0] everything = {trk, topb, f_up, f_dn, f_upb, f_dnb, f_mid, fmid_d, fen, k_fe,
                             k_sh, k_shb, k_be, preb, intg, b_up, b_dn, b_upb, b_dnb, b_mid, ben,
                             dout, dvalid};

  analog_path path (.*);

  always #5 clk = ~clk;

  // BOOKKEEPING
  int checks = 0;
  int failures = 0;
  int cycle = -1;          // -1 while in reset
  int conversion = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 40)
        $display("FAIL t=%0.3f ns conversion %0d cycle %0d: %s", $realtime, conversion, cycle, what);
    end
  endtask

  function automatic int fe_step(input int group, input int rotation);
    int slot;
    if (group == 7) return 4;
    if (group == 8) return 5;
    if (group == 9) return 7;
    if (group == 10) return 6;
    slot = (group - rotation + 7) % 7;
    if (slot <= 3) return 1;
    if (slot <= 5) return 2;
    return 3;
  endfunction

  // EVERY EDGE
  // Unknowns, group exclusivity and inverse outputs are checked after both edges.
  always @(clk) begin
    #0.2;
    begin
      check(!$isunknown(everything), $sformatf("unknown output %b", everything));
      check(f_upb === ~f_up && f_dnb === ~f_dn, "FE inverse outputs");
      check(b_upb === ~b_up && b_dnb === ~b_dn, "BE inverse outputs");
      check((f_up & f_dn) == 0 && (f_mid & (f_up | f_dn)) == 0, "FE group in two states");
      check(!(trk && ((f_up | f_dn | f_mid) & 11'h3ff) != 0), "FE input switch with a reference");
      check(!(trk && fmid_d), "dummy on the input and VCM");
      check((b_up & b_dn) == 0 && (b_mid & (b_up | b_dn)) == 0, "BE group in two states");
      check((k_fe & k_be) == 0, "pair enabled on both top plates");
    end
  end

  // SCHEDULE
  logic [10:0] f_held_up;
  logic [4:0]  b_held_up;
  logic [10:0] dout_last;

  task automatic check_reset_state;
    check(!trk && !topb && fmid_d && !fen && !preb && !intg && !ben && !dvalid,
          "reset control levels");
    check(f_up == 0 && f_dn == 0 && f_mid == 11'h7ff, "reset FE groups idle at VCM");
    check(k_fe == 0 && k_sh == 0 && k_shb == 3'b111 && k_be == 3'b111,
          "reset pairs on the BE top plates");
    check(b_up == 0 && b_dn == 0 && b_mid == 5'b11111, "reset BE groups at VCM");
    check(dout == 0, "reset DOUT");
  endtask

  task automatic check_schedule;
    int c, rotation, step;
    logic [2:0] active;
    c = cycle;
    rotation = conversion % 7;
    active = {conversion % 2 == 1, conversion % 2 == 0, 1'b1};

    check(trk == (c <= 2), "trk");
    check(topb == (c >= 2), "topb");
    check(fmid_d == (c >= 3), "fmid_d");
    check(fen == (c >= 3 && c <= 9), "fen");
    check(preb == (c != 1 && c != 11 && c != 12), "preb");
    check(intg == (c == 12), "intg");
    check(ben == (c >= 13 && c <= 17), "ben");
    check(dvalid == (c == 19 && conversion >= 2), "dvalid");

    for (int pair = 0; pair < 3; pair++) begin
      check(k_fe[pair] == (active[pair] && c <= 10), $sformatf("kfe of pair %0d", pair));
      check(k_sh[pair] == (active[pair] && c >= 3 && c <= 10), $sformatf("ksh of pair %0d", pair));
      check(k_shb[pair] == !k_sh[pair], $sformatf("kshb of pair %0d", pair));
      check(k_be[pair] == (active[pair] && c >= 11), $sformatf("kbe of pair %0d", pair));
    end

    for (int group = 0; group < 11; group++) begin
      step = fe_step(group, rotation);
      if (c <= 2)
        check(!f_up[group] && !f_dn[group] && f_mid[group] == (group == 10),
              $sformatf("FE group %0d while tracking", group));
      else if (c < 3 + step)
        check(!f_up[group] && !f_dn[group] && f_mid[group], $sformatf("FE group %0d at VCM", group));
      else begin
        check(f_up[group] != f_dn[group] && !f_mid[group], $sformatf("FE group %0d decided", group));
        if (c == 3 + step)
          f_held_up[group] = f_up[group];
        else
          check(f_up[group] == f_held_up[group], $sformatf("FE group %0d held", group));
      end
    end

    for (int step = 0; step < 5; step++) begin
      if (c >= 1 && c < 14 + step || conversion == 0 && c == 0)
        check(!b_up[step] && !b_dn[step] && b_mid[step], $sformatf("BE group %0d at VCM", step));
      else begin
        check(b_up[step] != b_dn[step] && !b_mid[step], $sformatf("BE group %0d decided", step));
        if (c == 14 + step)
          b_held_up[step] = b_up[step];
        else
          check(b_up[step] == b_held_up[step], $sformatf("BE group %0d held", step));
      end
    end

    if (c != 19)
      check(dout == dout_last, "DOUT changed outside cycle 19");
    dout_last = dout;
  endtask

  // CASES
  real errors [$];
  int  case_failures;

  task automatic run_case(input real vin, input real offset, input bit saturates);
    real error_now, error_1, error_2, expected, code_value, mean, error_lsb;
    int  failures_before, codes;
    failures_before = failures;

    // Reset lands at an arbitrary point of a conversion.
    #3.3;
    rst_n = 1'b0;
    #0.1;
    cycle = -1;
    check_reset_state();
    path.vin = vin;
    path.fe_offset = offset;
    repeat (3) begin
      @(posedge clk);
      #0.2;
      check_reset_state();
    end
    dout_last = '0;
    @(negedge clk);
    rst_n = 1'b1;

    error_1 = 0.0;
    error_2 = 0.0;
    mean = 0.0;
    codes = 0;
    for (conversion = 0; conversion < CONVERSIONS; conversion++)
      for (int c = 0; c < 20; c++) begin
        @(posedge clk);
        #0.2;
        cycle = c;
        check_schedule();
        if (c == 19) begin
          code_value = real'($signed(dout)) * HALF_LSB;
          error_now = -path.vb / 4.0;
          expected = vin + 2.0 * error_1 - error_2 - error_now;
          check(error_now <= HALF_LSB + 1e-9 && error_now >= -HALF_LSB - 1e-9,
                $sformatf("held error %0.3f mV beyond half an LSB", error_now * 1e3));
          if (expected < 1023.5 * HALF_LSB && expected > -1024.5 * HALF_LSB) begin
            check(code_value - expected < 1e-9 && expected - code_value < 1e-9,
                  $sformatf("DOUT %0d against %0.4f half LSB from the model", $signed(dout),
                            expected / HALF_LSB));
            check(dout[0], "DOUT[0] does not carry the half LSB");
          end else
            check(dout == (expected > 0.0 ? 11'h3ff : 11'h400),
                  $sformatf("DOUT %0d not saturated", $signed(dout)));
          if (conversion >= FIRST_MEAN) begin
            mean += code_value;
            codes++;
          end
          error_2 = error_1;
          error_1 = error_now;
        end
      end
    conversion = CONVERSIONS;
    mean /= codes;
    error_lsb = (mean - vin) / LSB;
    if (!saturates)
      check(error_lsb <= 0.5 && error_lsb >= -0.5,
            $sformatf("mean error %0.3f LSB at %0.4f V", error_lsb, vin));
    check(path.faults == 0, "analog path faults");
    $display("CASE vin=%0.4f offset_mv=%0.1f mean_v=%0.6f error_lsb=%0.4f failures=%0d",
             vin, offset * 1e3, mean, error_lsb, failures - failures_before);

    // a few cycles into the next conversion before the next reset
    repeat (7) @(posedge clk);
  endtask

  initial begin
    f_held_up = '0;
    b_held_up = '0;
    dout_last = '0;
    run_case(-1.05, 0.0, 1'b0);
    run_case(0.013, 0.0, 1'b0);
    run_case(0.77, 0.0, 1'b0);
    run_case(0.0, 0.0, 1'b0);
    run_case(0.013, 8e-3, 1'b0);
    run_case(-0.4, -8e-3, 1'b0);
    run_case(1.21, 0.0, 1'b1);
    run_case(-1.21, 0.0, 1'b1);
    $display("tb_ctrl: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
