// Self-checking bench of the wake-up sequencer, run on the RTL and on the gate-level netlist.
// Each failed check prints "FAIL: ..."; the last line is "failures = N".
`timescale 1ns / 1ps

module tb_saver_seq;

  // Default parameters of saver_seq
  localparam int N_BIAS   = 16;
  localparam int N_SETTLE = 50;

  // Rising clk edges after pd falls
  localparam int E_BIAS  = 3;
  localparam int E_CLAMP = E_BIAS + N_BIAS;
  localparam int E_READY = E_CLAMP + N_SETTLE;

  localparam realtime T_CLK = 62.5;  // 16 MHz
  // Outputs checked this long after pd rises: covers the unit delays of the gate-level models.
  localparam realtime T_ASYNC = 5.0;

  logic clk = 1'b0;
  logic pd;
  logic bias_en, bias_en_b, clamp, clamp_b, ready;

  int failures = 0;

  saver_seq dut (.*);

  always #(T_CLK / 2) clk = ~clk;

  task automatic fail(input string msg);
    $display("FAIL: %s (t = %0.2f ns)", msg, $realtime);
    failures++;
  endtask

  function automatic string outs();
    return $sformatf("bias_en=%b bias_en_b=%b clamp=%b clamp_b=%b ready=%b",
                     bias_en, bias_en_b, clamp, clamp_b, ready);
  endfunction

  function automatic bit is_state(input logic b, input logic c, input logic r);
    return bias_en === b && bias_en_b === !b && clamp === c && clamp_b === !c && ready === r;
  endfunction

  function automatic bit in_pd();
    return is_state(1'b0, 1'b1, 1'b0);
  endfunction

  // Reference outputs after e rising edges
  function automatic bit is_ref(input int e);
    return is_state(e >= E_BIAS, e < E_CLAMP, e >= E_READY);
  endfunction

  // Edges since the last release
  int edges = 0;
  always @(posedge clk) if (pd === 1'b0) edges++;

  // Sampled on both clock edges once pd has been high for one clock
  bit      armed = 1'b0;
  int      n_samples = 0, n_unknown = 0, n_compl = 0, n_gclk = 0;
  realtime t_unknown, t_compl, t_gclk;

  // Test a vector: Icarus 13 returns 1 for $isunknown of a concatenation.
  wire [4:0] out_v = {bias_en, bias_en_b, clamp, clamp_b, ready};

  always @(clk) if (armed) begin
    n_samples++;
    if ($isunknown(out_v)) begin
      if (n_unknown == 0) t_unknown = $realtime;
      n_unknown++;
    end else if (bias_en_b !== !bias_en || clamp_b !== !clamp) begin
      if (n_compl == 0) t_compl = $realtime;
      n_compl++;
    end
  end

  // Internal clock edges in power-down
  always @(posedge dut.gclk) if (pd !== 1'b0) begin
    if (n_gclk == 0) t_gclk = $realtime;
    n_gclk++;
  end

  // Release pd in the low clock phase
  task automatic release_pd();
    @(negedge clk);
    #10;
    edges = 0;
    pd = 1'b0;
  endtask

  // Outputs stay in power-down for n clocks, both edges
  task automatic check_held(input string name, input int n);
    int bad = 0;
    repeat (2 * n) begin
      @(clk);
      #1;
      if (!in_pd()) bad++;
    end
    if (bad != 0) fail($sformatf("%s: outputs left power-down at %0d samples, now %s", name, bad, outs()));
  endtask

  // Assert pd and check that every output returns at once
  task automatic assert_pd(input string name);
    pd = 1'b1;
    #(T_ASYNC);
    if (!in_pd()) fail($sformatf("%s: not in power-down %0.1f ns after pd: %s", name, T_ASYNC, outs()));
  endtask

  // Full wake with exact edge counts
  task automatic wake(input string name);
    int   e_bias = -1, e_clamp = -1, e_ready = -1;
    int   n_bias = 0, n_clamp = 0, n_ready = 0;
    logic pb, pc, pr;
    if (!in_pd()) fail($sformatf("%s: not in power-down before release: %s", name, outs()));
    release_pd();
    pb = bias_en;
    pc = clamp;
    pr = ready;
    for (int e = 1; e <= E_READY + 8; e++) begin
      @(posedge clk);
      #20;
      if (bias_en !== pb) begin n_bias++;  if (e_bias  < 0) e_bias  = e; pb = bias_en; end
      if (clamp   !== pc) begin n_clamp++; if (e_clamp < 0) e_clamp = e; pc = clamp;   end
      if (ready   !== pr) begin n_ready++; if (e_ready < 0) e_ready = e; pr = ready;   end
    end
    if (n_bias != 1 || e_bias != E_BIAS || pb !== 1'b1)
      fail($sformatf("%s: bias_en rose at edge %0d with %0d changes, expected once at edge %0d",
                     name, e_bias, n_bias, E_BIAS));
    if (n_clamp != 1 || e_clamp != E_CLAMP || pc !== 1'b0)
      fail($sformatf("%s: clamp fell at edge %0d with %0d changes, expected once at edge %0d",
                     name, e_clamp, n_clamp, E_CLAMP));
    if (n_ready != 1 || e_ready != E_READY || pr !== 1'b1)
      fail($sformatf("%s: ready rose at edge %0d with %0d changes, expected once at edge %0d",
                     name, e_ready, n_ready, E_READY));
    @(posedge clk);
    #10;
    assert_pd({name, ", pd when ready"});
    check_held({name, ", pd when ready"}, 3);
  endtask

  // pd asserted off_ns after the k-th edge of a wake
  task automatic abort_at(input int k, input realtime off_ns);
    string name;
    release_pd();
    repeat (k) @(posedge clk);
    #(off_ns);
    name = $sformatf("pd %0.0f ns after edge %0d", off_ns, edges);
    if (!is_ref(edges)) fail($sformatf("%s: state before pd is %s", name, outs()));
    assert_pd(name);
    check_held(name, 3);
  endtask

  initial begin
    // Power-up: registers unknown, pd high while the supply rises
    pd = 1'bx;
    #1 pd = 1'b1;
    @(posedge clk);
    @(posedge clk);
    armed = 1'b1;
    check_held("power-up with pd high", 4);

    wake("wake after power-up");

    // Every point of the sequence, in both clock phases
    for (int k = 0; k <= E_READY + 1; k++) begin
      abort_at(k, 10.0);
      abort_at(k, 40.0);
    end

    wake("wake after the pd sweep");

    if (n_samples == 0) fail("no samples taken");
    if (n_unknown != 0)
      fail($sformatf("unknown outputs at %0d samples, first at %0.2f ns", n_unknown, t_unknown));
    if (n_compl != 0)
      fail($sformatf("complements equal at %0d samples, first at %0.2f ns", n_compl, t_compl));
    if (n_gclk != 0)
      fail($sformatf("internal clock rose %0d times with pd high, first at %0.2f ns", n_gclk, t_gclk));

    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog
  initial begin
    #2ms;
    $display("FAIL: bench timed out");
    $fatal(1);
  end

endmodule
