`timescale 1ns / 1ps

// dr_calctl with an spi host, for d_cosim: a rising edge of wr writes val over spi
// (mode 0, sclk = clk/8, 150 clocks a write); a wr edge during a write is ignored
module cal_host (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        trig,
  input  logic        wr,
  input  logic [15:0] val,
  output logic [5:0]  dac,
  output logic [7:0]  cal,
  output logic        busy,
  output logic        sdo
);

  logic sclk, sdi, csb;

  dr_calctl ctl (
    .clk, .rst_n, .sclk, .sdi, .csb, .sdo, .trig, .dac, .cal, .busy);

  // frame: csb low at t = 0, bit i set at 8 + 8i, sclk high from 12 + 8i, csb high at 140
  logic [1:0]  wr_q;
  logic        active;
  logic [7:0]  t;
  logic [15:0] word;

  wire  [7:0]  tb = t - 8'd8;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      wr_q   <= '0;
      active <= 1'b0;
      t      <= '0;
      word   <= '0;
      csb    <= 1'b1;
      sclk   <= 1'b0;
      sdi    <= 1'b0;
    end else begin
      wr_q <= {wr_q[0], wr};
      if (!active) begin
        if (wr_q[0] && !wr_q[1]) begin
          active <= 1'b1;
          t      <= '0;
          word   <= val;
          csb    <= 1'b0;
        end
      end else begin
        t    <= t + 1'b1;
        sclk <= t >= 8'd8 && t < 8'd136 && tb[2:0] >= 3'd4;
        if (t >= 8'd8 && t < 8'd136 && tb[2:0] == 3'd0)
          sdi <= word[4'd15 - tb[6:3]];
        if (t == 8'd140) csb <= 1'b1;
        if (t == 8'd148) active <= 1'b0;
      end
    end

endmodule
