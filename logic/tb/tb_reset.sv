`timescale 1ns / 1ps

// every input unknown, then reset: an output bit unknown at any check after the reset's
// assertion counts once
module tb_reset;

  localparam int HOLDOFF = 800;

  logic clk = 1'bx, rst_n = 1'bx, sclk = 1'bx, sdi = 1'bx, csb = 1'bx, trig = 1'bx;
  wire       sdo, busy;
  wire [5:0] dac;
  wire [7:0] cal;

  dr_calctl #(.HOLDOFF(HOLDOFF)) dut (.clk, .rst_n, .sclk, .sdi, .csb, .sdo, .trig, .dac, .cal, .busy);

  logic [15:0] seen = '0;      // bits found unknown
  bit running = 0;
  int checks = 0;

  task automatic check();
    logic [15:0] outs;
    outs = {dac, cal, busy, sdo};
    checks++;
    for (int i = 0; i < 16; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) seen[i] = 1'b1;
  endtask

  always #50 if (running) clk = ~clk;

  initial begin
    #1000;
    rst_n = 0;                 // asserted with the clock and every input unknown
    #20 check();
    clk = 0;
    running = 1;
    repeat (10) @(negedge clk) check();
    csb = 1; sclk = 0; trig = 0;   // sdi stays unknown: outside a frame it is not read
    #37 rst_n = 1;
    repeat (HOLDOFF + 200) @(negedge clk) check();
    if (busy !== 1'b0) $display("note: busy still high after the hold-off");
    $display("%0d checks", checks);
    $display("reset_unknowns = %0d", $countones(seen));
    $finish;
  end

endmodule
