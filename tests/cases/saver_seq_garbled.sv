// Garbled sequencer RTL: the module is cut off mid-statement. seq.sh must stop on it.
module saver_seq #(
  parameter int N_BIAS   = 32,
  parameter int N_SETTLE = 44
) (
  input  logic clk,
  input  logic pd,
  output logic bias_en,
  output logic bias_en_b,
  output logic clamp,
  output logic clamp_b,
  output logic ready
);

  logic gclk;
  assign gclk = clk & ~
