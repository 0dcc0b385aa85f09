`timescale 1ns / 1ps

// dr_calctl against calctl_model every clock on dac, cal, busy and sdo; directed cases, then
// a fixed-seed random sequence. pair b has a short cycle, so the hold-off after a pulse shows
module tb_dr_calctl;

  localparam int HOLDOFF = 800;
  localparam int MINCYC  = 8000;
  localparam int HOLDOFF_B = 300;
  localparam int MINCYC_B  = 200;
  localparam int RANDOM_OPS = 1500;

  // inputs change on a 25 ns tick offset from the clock's edges
  localparam real TICK = 25.0;

  logic clk = 0, rst_n = 1, sclk = 0, sdi = 0, csb = 1, trig = 0;

  wire       sdo, busy, sdo_m, busy_m, sdo_b, busy_b, sdo_bm, busy_bm;
  wire [5:0] dac, dac_m, dac_b, dac_bm;
  wire [7:0] cal, cal_m, cal_b, cal_bm;

  dr_calctl #(.HOLDOFF(HOLDOFF), .MINCYC(MINCYC)) dut (
    .clk, .rst_n, .sclk, .sdi, .csb, .sdo, .trig, .dac, .cal, .busy);
  calctl_model #(.HOLDOFF(HOLDOFF), .MINCYC(MINCYC)) model (
    .clk, .rst_n, .sclk, .sdi, .csb, .sdo(sdo_m), .trig, .dac(dac_m), .cal(cal_m), .busy(busy_m));
  dr_calctl #(.HOLDOFF(HOLDOFF_B), .MINCYC(MINCYC_B)) dut_b (
    .clk, .rst_n, .sclk, .sdi, .csb, .sdo(sdo_b), .trig, .dac(dac_b), .cal(cal_b), .busy(busy_b));
  calctl_model #(.HOLDOFF(HOLDOFF_B), .MINCYC(MINCYC_B)) model_b (
    .clk, .rst_n, .sclk, .sdi, .csb, .sdo(sdo_bm), .trig, .dac(dac_bm), .cal(cal_bm), .busy(busy_bm));

  always #50 clk = ~clk;

  int failures = 0, failures_b = 0;
  int seed = 20240611;

  task automatic fail(string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0d ns: %s", $time, what);
  endtask

  // model comparison at every falling clock edge
  int cycles = 0;
  always @(negedge clk) begin
    cycles++;
    if ({dac, cal, busy, sdo} !== {dac_m, cal_m, busy_m, sdo_m})
      fail($sformatf("dut dac %0d cal %h busy %b sdo %b, model dac %0d cal %h busy %b sdo %b",
                     dac, cal, busy, sdo, dac_m, cal_m, busy_m, sdo_m));
    if ({dac_b, cal_b, busy_b, sdo_b} !== {dac_bm, cal_bm, busy_bm, sdo_bm}) begin
      failures++;
      if (++failures_b <= 5)
        $display("FAIL at %0d ns: short cycle: dut dac %0d cal %h busy %b sdo %b, model dac %0d cal %h busy %b sdo %b",
                 $time, dac_b, cal_b, busy_b, sdo_b, dac_bm, cal_bm, busy_bm, sdo_bm);
    end
  end

  // pulse monitor on the dut: starts, lengths, spacing, the code held through each pulse
  int npulse = 0, pstart = -1, plen = 0, last_start = -100000;
  logic [7:0] pmask;
  logic [5:0] pdac;
  logic [7:0] cal_was = 0;
  always @(negedge rst_n) last_start = -100000;   // a reset clears the cycle
  always @(negedge clk) begin
    if (cal !== 8'h00 && cal_was === 8'h00) begin
      npulse++;
      if (cycles - last_start < MINCYC)
        fail($sformatf("pulse %0d clocks after the previous one", cycles - last_start));
      last_start = cycles;
      pstart = cycles;
      pmask = cal;
      pdac = dac;
    end
    if (cal !== 8'h00 && (cal !== pmask || dac !== pdac))
      fail("cal or dac moved during a pulse");
    if (cal === 8'h00 && cal_was !== 8'h00)
      plen = cycles - pstart;
    if (cal !== 8'h00 && busy !== 1'b1)
      fail("busy low during a pulse");
    cal_was = cal;
  end

  task automatic ticks(int k);
    #(TICK * k);
  endtask

  task automatic clocks(int k);
    ticks(4 * k);
  endtask

  // spi mode 0, msb first; half is half an sclk period in ticks (8 = clk/4)
  task automatic frame(input logic [47:0] bits, input int nbits, input int half, output logic [47:0] got);
    got = '0;
    csb = 0;
    ticks(2 * half);
    for (int i = nbits - 1; i >= 0; i--) begin
      sdi = bits[i];
      ticks(half);
      sclk = 1;
      got[i] = sdo;
      ticks(half);
      sclk = 0;
    end
    ticks(half);
    csb = 1;
    sdi = 0;
    ticks(half);
  endtask

  task automatic write(input logic [15:0] w, input int half, output logic [15:0] back);
    logic [47:0] got;
    frame({32'd0, w}, 16, half, got);
    back = got[15:0];
  endtask

  task automatic write_check(input logic [15:0] w, input logic [15:0] expect_back, input int half);
    logic [15:0] back;
    write(w, half, back);
    if (back !== expect_back) fail($sformatf("read back %h, expected %h", back, expect_back));
  endtask

  task automatic fire(int high);
    trig = 1;
    ticks(high);
    trig = 0;
  endtask

  task automatic reset_pulse(int low);
    rst_n = 0;
    ticks(low);
    rst_n = 1;
  endtask

  // to a falling clock edge, then back onto the tick grid
  task automatic wait_cycle(int c);
    while (cycles < c) @(negedge clk);
    #(TICK / 2);
  endtask

  // one trigger; expect a pulse of len clocks, or none (len 0)
  task automatic fire_expect(int len, string what);
    int n0;
    n0 = npulse;
    fire(8);
    clocks(len + 10);
    if (len == 0 && npulse != n0) fail({what, ": a pulse where none was expected"});
    if (len != 0 && npulse != n0 + 1) fail({what, ": no pulse"});
    if (len != 0 && npulse == n0 + 1 && plen != len)
      fail($sformatf("%s: pulse of %0d clocks, expected %0d", what, plen, len));
  endtask

  task automatic directed();
    logic [15:0] back;
    int n0;

    // just after reset: busy, a trigger ignored (it would hold busy through the minimum cycle)
    ticks(1);
    reset_pulse(13);
    clocks(3);
    if (busy !== 1'b1 || dac !== 6'd0 || cal !== 8'd0) fail("state after reset");
    fire(8);
    clocks(HOLDOFF + 10);
    if (busy !== 1'b0) fail("trigger just after reset accepted");
    write(16'hFF00, 8, back);       // mask alone: no hold-off
    clocks(5);
    fire_expect(16, "trigger after the reset's hold-off");

    // write and read back, at clk/4 and slower
    write_check(16'hA56B, 16'hFF00, 8);
    write_check(16'h5A94, 16'hA56B, 11);
    write_check(16'hA5AB, 16'h5A94, 8);
    clocks(2);
    if (dac !== 6'd43) fail("code 43 not on dac");
    // a frame of 15 and one of 17 bits write nothing
    begin
      logic [47:0] got;
      frame(48'h1234, 15, 8, got);
      frame(48'h1234, 17, 9, got);
    end
    write_check(16'hA5AB, 16'hA5AB, 8);

    // a code change, then a trigger one clock after the write
    clocks(MINCYC);
    write(16'hFF6B, 8, back);      // width 1, code 43: no change of code
    write(16'hFF60, 8, back);      // code 32
    clocks(1);
    fire_expect(0, "trigger one clock after a write");
    // inside the hold-off, then a second write that restarts it
    clocks(HOLDOFF / 2);
    fire_expect(0, "trigger in the hold-off");
    write(16'hFF61, 8, back);
    clocks(HOLDOFF - 100);
    fire_expect(0, "trigger in the hold-off restarted by a second write");
    clocks(120);
    fire_expect(32, "trigger after the hold-off");
    // a write of the mask alone leaves no hold-off
    clocks(MINCYC);
    write(16'h0F61, 8, back);
    clocks(5);
    fire_expect(32, "trigger after a write of the mask alone");

    // during a pulse, and the minimum cycle
    clocks(MINCYC);
    write(16'h81E1, 8, back);      // width 3
    clocks(HOLDOFF + 10);
    n0 = npulse;
    fire(8);
    clocks(30);
    fire(8);                        // during the pulse
    clocks(200);
    if (npulse != n0 + 1 || plen != 128) fail("trigger during a pulse");
    clocks(HOLDOFF);
    fire_expect(0, "trigger in the minimum cycle");
    wait_cycle(last_start + MINCYC - 20);
    fire_expect(0, "trigger just inside the minimum cycle");
    wait_cycle(last_start + MINCYC + 2);
    fire_expect(128, "trigger after the minimum cycle");

    // a write during a pulse takes effect after it
    clocks(MINCYC);
    n0 = npulse;
    fire(8);
    clocks(20);
    write(16'h81D5, 8, back);       // code 21, width 3
    if (dac !== 6'd33 || cal === 8'h00) fail("dac moved in a pulse");
    clocks(80);
    if (busy !== 1'b1) fail("busy low with a write pending");
    clocks(20);
    if (dac !== 6'd21) fail("pending code not applied after the pulse");
    write_check(16'h81D5, 16'h81D5, 12);
    clocks(HOLDOFF - 150);
    if (busy !== 1'b1) fail("busy low in the hold-off after a pending code");
  endtask

  task automatic random_ops();
    logic [47:0] got;
    logic [15:0] w, last = 0;
    int op, half;
    for (int i = 0; i < RANDOM_OPS; i++) begin
      op = $unsigned($random(seed)) % 100;
      half = 8 + $unsigned($random(seed)) % 12;
      w = $random(seed);
      if (op < 25) begin
        if (op < 12) w[5:0] = last[5:0];
        frame({32'd0, w}, 16, half, got);
        last = w;
      end else if (op < 29) begin
        frame({$random(seed), w}, 14 + $unsigned($random(seed)) % 4, half, got);
      end else if (op < 31) begin
        frame({$random(seed), w}, 48, half, got);
      end else if (op < 76) begin
        fire(1 + $unsigned($random(seed)) % 40);
      end else if (op < 78) begin
        reset_pulse(1 + $unsigned($random(seed)) % 20);
        last = 0;
      end else if (op < 93) begin
        ticks($unsigned($random(seed)) % 400);
      end else begin
        clocks(200 + $unsigned($random(seed)) % 9000);
      end
      ticks($unsigned($random(seed)) % 7);
    end
  endtask

  initial begin
    ticks(0);
    #12.5;
    directed();
    $display("directed cases: %0d failures, %0d pulses", failures, npulse);
    random_ops();
    clocks(MINCYC);
    $display("clocks %0d, pulses %0d, short-cycle mismatches %0d", cycles, npulse, failures_b);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
