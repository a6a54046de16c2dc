// Self-checking bench of ctrl against the frame model and the ideal analog path.
`timescale 1ns/1ps
module tb_rtl;

  localparam real LSB         = 2.4 / 1024.0;
  localparam real HALF_LSB    = LSB / 2.0;
  localparam real UNIT        = 1.2 / 64.0;
  localparam real ALPHA       = 64.0 / 120.0;
  localparam int  CONVERSIONS = 24;
  localparam int  FIRST_MEAN  = 8;
  localparam int  SEGMENTS    = 60;
  localparam int  SHOWN       = 40;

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
  wire [10:0] f_up  = {fup_r2, fup_g1, fup_g2, fup_g4, fup_e6, fup_e5, fup_e4, fup_e3, fup_e2, fup_e1, fup_e0};
  wire [10:0] f_dn  = {fdn_r2, fdn_g1, fdn_g2, fdn_g4, fdn_e6, fdn_e5, fdn_e4, fdn_e3, fdn_e2, fdn_e1, fdn_e0};
  wire [10:0] f_upb = {fupb_r2, fupb_g1, fupb_g2, fupb_g4, fupb_e6, fupb_e5, fupb_e4, fupb_e3, fupb_e2, fupb_e1, fupb_e0};
  wire [10:0] f_dnb = {fdnb_r2, fdnb_g1, fdnb_g2, fdnb_g4, fdnb_e6, fdnb_e5, fdnb_e4, fdnb_e3, fdnb_e2, fdnb_e1, fdnb_e0};
  wire [10:0] f_mid = {fmid_r2, fmid_g1, fmid_g2, fmid_g4, fmid_e6, fmid_e5, fmid_e4, fmid_e3, fmid_e2, fmid_e1, fmid_e0};
  wire [2:0]  k_fe  = {kfe_k1b, kfe_k1a, kfe_k2};
  wire [2:0]  k_sh  = {ksh_k1b, ksh_k1a, ksh_k2};
  wire [2:0]  k_shb = {kshb_k1b, kshb_k1a, kshb_k2};
  wire [2:0]  k_be  = {kbe_k1b, kbe_k1a, kbe_k2};
  wire [4:0]  b_up  = {bup_bh, bup_b1, bup_b2, bup_b4, bup_b8};
  wire [4:0]  b_dn  = {bdn_bh, bdn_b1, bdn_b2, bdn_b4, bdn_b8};
  wire [4:0]  b_upb = {bupb_bh, bupb_b1, bupb_b2, bupb_b4, bupb_b8};
  wire [4:0]  b_dnb = {bdnb_bh, bdnb_b1, bdnb_b2, bdnb_b4, bdnb_b8};
  wire [4:0]  b_mid = {bmid_bh, bmid_b1, bmid_b2, bmid_b4, bmid_b8};

  // MODEL AND PATH
  logic [10:0] m_f_up, m_f_dn, m_f_upb, m_f_dnb, m_f_mid;
  logic [4:0]  m_b_up, m_b_dn, m_b_upb, m_b_dnb, m_b_mid;
  logic [2:0]  m_k_fe, m_k_sh, m_k_shb, m_k_be;
  logic        m_trk, m_topb, m_fmid_d, m_fen, m_preb, m_intg, m_ben, m_dvalid;
  logic [10:0] m_dout;

  frame_model model (
    .clk, .rst_n, .fcmp, .bcmp,
    .f_up(m_f_up), .f_dn(m_f_dn), .f_upb(m_f_upb), .f_dnb(m_f_dnb), .f_mid(m_f_mid),
    .b_up(m_b_up), .b_dn(m_b_dn), .b_upb(m_b_upb), .b_dnb(m_b_dnb), .b_mid(m_b_mid),
    .k_fe(m_k_fe), .k_sh(m_k_sh), .k_shb(m_k_shb), .k_be(m_k_be),
    .trk(m_trk), .topb(m_topb), .fmid_d(m_fmid_d), .fen(m_fen), .preb(m_preb), .intg(m_intg),
    .ben(m_ben), .dvalid(m_dvalid), .dout(m_dout)
  );

  logic path_fcmp, path_bcmp;

  analog_path path (
    .clk, .trk, .topb, .f_up, .f_dn, .f_mid, .fmid_d, .fen, .k_fe, .k_sh, .k_be, .preb, .intg,
    .b_up, .b_dn, .b_mid, .ben, .fcmp(path_fcmp), .bcmp(path_bcmp)
  );

  logic closed_loop = 1'b0;
  logic free_fcmp, free_bcmp;

  assign fcmp = closed_loop ? path_fcmp : free_fcmp;
  assign bcmp = closed_loop ? path_bcmp : free_bcmp;

  always #5 clk = ~clk;

  // BOOKKEEPING
  int checks = 0;
  int failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= SHOWN)
      $display("FAIL t=%0.3f ns conversion %0d cycle %0d: %s", $realtime, model.conversion,
               model.cycle, what);
  endtask

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition)
      fail(what);
  endtask

  task automatic compare(input string name, input logic [10:0] actual, input logic [10:0] expected);
    checks++;
    if (actual !== expected)
      fail($sformatf("%s is %b, the frame gives %b", name, actual, expected));
  endtask

  // EVERY EDGE
  // Outputs change only after rising edges, so a check after the falling edge as well catches
  // an output that moves at the wrong edge.
  task automatic compare_all;
    compare("trk", trk, m_trk);
    compare("topb", topb, m_topb);
    compare("fup", f_up, m_f_up);
    compare("fdn", f_dn, m_f_dn);
    compare("fupb", f_upb, m_f_upb);
    compare("fdnb", f_dnb, m_f_dnb);
    compare("fmid", f_mid, m_f_mid);
    compare("fmid_d", fmid_d, m_fmid_d);
    compare("fen", fen, m_fen);
    compare("kfe", k_fe, m_k_fe);
    compare("ksh", k_sh, m_k_sh);
    compare("kshb", k_shb, m_k_shb);
    compare("kbe", k_be, m_k_be);
    compare("preb", preb, m_preb);
    compare("intg", intg, m_intg);
    compare("bup", b_up, m_b_up);
    compare("bdn", b_dn, m_b_dn);
    compare("bupb", b_upb, m_b_upb);
    compare("bdnb", b_dnb, m_b_dnb);
    compare("bmid", b_mid, m_b_mid);
    compare("ben", ben, m_ben);
    compare("dout", dout, m_dout);
    compare("dvalid", dvalid, m_dvalid);
  endtask

  // These hold whatever the frame model says, so a slip shared by the model and ctrl still shows.
  task automatic check_rules;
    check((f_up & f_dn) == 0 && (f_mid & (f_up | f_dn)) == 0, "FE group in two states");
    check((b_up & b_dn) == 0 && (b_mid & (b_up | b_dn)) == 0, "BE group in two states");
    check((f_up | f_dn | f_mid | (trk ? 11'h3ff : 11'h000)) == 11'h7ff, "FE group floating");
    check((b_up | b_dn | b_mid) == 5'h1f, "BE group floating");
    check(!(trk && ((f_up | f_dn | f_mid) & 11'h3ff) != 0), "FE input switch with a reference");
    check(!(trk && fmid_d), "dummy on the input and VCM");
    check((k_fe & k_be) == 0, "pair enabled on both top plates");
    check((k_sh & ~k_fe) == 0, "pair shorted away from the FE top plates");
    check(!(intg && preb), "window without preb low");
  endtask

  logic started = 1'b0;

  always @(clk) begin
    #0.2;
    if (started) begin
      compare_all();
      check_rules();
    end
  end

  // COVERAGE
  // Each bin that no conversion reaches counts as a failure.
  typedef enum int {
    ROTATION_0, ROTATION_1, ROTATION_2, ROTATION_3, ROTATION_4, ROTATION_5, ROTATION_6,
    K1A_ACTIVE, K1B_ACTIVE, R2_UP, R2_DOWN, BE_OVER_RANGE_HIGH, BE_OVER_RANGE_LOW,
    SATURATED_HIGH, SATURATED_LOW, TOP_CODE, BOTTOM_CODE, DVALID_SEEN,
    REDUNDANCY_HIGH, REDUNDANCY_LOW, RESET_IN_K1B, BINS
  } bin_t;

  int covered [BINS];
  int reset_cycle_covered [20];
  int be_sum;

  always @(posedge clk) begin
    #0.3;
    if (rst_n && model.cycle == 19) begin
      covered[model.conversion % 7]++;
      covered[model.conversion % 2 == 0 ? K1A_ACTIVE : K1B_ACTIVE]++;
      if (model.fe_decision[6] > 0) covered[R2_UP]++;
      if (model.fe_decision[6] < 0) covered[R2_DOWN]++;
      be_sum = 0;
      for (int step = 1; step <= 5; step++)
        be_sum += model.be_decision[step] * (32 >> step);
      if (be_sum > 16) covered[BE_OVER_RANGE_HIGH]++;
      if (be_sum < -16) covered[BE_OVER_RANGE_LOW]++;
      if (model.code > 1023) covered[SATURATED_HIGH]++;
      if (model.code < -1024) covered[SATURATED_LOW]++;
      if (model.code == 1023) covered[TOP_CODE]++;
      if (model.code == -1023) covered[BOTTOM_CODE]++;
      if (dvalid) covered[DVALID_SEEN]++;
    end
  end

  task automatic report_coverage;
    bin_t bin;
    for (int index = 0; index < BINS; index++) begin
      bin = bin_t'(index);
      checks++;
      if (covered[index] == 0) begin
        failures++;
        $display("MISS %s", bin.name());
      end
    end
    for (int cycle = 0; cycle < 20; cycle++) begin
      checks++;
      if (reset_cycle_covered[cycle] == 0) begin
        failures++;
        $display("MISS reset in cycle %0d", cycle);
      end
    end
  endtask

  // RESET
  // Reset lands at an arbitrary point of a conversion, and the outputs must take the reset state
  // at once, before any clock edge.
  task automatic assert_reset(input real offset_ns);
    #(offset_ns);
    if (model.cycle >= 0) begin
      reset_cycle_covered[model.cycle]++;
      if (model.conversion % 2 == 1)
        covered[RESET_IN_K1B]++;
    end
    started = 1'b1;
    rst_n = 1'b0;
    #0.1;
    compare_all();
  endtask

  task automatic release_reset(input int cycles);
    repeat (cycles) @(posedge clk);
    @(negedge clk);
    #1.3;
    rst_n = 1'b1;
  endtask

  // FREE DECISIONS
  // Each conversion takes a pattern of decisions, some random and some at the ends of the code
  // range. A decision is valid from 2.5 ns after its strobe to 0.5 ns after the next rising edge.
  integer seed = 20261220;
  logic [6:0] fe_pattern;     // bit 6 is D1, 1 for d = +1
  logic [4:0] be_pattern;     // bit 4 is B1

  task automatic choose_pattern;
    int pick;
    pick = $unsigned($random(seed)) % 14;
    fe_pattern = 7'($random(seed));
    be_pattern = 5'($random(seed));
    case (pick)
      6:  begin fe_pattern = 7'h7f; be_pattern = 5'h1f; end     // 1071, saturates
      7:  begin fe_pattern = 7'h00; be_pattern = 5'h00; end     // -1071, saturates
      8:  begin fe_pattern = 7'h7f; be_pattern = 5'd7;  end     // 1023
      9:  begin fe_pattern = 7'h7f; be_pattern = 5'd8;  end     // 1025, saturates
      10: begin fe_pattern = 7'h01; be_pattern = 5'd8;  end     // -1023
      11: begin fe_pattern = 7'h01; be_pattern = 5'd7;  end     // -1025, saturates
      12: be_pattern = 5'h1f;
      13: be_pattern = 5'h00;
      default: ;
    endcase
  endtask

  always @(posedge clk) begin
    #0.5;
    free_fcmp = 1'bx;
    free_bcmp = 1'bx;
  end

  always @(negedge clk) begin
    int cycle;
    cycle = model.cycle;
    #2.5;
    if (rst_n && cycle >= 3 && cycle <= 9)
      free_fcmp = !fe_pattern[9 - cycle];
    if (rst_n && cycle >= 13 && cycle <= 17)
      free_bcmp = !be_pattern[17 - cycle];
  end

  always @(posedge clk) begin
    #0.1;
    if (rst_n && model.cycle == 0)
      choose_pattern();
  end

  // Segment s asserts reset in cycle s mod 20 of conversion s mod 11, at a random point of the
  // cycle, so every cycle of the frame and both pair roles see a reset.
  task automatic run_free;
    int target_cycle, target_conversion;
    real offset_ns;
    closed_loop = 1'b0;
    for (int segment = 0; segment < SEGMENTS; segment++) begin
      target_cycle = segment % 20;
      target_conversion = segment % 11;
      offset_ns = 0.6 + real'($unsigned($random(seed)) % 880) / 100.0;
      wait (model.cycle == target_cycle && model.conversion == target_conversion);
      assert_reset(offset_ns);
      release_reset(1 + segment % 3);
    end
  endtask

  // CLOSED LOOP
  task automatic run_closed(input real vin, input real offset, input real strobe_error_units,
                            input bit saturates);
    real error_now, error_1, error_2, expected, code_value, mean, error_lsb;
    int  failures_before, codes, wrong_high, wrong_low;
    failures_before = failures;
    wrong_high = path.wrong_high;
    wrong_low = path.wrong_low;

    closed_loop = 1'b1;
    @(posedge clk);
    assert_reset(3.3);
    path.vin = vin;
    path.fe_offset = offset;
    for (int step = 1; step <= 7; step++)
      path.fe_strobe_error[step] = step <= 5 ? strobe_error_units * UNIT * ALPHA : 0.0;
    release_reset(3);

    error_1 = 0.0;
    error_2 = 0.0;
    mean = 0.0;
    codes = 0;
    for (int conversion = 0; conversion < CONVERSIONS; conversion++) begin
      do begin
        @(posedge clk);
        #0.2;
      end while (model.cycle != 19);
      code_value = real'($signed(dout)) * HALF_LSB;
      error_now = -path.vb / 4.0;
      expected = vin + 2.0 * error_1 - error_2 - error_now;
      check(error_now <= HALF_LSB + 1e-9 && error_now >= -HALF_LSB - 1e-9,
            $sformatf("held error %0.3f mV beyond half an LSB", error_now * 1e3));
      if (expected < 1023.5 * HALF_LSB && expected > -1024.5 * HALF_LSB) begin
        check(code_value - expected < 1e-9 && expected - code_value < 1e-9,
              $sformatf("DOUT %0d against %0.4f half LSB from the path", $signed(dout),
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
    mean /= codes;
    error_lsb = (mean - vin) / LSB;
    if (!saturates)
      check(error_lsb <= 0.5 && error_lsb >= -0.5,
            $sformatf("mean error %0.3f LSB at %0.4f V", error_lsb, vin));
    check(path.faults == 0, "analog path faults");
    wrong_high = path.wrong_high - wrong_high;
    wrong_low = path.wrong_low - wrong_low;
    if (wrong_high > 0) covered[REDUNDANCY_HIGH]++;
    if (wrong_low > 0) covered[REDUNDANCY_LOW]++;
    $display("CASE vin=%0.4f offset_mv=%0.1f strobe_error_units=%0.1f mean_v=%0.6f error_lsb=%0.4f wrong_decisions=%0d failures=%0d",
             vin, offset * 1e3, strobe_error_units, mean, error_lsb, wrong_high + wrong_low,
             failures - failures_before);
    repeat (7) @(posedge clk);
  endtask

  initial begin
    free_fcmp = 1'bx;
    free_bcmp = 1'bx;
    fe_pattern = '0;
    be_pattern = '0;
    foreach (covered[index]) covered[index] = 0;
    foreach (reset_cycle_covered[index]) reset_cycle_covered[index] = 0;

    assert_reset(3.3);
    release_reset(2);
    run_free();

    run_closed(-1.05, 0.0, 0.0, 1'b0);
    run_closed(0.013, 0.0, 0.0, 1'b0);
    run_closed(0.77, 0.0, 0.0, 1'b0);
    run_closed(0.0, 0.0, 0.0, 1'b0);
    run_closed(0.013, 8e-3, 0.0, 1'b0);
    run_closed(-0.4, -8e-3, 0.0, 1'b0);
    run_closed(0.3, 0.0, 2.5, 1'b0);
    run_closed(0.3, 0.0, -2.5, 1'b0);
    run_closed(-0.61, 4e-3, 2.5, 1'b0);
    run_closed(-0.61, -4e-3, -2.5, 1'b0);
    run_closed(1.21, 0.0, 0.0, 1'b1);
    run_closed(-1.21, 0.0, 0.0, 1'b1);

    checks++;
    failures += model.faults;
    report_coverage();
    $display("rtl: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
