// Wake-up sequencer of the biquad: when pd falls we synchronise the release in two
// flip-flops, raise bias_en, open the capacitor clamps N_BIAS clocks later and raise ready
// N_SETTLE clocks after that. Counted in rising clk edges after pd falls, bias_en rises on
// edge 3, clamp falls on edge 3 + N_BIAS and ready rises on edge 3 + N_BIAS + N_SETTLE.
// pd resets every register asynchronously and holds the clock off at the pin.
// Counts from the wake benches: the clamps open once the bias is up at nominal tuning, and
// ready rises 4.3 us after pd falls, after the output settles at nominal tuning and, after a
// short power-down, at 1 MHz tuning. After a long power-down at 1 MHz tuning the output can
// still be outside 1% when ready rises.
module saver_seq #(
  parameter int N_BIAS   = 16,
  parameter int N_SETTLE = 50
) (
  input  logic clk,
  input  logic pd,
  output logic bias_en,
  output logic bias_en_b,
  output logic clamp,
  output logic clamp_b,
  output logic ready
);

  localparam int N_MAX = (N_BIAS > N_SETTLE) ? N_BIAS : N_SETTLE;
  localparam int CW    = (N_MAX > 1) ? $clog2(N_MAX) : 1;

  if (N_BIAS < 1 || N_SETTLE < 1) begin : g_bad_param
    $error("saver_seq: N_BIAS and N_SETTLE must be at least 1");
  end

  logic          gclk;
  logic [1:0]    sync;
  logic [CW-1:0] cnt;

  // Keep this a plain static gate ahead of every cell: a clock-gating latch leaks too much
  // for the power-down budget, and the free-running clock must toggle nothing behind it.
  // If pd falls while clk is high, the gate rises with it; the synchroniser absorbs that
  // edge, and the sequence may then start one edge early.
  assign gclk = clk & ~pd;

  // Release synchroniser
  always_ff @(posedge gclk or posedge pd)
    if (pd) sync <= '0;
    else    sync <= {sync[0], 1'b1};

  // Bias, clamp and ready phases
  always_ff @(posedge gclk or posedge pd)
    if (pd) begin
      bias_en <= 1'b0;
      clamp   <= 1'b1;
      ready   <= 1'b0;
      cnt     <= '0;
    end else if (!bias_en) begin
      bias_en <= sync[1];
    end else if (clamp) begin
      if (cnt == CW'(N_BIAS - 1)) begin
        clamp <= 1'b0;
        cnt   <= '0;
      end else begin
        cnt <= cnt + 1'b1;
      end
    end else if (!ready) begin
      if (cnt == CW'(N_SETTLE - 1)) ready <= 1'b1;
      else                          cnt   <= cnt + 1'b1;
    end

  // Complements
  assign bias_en_b = ~bias_en;
  assign clamp_b   = ~clamp;

endmodule
