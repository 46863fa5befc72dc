// saver_biquad: real-number model of the filter macro for system simulation.
//
// Currents in A: positive into iin, ibias1 and ibias2, positive out of ilp, ihp and ical
// into their loads. The core is the one CFTA of the macro:
//
//   i_f  = x + i_x1n + i_x2p                    current into the follower at f
//   i_zc = A_f i_f                              each follower copy (zc1 = ihp, zc2, zc3 = ical)
//   C2 dv2/dt = i_zc                            z2 integrator
//   C1 dv1/dt = i_x2n = G2n v2                  z1 integrator
//   i_x1n = G1n v1,  i_x2p = G2p v2,  ilp = G1p v1
//
// so that w0^2 = -A_f G1n G2n / (C1 C2) and w0 / Q = -A_f G2p / C2: with a unit follower
// and equal outputs in each cell, w0^2 = gm1 gm2 / (C1 C2) and Q = sqrt(gm1 C2 / (gm2 C1)).
// The signs are the measured ones (A_f near -1). Each G and A_f keeps its low-frequency
// value and carries one first-order section for its excess phase at f0 (a pole for a lag;
// for a phase lead, a zero with a pole ten times above it). gm1 scales as (ibias1 / i_nom)^gm_exp,
// gm2 and the follower's sections as (ibias2 / i_nom)^gm_exp.
//
// The input carries a cubic term set by the THD figure, and an input-referred noise
// current, white with a 1/f corner, from a seeded generator, so that the output density
// follows the .noise bench in the pass band.
//
// Power-down and wake come from rtl/saver_seq.sv: while bias_en is low every output is 0;
// when it rises the bias ramps up over t_bias; while clamp is high v1 and v2 are held at
// rest; ready is the sequencer's.
//
// Parameters come from the file named by +saver_par=FILE, one "name value" a line, '#'
// comments; scripts/model_bench.py writes it. An unknown name, a missing block value or
// an unparsed line stops the simulation.
//
// Icarus: iverilog -g2012 model/saver_biquad.sv rtl/saver_seq.sv. Verilator 5 lints it
// with --timing (unused-signal warnings only); i_vdd is the supply current for power
// accounting, read hierarchically.

