// Outputs of the conversion logic for a planned list of decisions, one line a rising edge.
`timescale 1ns/1ps
module pairs_frame;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [31:0] outputs_a, outputs_b, outputs_c;
  logic [14:0] outputs_d;
  int          edges, states;

  // The replaying logic reads cosim_plan.txt ("replay") and cosim_trace.txt from the run folder.
  replay_cosim decisions (.inputs({clk, rst_n, 2'b00}), .outputs_a, .outputs_b, .outputs_c, .outputs_d);

  always #5 clk = ~clk;

  initial begin
    if (!$value$plusargs("edges=%d", edges)) $fatal(1, "pairs_frame: no +edges");
    states = $fopen("frame.txt", "w");
    if (states == 0) $fatal(1, "pairs_frame: cannot write frame.txt");
    // reset state, after the rising edges at 5 and 15 ns
    #16 $fdisplay(states, "%b%b%b%b", outputs_a, outputs_b, outputs_c, outputs_d);
    #6 rst_n = 1'b1;
    // rising edges at 25 ns and on, each line 1 ns after its edge
    #4;
    repeat (edges) begin
      $fdisplay(states, "%b%b%b%b", outputs_a, outputs_b, outputs_c, outputs_d);
      #10;
    end
    $fclose(states);
    $finish;
  end

endmodule
