// Comparator decisions of one run, recorded and replayed into another with chosen ones inverted.
`timescale 1ns/1ps
module replay (
  input  logic clk,
  input  logic rst_n,
  input  logic fcmp_in,
  input  logic bcmp_in,
  output logic fcmp,
  output logic bcmp
);

  localparam int EDGES = 4096;

  logic       recording;
  logic [1:0] trace [EDGES];           // {fcmp, bcmp} at each rising edge after reset
  logic [1:0] flips [EDGES];
  int         edges;
  int         log;

  // PLAN
  // cosim_plan.txt holds "record" or "replay", then one line "f EDGE" or "b EDGE" for each
  // decision to invert. A missing or garbled plan stops the simulation.
  initial begin : read_plan
    int plan, count, edge_index;
    string mode, which;
    for (int index = 0; index < EDGES; index++) flips[index] = 2'b00;
    plan = $fopen("cosim_plan.txt", "r");
    if (plan == 0) $fatal(1, "replay: no cosim_plan.txt");
    count = $fscanf(plan, "%s", mode);
    if (count != 1 || (mode != "record" && mode != "replay")) $fatal(1, "replay: bad mode");
    recording = mode == "record";
    while (!$feof(plan)) begin
      count = $fscanf(plan, "%s %d", which, edge_index);
      if (count == 2 && which == "f" && edge_index >= 0 && edge_index < EDGES)
        flips[edge_index][1] = 1'b1;
      else if (count == 2 && which == "b" && edge_index >= 0 && edge_index < EDGES)
        flips[edge_index][0] = 1'b1;
      else if (count > 0)
        $fatal(1, "replay: bad plan line");
    end
    $fclose(plan);
    if (recording) begin
      log = $fopen("cosim_trace.txt", "w");
      if (log == 0) $fatal(1, "replay: cannot write cosim_trace.txt");
    end else begin
      for (int index = 0; index < EDGES; index++) trace[index] = 2'bxx;
      $readmemb("cosim_trace.txt", trace);
    end
  end

  // RECORD
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      edges <= 0;
    else begin
      if (recording) $fdisplay(log, "%b%b", fcmp_in, bcmp_in);
      edges <= edges + 1;
    end

  // REPLAY
  // The value for the next rising edge is set at the falling edge before it.
  logic [1:0] replayed;
  always @(negedge clk)
    replayed <= trace[edges] ^ flips[edges];

  assign fcmp = recording ? fcmp_in : replayed[1];
  assign bcmp = recording ? bcmp_in : replayed[0];

endmodule