`timescale 1ns / 1ps

module saver_biquad #(
  parameter bit NOISE_EN = 1'b1
) (
  input  real  iin,
  output real  ilp,
  output real  ihp,
  output real  ical,
  input  real  ibias1,
  input  real  ibias2,
  input  logic clk,
  input  logic pd,
  output logic ready
);

  // Step 2.5 ns: bilinear warping at 4 MHz tuning is (w T / 2)^2 / 3 = 0.03 % of f0, the
  // fastest excess-phase pole stays under a tenth of the 200 MHz Nyquist frequency, and
  // the step divides the 62.5 ns clock period.
  localparam real T_STEP = 2.5e-9;
  localparam real T_STEP_NS = 2.5;
  localparam real PI = 3.141592653589793;

  // Paths with an excess-phase section
  localparam int P_1P = 0, P_1N = 1, P_2P = 2, P_2N = 3, P_F = 4, N_PATH = 5;
  // 1/f generator: Lorentzians two a decade, 10 Hz to 56 MHz
  localparam int N_FLICKER = 14;

  // ---------------------------------------------------------------- parameters

  real c1, c2;                  // node capacitances, F
  real g1p, g1n, g2p, g2n;      // low-frequency transconductances, signed, S
  real a_f;                     // follower current gain, signed
  real fz [N_PATH];             // section zeros, Hz (0: none)
  real fp [N_PATH];             // section poles, Hz (0: none)
  real i_nom = 10e-6;           // nominal tuning current
  real gm_exp = 1.0;            // gm against tuning current
  real t_bias = 0.5e-6;         // bias ramp after bias_en rises
  real idd = 0.0;               // active supply current, tuning excluded
  // THD of -43.4 dB at 5 uA, 200 kHz (thd bench, tt), and the noise fit of the noise bench, tt
  real thd_db = -43.4;
  real thd_amp = 5e-6;
  real noise_w = 14.9e-12;      // white density, A/rtHz
  real noise_fc = 117e3;        // flicker corner, Hz
  real seed_r = 1;

  // ---------------------------------------------------------------- sequencer

  logic bias_en, bias_en_b, clamp, clamp_b;

  saver_seq u_seq (
    .clk      (clk),
    .pd       (pd),
    .bias_en  (bias_en),
    .bias_en_b(bias_en_b),
    .clamp    (clamp),
    .clamp_b  (clamp_b),
    .ready    (ready)
  );

  // ---------------------------------------------------------------- parameter file

  task automatic load_params();
    string path, line, name;
    real value;
    int fd, n, lineno;
    // block values the file must hold: c1 c2 g1p g1n g2p g2n a_f
    bit [6:0] got;

    if (!$value$plusargs("saver_par=%s", path))
      $fatal(1, "saver_biquad: no parameter file (+saver_par=FILE)");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "saver_biquad: cannot open %s", path);
    foreach (fz[k]) begin
      fz[k] = 0.0;
      fp[k] = 0.0;
    end
    lineno = 0;
    got = '0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      lineno++;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      n = $sscanf(line, "%s %f", name, value);
      if (n != 2) $fatal(1, "saver_biquad: %s:%0d: unparsed line", path, lineno);
      // if chain: Icarus mis-compares strings in a case statement
      if (name == "c1") begin c1 = value;  got[0] = 1'b1; end
      else if (name == "c2") begin c2 = value;  got[1] = 1'b1; end
      else if (name == "g1p") begin g1p = value; got[2] = 1'b1; end
      else if (name == "g1n") begin g1n = value; got[3] = 1'b1; end
      else if (name == "g2p") begin g2p = value; got[4] = 1'b1; end
      else if (name == "g2n") begin g2n = value; got[5] = 1'b1; end
      else if (name == "a_f") begin a_f = value; got[6] = 1'b1; end
      else if (name == "fz_1p") fz[P_1P] = value;
      else if (name == "fp_1p") fp[P_1P] = value;
      else if (name == "fz_1n") fz[P_1N] = value;
      else if (name == "fp_1n") fp[P_1N] = value;
      else if (name == "fz_2p") fz[P_2P] = value;
      else if (name == "fp_2p") fp[P_2P] = value;
      else if (name == "fz_2n") fz[P_2N] = value;
      else if (name == "fp_2n") fp[P_2N] = value;
      else if (name == "fz_f") fz[P_F] = value;
      else if (name == "fp_f") fp[P_F] = value;
      else if (name == "i_nom") i_nom = value;
      else if (name == "gm_exp") gm_exp = value;
      else if (name == "t_bias") t_bias = value;
      else if (name == "idd") idd = value;
      else if (name == "thd_db") thd_db = value;
      else if (name == "thd_amp") thd_amp = value;
      else if (name == "noise_w") noise_w = value;
      else if (name == "noise_fc") noise_fc = value;
      else if (name == "seed") seed_r = value;
      else $fatal(1, "saver_biquad: %s:%0d: unknown parameter '%s'", path, lineno, name);
    end
    $fclose(fd);
    if (got != '1)
      $fatal(1, "saver_biquad: %s: block values missing (c1 c2 g1p g1n g2p g2n a_f: %b)",
             path, got);
    if (c1 <= 0.0 || c2 <= 0.0 || i_nom <= 0.0 || t_bias <= 0.0)
      $fatal(1, "saver_biquad: %s: c1, c2, i_nom and t_bias must be positive", path);
    foreach (fp[k])
      if (fz[k] < 0.0 || fp[k] < 0.0)
        $fatal(1, "saver_biquad: %s: negative section frequency", path);
  endtask

  // ---------------------------------------------------------------- sections

  // First-order section (1 + s/wz) / (1 + s/wp), bilinear: y = d u + r, where r holds the
  // previous step's u and y.
  real sec_d [N_PATH];
  real sec_u [N_PATH];
  real sec_y [N_PATH];
  real sec_b1 [N_PATH];
  real sec_a1 [N_PATH];
  real sec_a0 [N_PATH];

  // Section coefficients with every frequency scaled by k
  task automatic set_section(int p, real k);
    real kz, kp, b0;
    kz = (fz[p] > 0.0) ? 2.0 / (T_STEP * 2.0 * PI * fz[p] * k) : 0.0;
    kp = (fp[p] > 0.0) ? 2.0 / (T_STEP * 2.0 * PI * fp[p] * k) : 0.0;
    b0 = 1.0 + kz;
    sec_b1[p] = 1.0 - kz;
    sec_a0[p] = 1.0 + kp;
    sec_a1[p] = 1.0 - kp;
    sec_d[p] = b0 / sec_a0[p];
  endtask

  function automatic real sec_r(int p);
    return (sec_b1[p] * sec_u[p] - sec_a1[p] * sec_y[p]) / sec_a0[p];
  endfunction

  task automatic sec_commit(int p, real u);
    sec_y[p] = sec_d[p] * u + sec_r(p);
    sec_u[p] = u;
  endtask

  task automatic sec_reset();
    foreach (sec_u[p]) begin
      sec_u[p] = 0.0;
      sec_y[p] = 0.0;
    end
  endtask

  // ---------------------------------------------------------------- noise

  integer seed;
  real fl_x [N_FLICKER];
  real fl_rho [N_FLICKER];
  real fl_sig [N_FLICKER];
  real white_sig;

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // One-sided density noise_w^2 (1 + noise_fc / f). Each Lorentzian of variance s^2 and
  // corner fk gives 4 s^2 tau / (1 + (2 pi f tau)^2); two a decade sum to
  // s^2 2 / (ln 10 f), so s^2 = noise_w^2 noise_fc ln 10 / 2.
  task automatic noise_init();
    real fk;
    seed = $rtoi(seed_r);
    white_sig = noise_w * $sqrt(1.0 / (2.0 * T_STEP));
    for (int k = 0; k < N_FLICKER; k++) begin
      fk = 10.0 * 10.0 ** (k / 2.0);
      fl_rho[k] = $exp(-2.0 * PI * fk * T_STEP);
      fl_sig[k] = noise_w * $sqrt(noise_fc * $ln(10.0) / 2.0);
      fl_x[k] = fl_sig[k] * gauss();
    end
  endtask

  function automatic real noise_sample();
    real s;
    s = white_sig * gauss();
    for (int k = 0; k < N_FLICKER; k++) begin
      fl_x[k] = fl_rho[k] * fl_x[k] + fl_sig[k] * $sqrt(1.0 - fl_rho[k] ** 2) * gauss();
      s += fl_x[k];
    end
    return s;
  endfunction

  // ---------------------------------------------------------------- state

  real bias;                    // bias level, 0 to 1
  real v1, v2;                  // z1 and z2 about their rest level, V
  real i_zc, i_x2n;             // integrator currents of the last step
  real i_f;                     // follower input
  real a3;                      // cubic coefficient, 1/A^2
  real k1_last, k2_last;
  real i_vdd;                   // supply current, for power accounting
  event stepped;                // after each step, for benches

  // One step of the bilinear integrators. The loop has no delay, so each step solves the
  // two trapezoid equations for v1 and v2 together.
  task automatic step();
    real k1, k2, x, gg1p, gg1n, gg2p, gg2n, af, h1, h2;
    real al1, be1, c0, cc1, cc2, e0, e1, e2, v1n, v2n, izc, ix2n;

    // Bias ramp
    if (bias_en) bias = (bias + T_STEP / t_bias < 1.0) ? bias + T_STEP / t_bias : 1.0;
    else         bias = (bias - T_STEP / t_bias > 0.0) ? bias - T_STEP / t_bias : 0.0;
    i_vdd = bias * idd;

    if (bias_en !== 1'b1) begin
      v1 = 0.0; v2 = 0.0; i_zc = 0.0; i_x2n = 0.0; i_f = 0.0;
      sec_reset();
      ilp = 0.0; ihp = 0.0; ical = 0.0;
      return;
    end

    // Tuning
    k1 = (ibias1 > 0.0) ? (ibias1 / i_nom) ** gm_exp : 0.0;
    k2 = (ibias2 > 0.0) ? (ibias2 / i_nom) ** gm_exp : 0.0;
    if (k1 != k1_last || k2 != k2_last) begin
      set_section(P_1P, (k1 > 0.0) ? k1 : 1.0);
      set_section(P_1N, (k1 > 0.0) ? k1 : 1.0);
      set_section(P_2P, (k2 > 0.0) ? k2 : 1.0);
      set_section(P_2N, (k2 > 0.0) ? k2 : 1.0);
      set_section(P_F, (k2 > 0.0) ? k2 : 1.0);
      k1_last = k1;
      k2_last = k2;
    end
    gg1p = bias * k1 * g1p;
    gg1n = bias * k1 * g1n;
    gg2p = bias * k2 * g2p;
    gg2n = bias * k2 * g2n;
    af = bias * a_f;

    // Input: cubic term, then noise
    x = iin - a3 * iin * iin * iin;
    if (NOISE_EN) x += noise_sample();

    h1 = T_STEP / (2.0 * c1);
    h2 = T_STEP / (2.0 * c2);
    if (clamp) begin
      v1n = 0.0;
      v2n = 0.0;
    end else begin
      // v1 = al1 + be1 v2
      al1 = v1 + h1 * (i_x2n + gg2n * sec_r(P_2N));
      be1 = h1 * gg2n * sec_d[P_2N];
      // i_f = c0 + cc1 v1 + cc2 v2
      c0 = x + gg1n * sec_r(P_1N) + gg2p * sec_r(P_2P);
      cc1 = gg1n * sec_d[P_1N];
      cc2 = gg2p * sec_d[P_2P];
      // v2 = e0 + e1 v1 + e2 v2
      e0 = v2 + h2 * (i_zc + af * (sec_r(P_F) + sec_d[P_F] * c0));
      e1 = h2 * af * sec_d[P_F] * cc1;
      e2 = h2 * af * sec_d[P_F] * cc2;
      v2n = (e0 + e1 * al1) / (1.0 - e1 * be1 - e2);
      v1n = al1 + be1 * v2n;
    end

    // Currents at the new state
    i_f = x + gg1n * (sec_d[P_1N] * v1n + sec_r(P_1N)) + gg2p * (sec_d[P_2P] * v2n + sec_r(P_2P));
    izc = af * (sec_d[P_F] * i_f + sec_r(P_F));
    ix2n = gg2n * (sec_d[P_2N] * v2n + sec_r(P_2N));
    ilp = gg1p * (sec_d[P_1P] * v1n + sec_r(P_1P));
    ihp = izc;
    ical = izc;

    sec_commit(P_1P, v1n);
    sec_commit(P_1N, v1n);
    sec_commit(P_2P, v2n);
    sec_commit(P_2N, v2n);
    sec_commit(P_F, i_f);
    v1 = v1n;
    v2 = v2n;
    i_zc = izc;
    i_x2n = ix2n;
  endtask

  initial begin
    load_params();
    a3 = 4.0 * 10.0 ** (thd_db / 20.0) / (thd_amp * thd_amp);
    noise_init();
    bias = 0.0;
    k1_last = -1.0;
    k2_last = -1.0;
    v1 = 0.0; v2 = 0.0; i_zc = 0.0; i_x2n = 0.0; i_f = 0.0; i_vdd = 0.0;
    sec_reset();
    ilp = 0.0; ihp = 0.0; ical = 0.0;
    forever begin
      #(T_STEP_NS);
      step();
      ->stepped;
    end
  end

endmodule
