// Reset test of ctrl through its d_cosim wrapper: no output may be unknown once reset is asserted.
`timescale 1ns/1ps
module tb_reset;

  localparam int OUTPUTS = 111;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic fcmp = 1'bx;
  logic bcmp = 1'bx;
  logic clock_running = 1'b0;

  logic [31:0] outputs_a, outputs_b, outputs_c;
  logic [14:0] outputs_d;
  wire  [OUTPUTS-1:0] outputs = {outputs_a, outputs_b, outputs_c, outputs_d};

  ctrl_cosim dut (.inputs({clk, rst_n, fcmp, bcmp}), .outputs_a, .outputs_b, .outputs_c, .outputs_d);

  always #5 if (clock_running) clk = ~clk;

  // BOOKKEEPING
  int checks = 0;
  logic [OUTPUTS-1:0] ever_unknown = '0;

  task automatic check(input string when);
    checks++;
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      if ($isunknown(outputs[bit_index]) && !ever_unknown[bit_index]) begin
        ever_unknown[bit_index] = 1'b1;
        $display("UNKNOWN bit=%0d t=%0.3f value=%b %s", bit_index, $realtime, outputs[bit_index], when);
      end
  endtask

  // After reset is first asserted, every output is checked 0.2 ns after each clock edge and
  // 0.1 ns before it.
  logic armed = 1'b0;

  always @(clk) if (armed) begin
    #0.2;
    check("after an edge");
    #4.7;
    check("before an edge");
  end

  // COMPARATORS
  // Like the comparators, fcmp and bcmp are unknown except from 2.5 ns after a strobe to 0.5 ns
  // after the next rising edge, and unknown throughout reset.
  integer seed = 7305;
  logic fen_seen, ben_seen;

  always @(negedge clk) begin
    fen_seen = dut.fen;
    ben_seen = dut.ben;
    #2.5;
    if (rst_n === 1'b1) begin
      if (fen_seen) fcmp = $random(seed);
      if (ben_seen) bcmp = $random(seed);
    end
  end

  always @(posedge clk) begin
    #0.5;
    fcmp = 1'bx;
    bcmp = 1'bx;
  end

  // SEQUENCES
  task automatic assert_reset(input string when);
    rst_n = 1'b0;
    #0.1;
    check(when);
  endtask

  task automatic release_reset;
    @(negedge clk);
    #1.3;
    rst_n = 1'b1;
  endtask

  initial begin
    // power-up with the clock stopped, reset unknown first
    #2.0;
    armed = 1'b1;
    assert_reset("at power-up with the clock stopped");
    #10.0;
    check("in reset with the clock stopped");

    // clock running in reset
    clock_running = 1'b1;
    repeat (3) @(posedge clk);
    release_reset();
    repeat (60) @(posedge clk);

    // reset in every cycle of a conversion, at both pair roles
    for (int cycle = 0; cycle < 20; cycle++) begin
      repeat (20 * (cycle % 3) + cycle + 1) @(posedge clk);
      #(1.0 + 0.37 * (cycle % 20));
      assert_reset($sformatf("right after reset in cycle %0d", cycle));
      repeat (2) @(posedge clk);
      release_reset();
      repeat (45) @(posedge clk);
    end

    // reset with the clock stopped high
    @(posedge clk);
    #1.0;
    clock_running = 1'b0;
    #3.0;
    assert_reset("with the clock stopped high");
    #20.0;
    check("in reset with the clock stopped high");
    clock_running = 1'b1;
    release_reset();
    repeat (45) @(posedge clk);

    $display("reset: %0d checks, %0d unknown outputs", checks, $countones(ever_unknown));
    $finish;
  end

endmodule
