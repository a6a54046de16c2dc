// Fixed stimulus of the d_cosim check, with the ctrl ports dumped to a VCD file.
`timescale 1ns/1ps
module tb_cosim;

  // The same waveforms drive the ngspice deck of tests/test_rtl.py. The clock rises at 5 + 10k ns.
  // The comparator periods of 7 and 11 cycles give every decision its own sequence over 13
  // conversions, so that no two outputs look alike by chance.
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic fcmp = 1'b0;
  logic bcmp = 1'b0;

  ctrl dut (.clk, .rst_n, .fcmp, .bcmp);

  initial begin
    #5;
    forever begin
      clk = 1'b1;
      #5;
      clk = 1'b0;
      #5;
    end
  end

  initial begin
    #1.075 rst_n = 1'b0;
    #21.425 rst_n = 1'b1;
  end

  initial begin
    #10;
    forever begin
      fcmp = 1'b1;
      #30 fcmp = 1'b0;
      #40;
    end
  end

  initial begin
    #10;
    forever begin
      bcmp = 1'b1;
      #50 bcmp = 1'b0;
      #60;
    end
  end

  initial begin
    string file;
    real stop;
    if (!$value$plusargs("vcd=%s", file) || !$value$plusargs("stop=%f", stop)) begin
      $display("tb_cosim: +vcd=FILE and +stop=NS are required");
      $finish;
    end
    $dumpfile(file);
    $dumpvars(1, dut);
    #(stop);
    $finish;
  end

endmodule
