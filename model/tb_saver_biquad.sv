// Bench of the saver_biquad model: wakes it through pd, drives iin and writes one line
// "u ilp ihp" a model step, where u is the input that step used.
//
//   +saver_par=FILE  the model's parameters        +out=FILE     the record
//   +wave=impulse|sine|none                        +amp=A        impulse or sine peak, A
//   +freq=HZ         sine frequency                +scale=K      both tuning currents, K x 10 uA
//   +t_rec=S         record length after ready
//
// The record starts 1 us after ready. An impulse is one step of amp; a sine starts at 0.

`timescale 1ns / 1ps

module tb_saver_biquad #(
  parameter bit NOISE_EN = 1'b0
);

  real iin, ilp, ihp, ical, ibias1, ibias2;
  logic clk, pd, ready;

  saver_biquad #(.NOISE_EN(NOISE_EN)) dut (
    .iin(iin), .ilp(ilp), .ihp(ihp), .ical(ical), .ibias1(ibias1), .ibias2(ibias2),
    .clk(clk), .pd(pd), .ready(ready)
  );

  // 16 MHz clock
  initial clk = 1'b0;
  always #31.25 clk = ~clk;

  string out, wave;
  real amp, freq, scale, t_rec, u, t0;
  int fd, mode;
  longint n, n_rec;

  initial begin
    if (!$value$plusargs("out=%s", out)) $fatal(1, "tb: no +out=FILE");
    if (!$value$plusargs("wave=%s", wave)) wave = "none";
    if (!$value$plusargs("amp=%f", amp)) amp = 0.0;
    if (!$value$plusargs("freq=%f", freq)) freq = 0.0;
    if (!$value$plusargs("scale=%f", scale)) scale = 1.0;
    if (!$value$plusargs("t_rec=%f", t_rec)) $fatal(1, "tb: no +t_rec=S");
    // Mode from the wave name once: Icarus mis-compares strings in a case statement.
    if (wave == "impulse")   mode = 1;
    else if (wave == "sine") mode = 2;
    else if (wave == "none") mode = 0;
    else $fatal(1, "tb: unknown wave '%s'", wave);
    if (mode == 2 && freq <= 0.0) $fatal(1, "tb: sine needs +freq");
    ibias1 = 10e-6 * scale;
    ibias2 = 10e-6 * scale;
    iin = 0.0;
    pd = 1'b1;
    #1000 pd = 1'b0;
    fork
      wait (ready === 1'b1);
      begin
        #20000 $fatal(1, "tb: ready did not rise within 20 us");
      end
    join_any
    disable fork;
    #1000;
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "tb: cannot write %s", out);
    $fwrite(fd, "# step %g s\n", dut.T_STEP);
    n_rec = longint'(t_rec / dut.T_STEP);
    @(dut.stepped);
    t0 = $realtime * 1e-9;
    // The model reads iin at its next step, T_STEP later.
    for (n = 0; n < n_rec; n++) begin
      case (mode)
        1:       u = (n == 0) ? amp : 0.0;
        2:       u = amp * $sin(2.0 * 3.141592653589793 * freq * n * dut.T_STEP);
        default: u = 0.0;
      endcase
      iin = u;
      @(dut.stepped);
      $fwrite(fd, "%.12e %.12e %.12e\n", u, ilp, ihp);
    end
    $fclose(fd);
    $finish;
  end

endmodule
