// Real-number model of the Atrivo modulator, one loop update on each rising clock edge.
`timescale 1ns / 1ps

module atrivo_model (
  input  logic clk,
  input  logic reset,  // synchronous, active high
  output logic bs      // 1 = +full scale
);

  // PARAMETERS
  // The defaults are the typical corner's fast-mode values of the CI run, for benches that give no
  // plusargs. A run at a corner gives each of them as a plusarg (+a1=0.2477) from its block simulations.
  real fs_hz = 16.0e6;
  real full_scale_v = 0.5;
  real a1 = 0.2477, g = 0.0013, b2 = 0.4902, c2 = 0.2452;  // loop coefficients with sign
  real beta1 = 0.75, beta2 = 0.55;                          // integrator feedback factors
  real p2_ns = 30.7;                                        // integrating phase
  real tau1_ns = 1.18, slew1_v_ns = 0.43;                   // OTA1 settling
  real tau2_ns = 2.17, slew2_v_ns = 0.057;                  // OTA2 settling
  real ota1_inv_gain_0 = 0.00659, ota1_inv_gain_1 = -0.0002, ota1_inv_gain_2 = 0.0016;
  real ota1_inv_gain_3 = 0.0014, ota1_inv_gain_4 = 0.0018;  // 1/A1 against output volts
  real ota2_idle_db = 49.9, ota2_swing_db = 41.1, ota2_width_v = 0.0362;
  real cs1_pf = 1.003, temp_k = 300.15;
  real ota1_thermal_estimate_v2_hz = 4.5e-17, ota1_flicker_estimate_v2 = 2.7e-11, ota1_noise_gain = 1.333;
  real cmp_offset_v = 0.0, cmp_mismatch_v = 0.05, cmp_noise_v = 0.47e-3;
  real ron_vin_0 = 60.0, ron_vin_1 = 85.0, ron_vin_2 = 133.0, ron_vin_3 = 230.0, ron_vin_4 = 285.0;

  // INPUT
  real amplitude = 0.5;  // FS peak, -6 dBFS
  real dc = 0.0;         // FS
  real tone_bin = 597.0;
  real points = 262144.0;
  longint unsigned seed = 64'd20261225;
  integer noise_on = 1;

  localparam real PI = 3.14159265358979323846;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam integer SECTIONS = 11;            // flicker sections, two a decade
  localparam real SECTION_RATIO = 3.16227766016838;

  // STATE
  real x1, x2;            // integrator outputs, FS
  real v;                 // decision in use, +1 or -1
  real n;                 // cycle count
  real flicker [SECTIONS];
  real pole [SECTIONS];
  real section_sigma;
  longint unsigned rng;

  // DERIVED NOISE LEVELS, FS rms a cycle
  real sigma_ktc1, sigma_cg, sigma_ktc2, sigma_ota1, sigma_cmp, offset_fs;

  // RANDOM NUMBERS
  // xorshift64* with Box-Muller, so both simulators draw the same sequence
  task automatic uniform(output real value);
    longint unsigned product;
    rng = rng ^ (rng >> 12);
    rng = rng ^ (rng << 25);
    rng = rng ^ (rng >> 27);
    product = rng * 64'h2545F4914F6CDD1D;
    value = (real'(product >> 11) + 0.5) / 9007199254740992.0;
  endtask

  task automatic gaussian(output real value);
    real u1, u2;
    uniform(u1);
    uniform(u2);
    value = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endtask

  // GAIN, LEAKAGE AND SETTLING
  function automatic real inverse_gain1(input real volts);
    return ota1_inv_gain_0 + volts * (ota1_inv_gain_1 + volts * (ota1_inv_gain_2
           + volts * (ota1_inv_gain_3 + volts * ota1_inv_gain_4)));
  endfunction

  function automatic real inverse_gain2(input real volts);
    real idle, swing, shape;
    idle = $pow(10.0, -ota2_idle_db / 20.0);
    swing = $pow(10.0, -ota2_swing_db / 20.0);
    shape = 1.0 / $cosh(volts / (2.0 * ota2_width_v));
    return swing - (swing - idle) * shape * shape;
  endfunction

  // Charge conservation at a summing node held at -vout/A: x[n+1] = p x[n] + ...,
  // p = (1 + 1/A) / (1 + 1/(A beta))
  function automatic real pole_of(input real inverse_gain, input real beta);
    return (1.0 + inverse_gain) / (1.0 + inverse_gain / beta);
  endfunction

  // Step reached at the end of p2. The measured coefficients hold the linear settling error, so the
  // step is first scaled up by it; a step beyond slew x tau slews until slew x tau is left, then decays.
  function automatic real settle(input real step_v, input real tau_ns, input real slew_v_ns);
    real linear, ideal, magnitude, slewing;
    linear = 1.0 - $exp(-p2_ns / tau_ns);
    ideal = step_v / linear;
    magnitude = (ideal < 0.0) ? -ideal : ideal;
    if (magnitude <= slew_v_ns * tau_ns) return step_v;
    slewing = magnitude / slew_v_ns - tau_ns;
    if (slewing >= p2_ns) return (ideal < 0.0) ? -slew_v_ns * p2_ns : slew_v_ns * p2_ns;
    magnitude = magnitude - slew_v_ns * tau_ns * $exp(-(p2_ns - slewing) / tau_ns);
    return (ideal < 0.0) ? -magnitude : magnitude;
  endfunction

  // INPUT SWITCH
  // Ron at 0.35, 0.475, 0.6, 0.725 and 0.85 V, linear between; each side lags by Ron Cs1
  function automatic real ron_vin(input real volts);
    real position, fraction, low, high;
    integer index;
    position = (volts - 0.35) / 0.125;
    if (position < 0.0) position = 0.0;
    if (position > 4.0) position = 4.0;
    index = $rtoi(position);
    if (index > 3) index = 3;
    fraction = position - index;
    case (index)
      0: begin low = ron_vin_0; high = ron_vin_1; end
      1: begin low = ron_vin_1; high = ron_vin_2; end
      2: begin low = ron_vin_2; high = ron_vin_3; end
      default: begin low = ron_vin_3; high = ron_vin_4; end
    endcase
    return low + fraction * (high - low);
  endfunction

  function automatic real input_at(input real seconds);
    return dc + amplitude * $sin(2.0 * PI * tone_bin / points * fs_hz * seconds);
  endfunction

  // SETUP
  initial begin
    void'($value$plusargs("fs_hz=%f", fs_hz));
    void'($value$plusargs("full_scale_v=%f", full_scale_v));
    void'($value$plusargs("a1=%f", a1));
    void'($value$plusargs("g=%f", g));
    void'($value$plusargs("b2=%f", b2));
    void'($value$plusargs("c2=%f", c2));
    void'($value$plusargs("beta1=%f", beta1));
    void'($value$plusargs("beta2=%f", beta2));
    void'($value$plusargs("p2_ns=%f", p2_ns));
    void'($value$plusargs("tau1_ns=%f", tau1_ns));
    void'($value$plusargs("slew1_v_ns=%f", slew1_v_ns));
    void'($value$plusargs("tau2_ns=%f", tau2_ns));
    void'($value$plusargs("slew2_v_ns=%f", slew2_v_ns));
    void'($value$plusargs("ota1_inv_gain_0=%f", ota1_inv_gain_0));
    void'($value$plusargs("ota1_inv_gain_1=%f", ota1_inv_gain_1));
    void'($value$plusargs("ota1_inv_gain_2=%f", ota1_inv_gain_2));
    void'($value$plusargs("ota1_inv_gain_3=%f", ota1_inv_gain_3));
    void'($value$plusargs("ota1_inv_gain_4=%f", ota1_inv_gain_4));
    void'($value$plusargs("ota2_idle_db=%f", ota2_idle_db));
    void'($value$plusargs("ota2_swing_db=%f", ota2_swing_db));
    void'($value$plusargs("ota2_width_v=%f", ota2_width_v));
    void'($value$plusargs("cs1_pf=%f", cs1_pf));
    void'($value$plusargs("temp_k=%f", temp_k));
    void'($value$plusargs("ota1_thermal_estimate_v2_hz=%f", ota1_thermal_estimate_v2_hz));
    void'($value$plusargs("ota1_flicker_estimate_v2=%f", ota1_flicker_estimate_v2));
    void'($value$plusargs("ota1_noise_gain=%f", ota1_noise_gain));
    void'($value$plusargs("cmp_offset_v=%f", cmp_offset_v));
    void'($value$plusargs("cmp_mismatch_v=%f", cmp_mismatch_v));
    void'($value$plusargs("cmp_noise_v=%f", cmp_noise_v));
    void'($value$plusargs("ron_vin_0=%f", ron_vin_0));
    void'($value$plusargs("ron_vin_1=%f", ron_vin_1));
    void'($value$plusargs("ron_vin_2=%f", ron_vin_2));
    void'($value$plusargs("ron_vin_3=%f", ron_vin_3));
    void'($value$plusargs("ron_vin_4=%f", ron_vin_4));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("dc=%f", dc));
    void'($value$plusargs("tone_bin=%f", tone_bin));
    void'($value$plusargs("points=%f", points));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("noise_on=%d", noise_on));

    // kT/C of Cs1 on both sides in both phases; Cg (g Ci1) likewise into x1; Cs2 and Cd2 into x2.
    // Ci1 = 4 Cs1 and Ci2 = 0.496 Cs1 by design.
    sigma_ktc1 = $sqrt(4.0 * BOLTZMANN * temp_k / (cs1_pf * 1e-12)) / full_scale_v;
    sigma_cg = $sqrt(4.0 * BOLTZMANN * temp_k * (g < 0.0 ? -g : g) / (4.0 * cs1_pf * 1e-12)) / full_scale_v;
    sigma_ktc2 = $sqrt(4.0 * BOLTZMANN * temp_k * (b2 + c2) / (0.496 * cs1_pf * 1e-12)) / full_scale_v;
    // OTA1's white noise is sampled at the end of p2 through the closed loop, 1/(4 tau) of bandwidth
    sigma_ota1 = $sqrt(ota1_thermal_estimate_v2_hz / (4.0 * tau1_ns * 1e-9)) * ota1_noise_gain / full_scale_v;
    sigma_cmp = cmp_noise_v / full_scale_v;
    offset_fs = (cmp_offset_v + cmp_mismatch_v) / full_scale_v;

    // Flicker as a sum of first-order sections from fs/2^19 up, each of variance K ln(ratio), which
    // sums to a density of K/f within the sections' span
    section_sigma = $sqrt(ota1_flicker_estimate_v2 * $ln(SECTION_RATIO)) * ota1_noise_gain / full_scale_v;
    rng = seed;
    for (int k = 0; k < SECTIONS; k++) begin
      pole[k] = $exp(-2.0 * PI * $pow(SECTION_RATIO, k) / 524288.0);
      flicker[k] = 0.0;
    end
  end

  // LOOP
  always @(posedge clk) begin
    real sample, lag_p, lag_n, seconds, noise1, noise_cg, noise2, noise_cmp, z;
    real step1, step2, next1, next2;
    if (reset) begin
      x1 <= 0.0;
      x2 <= 0.0;
      v <= 1.0;
      n <= 0.0;
      bs <= 1'b1;
      for (int k = 0; k < SECTIONS; k++) flicker[k] = 0.0;
    end else begin
      // input sampled as p1d opens, each side late by its switch's Ron Cs1
      seconds = n / fs_hz;
      lag_p = ron_vin(0.6 + 0.5 * full_scale_v * input_at(seconds)) * cs1_pf * 1e-12;
      lag_n = ron_vin(0.6 - 0.5 * full_scale_v * input_at(seconds)) * cs1_pf * 1e-12;
      sample = 0.5 * (input_at(seconds - lag_p) + input_at(seconds - lag_n));

      noise1 = 0.0;
      noise_cg = 0.0;
      noise2 = 0.0;
      noise_cmp = 0.0;
      if (noise_on != 0) begin
        gaussian(z);
        noise1 = sigma_ktc1 * z;
        gaussian(z);
        noise1 = noise1 + sigma_ota1 * z;
        for (int k = 0; k < SECTIONS; k++) begin
          gaussian(z);
          flicker[k] = pole[k] * flicker[k] + $sqrt(1.0 - pole[k] * pole[k]) * section_sigma * z;
          noise1 = noise1 + flicker[k];
        end
        gaussian(z);
        noise_cg = sigma_cg * z;
        gaussian(z);
        noise2 = sigma_ktc2 * z;
        gaussian(z);
        noise_cmp = sigma_cmp * z;
      end

      // first integrator: leak, input and DAC through a1, resonator through g
      step1 = (pole_of(inverse_gain1(x1 * full_scale_v), beta1) - 1.0) * x1
              + a1 * (sample + noise1 - v) - g * x2 + noise_cg;
      next1 = x1 + settle(step1 * full_scale_v, tau1_ns, slew1_v_ns) / full_scale_v;

      // second integrator: x1 as Cs2 sampled it in p1
      step2 = (pole_of(inverse_gain2(x2 * full_scale_v), beta2) - 1.0) * x2 + b2 * x1 - c2 * v + noise2;
      next2 = x2 + settle(step2 * full_scale_v, tau2_ns, slew2_v_ns) / full_scale_v;

      // comparator at the p2 fall
      x1 <= next1;
      x2 <= next2;
      v <= (next2 + offset_fs + noise_cmp >= 0.0) ? 1.0 : -1.0;
      bs <= (next2 + offset_fs + noise_cmp >= 0.0);
      n <= n + 1.0;
    end
  end

endmodule
