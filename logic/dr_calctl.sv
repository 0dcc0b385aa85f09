`timescale 1ns / 1ps

module dr_calctl #(
  parameter int HOLDOFF = 800,   // ten tau_cal (ss_hot, eight channels on vcal) in clocks
  parameter int MINCYC  = 8000   // pulse start to pulse start
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sclk,
  input  logic       sdi,
  input  logic       csb,
  output logic       sdo,
  input  logic       trig,
  output logic [5:0] dac,
  output logic [7:0] cal,
  output logic       busy
);

  localparam int HW = $clog2(HOLDOFF + 1);
  localparam int CW = $clog2(MINCYC);

  // reset: asynchronous assertion, synchronised release
  logic [1:0] rsync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rsync <= '0;
    else        rsync <= {rsync[0], 1'b1};
  wire rst_s = rsync[1];

  // two-flop synchronisers, a third stage for edges
  logic [2:0] sclk_q, csb_q, trig_q;
  logic [1:0] sdi_q;
  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) begin
      sclk_q <= '0;
      csb_q  <= '1;
      trig_q <= '0;
      sdi_q  <= '0;
    end else begin
      sclk_q <= {sclk_q[1:0], sclk};
      csb_q  <= {csb_q[1:0], csb};
      trig_q <= {trig_q[1:0], trig};
      sdi_q  <= {sdi_q[0], sdi};
    end

  wire sclk_rise = sclk_q[1] & ~sclk_q[2];
  wire csb_fall  = ~csb_q[1] & csb_q[2];
  wire csb_rise  = csb_q[1] & ~csb_q[2];
  wire trig_rise = trig_q[1] & ~trig_q[2];
  wire frame     = ~csb_q[2];

  // spi: one shift register, loaded with the register for read-back
  logic [15:0] sr;
  logic [4:0]  nbit;
  logic [15:0] regv;      // mask [15:8], width [7:6], code [5:0]
  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) begin
      sr   <= '0;
      nbit <= '0;
      regv <= '0;
    end else if (csb_fall) begin
      sr   <= regv;
      nbit <= '0;
    end else if (frame && sclk_rise) begin
      sr   <= {sr[14:0], sdi_q[1]};
      nbit <= nbit + {4'd0, ~&nbit};
    end else if (csb_rise && nbit == 5'd16) begin
      regv <= sr;
    end

  // sdo moves 2 to 3 clocks after sclk rises: settled by the next rise at sclk <= clk/4
  assign sdo = sr[15] & frame;

  // pulse, hold-off and minimum cycle
  logic          pulse;
  logic [1:0]    width;
  logic [CW-1:0] ccnt;     // clocks since the pulse start; 0 when idle
  logic [HW-1:0] hcnt;     // hold-off clocks left

  wire [7:0] plen     = 8'd16 << width;
  wire       pend     = regv[5:0] != dac;
  wire       cyc      = ccnt != '0;
  wire       hold     = hcnt != '0;
  wire       accept   = trig_rise & ~busy;
  wire       pulse_end = pulse && ccnt == CW'(plen);
  wire       code_new = ~pulse & pend;

  assign busy = pulse | cyc | hold | pend;

  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) begin
      pulse <= 1'b0;
      width <= '0;
      cal   <= '0;
      ccnt  <= '0;
    end else if (accept) begin
      pulse <= 1'b1;
      width <= regv[7:6];
      cal   <= regv[15:8];
      ccnt  <= CW'(1);
    end else begin
      if (pulse_end) begin
        pulse <= 1'b0;
        cal   <= '0;
      end
      if (cyc)
        ccnt <= (ccnt == CW'(MINCYC - 1)) ? '0 : ccnt + 1'b1;
    end

  // the code moves only between pulses; every move and every pulse end restarts the hold-off
  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) begin
      dac  <= '0;
      hcnt <= HW'(HOLDOFF);
    end else begin
      if (code_new)
        dac <= regv[5:0];
      if (code_new || pulse_end)
        hcnt <= HW'(HOLDOFF);
      else if (hold)
        hcnt <= hcnt - 1'b1;
    end

endmodule
