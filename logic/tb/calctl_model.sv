`timescale 1ns / 1ps

// reference model of dr_calctl: clock-level, in edge numbers rather than counters
module calctl_model #(
  parameter int HOLDOFF = 800,
  parameter int MINCYC  = 8000
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sclk,
  input  logic       sdi,
  input  logic       csb,
  input  logic       trig,
  output logic       sdo,
  output logic [5:0] dac,
  output logic [7:0] cal,
  output logic       busy
);

  int n;                        // active edges since the reset's release
  int warm;                     // edges of the reset synchroniser
  bit s_sclk[4], s_sdi[4], s_csb[4], s_trig[4];   // input sampled at edge k, in slot k mod 4
  bit [15:0] word, shifter;
  int nbits;
  bit started;
  int start, len, hold_from;
  bit [7:0] mask;
  bit [5:0] code;

  function automatic int slot(int k);
    return (k + 8) % 4;
  endfunction

  task automatic clear();
    warm = 0;
    n = 0;
    for (int k = 0; k < 4; k++) begin
      s_sclk[k] = 0; s_sdi[k] = 0; s_csb[k] = 1; s_trig[k] = 0;
    end
    word = 0; shifter = 0; nbits = 0;
    started = 0; start = 0; len = 0; mask = 0;
    code = 0;
    hold_from = 0;
    show();
  endtask

  function automatic bit pulse_at(int k);
    return started && k >= start && k < start + len;
  endfunction

  task automatic show();
    cal  = pulse_at(n) ? mask : 8'h00;
    dac  = code;
    busy = pulse_at(n) || (started && n < start + MINCYC - 1) || n < hold_from + HOLDOFF || word[5:0] != code;
    sdo  = s_csb[slot(n - 2)] == 0 && shifter[15];
  endtask

  task automatic edge_step();
    bit trig_up, sclk_up, csb_down, csb_up, in_frame, take, ends, moves;
    n = n + 1;
    // what the synchronisers show at this edge: samples two and three edges back
    trig_up  = s_trig[slot(n - 2)] && !s_trig[slot(n - 3)];
    sclk_up  = s_sclk[slot(n - 2)] && !s_sclk[slot(n - 3)];
    csb_down = !s_csb[slot(n - 2)] && s_csb[slot(n - 3)];
    csb_up   = s_csb[slot(n - 2)] && !s_csb[slot(n - 3)];
    in_frame = !s_csb[slot(n - 3)];
    take  = trig_up && !busy;
    ends  = started && n == start + len;
    moves = !pulse_at(n - 1) && word[5:0] != code;

    if (take) begin
      started = 1;
      start = n;
      len = 16 << word[7:6];
      mask = word[15:8];
    end
    if (moves) code = word[5:0];
    if (moves || ends) hold_from = n;

    if (csb_down) begin
      shifter = word;
      nbits = 0;
    end else if (in_frame && sclk_up) begin
      shifter = {shifter[14:0], s_sdi[slot(n - 2)]};
      nbits = nbits + 1;
    end else if (csb_up && nbits == 16) begin
      word = shifter;
    end

    s_sclk[slot(n)] = sclk;
    s_sdi[slot(n)]  = sdi;
    s_csb[slot(n)]  = csb;
    s_trig[slot(n)] = trig;
    show();
  endtask

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      clear();
    else if (warm < 2)
      warm = warm + 1;
    else
      edge_step();

endmodule
