// Real-number model of the dunring ring, its amplitude loop and its slicer.

`timescale 1ns / 1ps

module dunring_model (
  input  logic       en,
  input  logic [6:0] code,
  output logic       slice,
  output real        f_khz,
  output real        amp_mv
);

  localparam int DAC = 9;                         // dac runs along the code axis
  localparam int CURVE = 8;                       // section runs along the bias axis
  localparam int GROWTH = 9;                      // envelope runs along VCTL
  localparam real STEP_US = 0.5;                  // envelope and loop update
  localparam int DELAY_STEPS = 16;                // longest delay the loop takes, in steps

  // PARAMETERS, written by the model bench from block runs at one corner
  real bias_base_na;                              // dac: section bias at code 0
  real bias_bit_na [7];                           // dac: bias added by each bit alone
  real dac_sum_na [DAC];                          // dac: base plus the bits' own shares, ascending
  real dac_out_na [DAC];                          // dac: bias measured at those codes
  real curve_bias_na [CURVE];                     // section: bias points
  real curve_f_khz [CURVE];                       // section: -45 deg point at the settled VCTL
  real growth_vctl_v [GROWTH];                    // section: VCTL points at mid code
  real growth_per_us [GROWTH];                    // section: ln(gain)/group delay at those points
  real growth_f_khz;                              // section: frequency of the growth runs
  real loop_kp_v_per_mv;                          // detector and PI: proportional gain
  real loop_ki_v_per_mv_us;                       // detector and PI: integral gain
  real loop_tau_us;                               // detector and PI: low-pass ahead of the integrator
  real loop_delay_us;                             // detector and PI: delay
  real amp_set_mv;                                // detector: balance amplitude
  real vctl_preset_v;                             // loop filter: VCTL while PRE is high
  real vctl_min_v;                                // loop filter: lower clamp
  real vctl_max_v;                                // loop filter: upper clamp
  real preset_us;                                 // kick: PRE length after EN
  real kick_mv;                                   // kick: amplitude the pulse leaves
  real slice_min_mv;                              // slicer: amplitude below which SLICE stops

  // FREQUENCY PER CODE
  // The bits add up in the array, and the mirror into the sections compresses the sum at high codes.
  function automatic real bias_at(input logic [6:0] c);
    real sum, share;
    int i;
    sum = bias_base_na;
    for (int k = 0; k < 7; k++)
      if (c[k]) sum += bias_bit_na[k];
    i = 0;
    while (i < DAC - 2 && sum > dac_sum_na[i + 1]) i++;
    share = (sum - dac_sum_na[i]) / (dac_sum_na[i + 1] - dac_sum_na[i]);
    return dac_out_na[i] + share * (dac_out_na[i + 1] - dac_out_na[i]);
  endfunction

  // Gm follows a power of the bias between points, so the curve is read in log-log.
  function automatic real frequency_at_bias(input real bias);
    int i;
    real slope;
    i = 0;
    while (i < CURVE - 2 && bias > curve_bias_na[i + 1]) i++;
    slope = $ln(curve_f_khz[i + 1] / curve_f_khz[i]) / $ln(curve_bias_na[i + 1] / curve_bias_na[i]);
    return curve_f_khz[i] * $exp(slope * $ln(bias / curve_bias_na[i]));
  endfunction

  function automatic real frequency_at(input logic [6:0] c);
    return frequency_at_bias(bias_at(c));
  endfunction

  // ENVELOPE GROWTH AGAINST VCTL
  // The growth runs sit at one frequency. The group delay scales with the period, so the
  // rate scales with the frequency in use.
  function automatic real growth_at(input real vctl, input real f);
    int i;
    real share;
    i = 0;
    while (i < GROWTH - 2 && vctl > growth_vctl_v[i + 1]) i++;
    share = (vctl - growth_vctl_v[i]) / (growth_vctl_v[i + 1] - growth_vctl_v[i]);
    return (growth_per_us[i] + share * (growth_per_us[i + 1] - growth_per_us[i])) * f / growth_f_khz;
  endfunction

  function automatic real settled_vctl();
    real low, high, middle;
    low = growth_vctl_v[0];
    high = growth_vctl_v[GROWTH - 1];
    for (int n = 0; n < 60; n++) begin
      middle = 0.5 * (low + high);
      if (growth_at(middle, growth_f_khz) > 0.0) high = middle;
      else low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // LOOP GAIN AND PHASE MARGIN
  // T(s) = (kp + ki/s) e^(-s delay) / (1 + s tau) * (dsigma/dVCTL) * A / s, with s in rad/us
  function automatic real growth_slope(input real f);
    real v0;
    v0 = settled_vctl();
    return (growth_at(v0 + 0.005, f) - growth_at(v0 - 0.005, f)) / 0.01;
  endfunction

  function automatic real loop_magnitude(input real w, input real f);
    real controller;
    controller = $sqrt(loop_kp_v_per_mv ** 2 + (loop_ki_v_per_mv_us / w) ** 2);
    return controller / $sqrt(1.0 + (w * loop_tau_us) ** 2) * growth_slope(f) * amp_set_mv / w;
  endfunction

  function automatic real phase_margin_deg(input real f);
    real low, high, w;
    low = 1e-6;
    high = 10.0;
    for (int n = 0; n < 80; n++) begin
      w = $sqrt(low * high);
      if (loop_magnitude(w, f) > 1.0) low = w;
      else high = w;
    end
    w = $sqrt(low * high);
    return ($atan2(w * loop_kp_v_per_mv, loop_ki_v_per_mv_us) - $atan(w * loop_tau_us) - w * loop_delay_us)
           * 180.0 / 3.141592653589793;
  endfunction

  function automatic real crossover_khz(input real f);
    real low, high, w;
    low = 1e-6;
    high = 10.0;
    for (int n = 0; n < 80; n++) begin
      w = $sqrt(low * high);
      if (loop_magnitude(w, f) > 1.0) low = w;
      else high = w;
    end
    return $sqrt(low * high) * 1e3 / (2.0 * 3.141592653589793);
  endfunction

  // PARAMETER FILE
  task automatic read_parameters();
    string path, line, key;
    int fd, count, seen;
    real v [9];
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model: no +model_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot read %s", path);
    seen = 0;
    while ($fgets(line, fd)) begin
      count = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f", key, v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7], v[8]);
      if (count < 1 || key.substr(0, 0) == "#") continue;
      if (key == "bias_base_na") begin check_count(key, count, 1); bias_base_na = v[0]; end
      else if (key == "bias_bit_na") begin check_count(key, count, 7); foreach (bias_bit_na[k]) bias_bit_na[k] = v[k]; end
      else if (key == "dac_sum_na") begin check_count(key, count, DAC); foreach (dac_sum_na[k]) dac_sum_na[k] = v[k]; end
      else if (key == "dac_out_na") begin check_count(key, count, DAC); foreach (dac_out_na[k]) dac_out_na[k] = v[k]; end
      else if (key == "curve_bias_na") begin check_count(key, count, CURVE); foreach (curve_bias_na[k]) curve_bias_na[k] = v[k]; end
      else if (key == "curve_f_khz") begin check_count(key, count, CURVE); foreach (curve_f_khz[k]) curve_f_khz[k] = v[k]; end
      else if (key == "growth_vctl_v") begin check_count(key, count, GROWTH); foreach (growth_vctl_v[k]) growth_vctl_v[k] = v[k]; end
      else if (key == "growth_per_us") begin check_count(key, count, GROWTH); foreach (growth_per_us[k]) growth_per_us[k] = v[k]; end
      else if (key == "growth_f_khz") begin check_count(key, count, 1); growth_f_khz = v[0]; end
      else if (key == "loop_kp_v_per_mv") begin check_count(key, count, 1); loop_kp_v_per_mv = v[0]; end
      else if (key == "loop_ki_v_per_mv_us") begin check_count(key, count, 1); loop_ki_v_per_mv_us = v[0]; end
      else if (key == "loop_tau_us") begin check_count(key, count, 1); loop_tau_us = v[0]; end
      else if (key == "loop_delay_us") begin check_count(key, count, 1); loop_delay_us = v[0]; end
      else if (key == "amp_set_mv") begin check_count(key, count, 1); amp_set_mv = v[0]; end
      else if (key == "vctl_preset_v") begin check_count(key, count, 1); vctl_preset_v = v[0]; end
      else if (key == "vctl_min_v") begin check_count(key, count, 1); vctl_min_v = v[0]; end
      else if (key == "vctl_max_v") begin check_count(key, count, 1); vctl_max_v = v[0]; end
      else if (key == "preset_us") begin check_count(key, count, 1); preset_us = v[0]; end
      else if (key == "kick_mv") begin check_count(key, count, 1); kick_mv = v[0]; end
      else if (key == "slice_min_mv") begin check_count(key, count, 1); slice_min_mv = v[0]; end
      else $fatal(1, "model: unknown parameter %s in %s", key, path);
      seen++;
    end
    $fclose(fd);
    if (seen != 20) $fatal(1, "model: %0d of 20 parameters in %s", seen, path);
    if (loop_tau_us < 0.0 || loop_delay_us < 0.0 || loop_delay_us > DELAY_STEPS * STEP_US)
      $fatal(1, "model: loop_tau_us %f or loop_delay_us %f out of range", loop_tau_us, loop_delay_us);
  endtask

  function automatic void check_count(input string key, input int count, input int values);
    if (count != values + 1) $fatal(1, "model: %s takes %0d values, %0d given", key, values, count - 1);
  endfunction

  // ENVELOPE AND LOOP
  real vctl_v;                                    // steering of the negative conductance
  real integral_v;                                // integrator, VCTL less its preset
  real lagged_mv;                                 // detector error after its low-pass
  real error_mv;                                  // and after the delay
  real history_mv [DELAY_STEPS + 1];              // lagged error at the last steps, newest first
  realtime enabled_at;

  initial begin
    read_parameters();
    amp_mv = 0.0;
    vctl_v = vctl_min_v;
    integral_v = 0.0;
    lagged_mv = 0.0;
    error_mv = 0.0;
    foreach (history_mv[k]) history_mv[k] = 0.0;
    f_khz = 0.0;
  end

  always @(posedge en) enabled_at = $realtime;

  // DELAY OF THE DETECTOR, OTA AND PI NETWORK
  // The newest value goes in front, and the output is read between the two steps that
  // straddle the delay.
  function automatic real delayed(input real value);
    real steps, share;
    int i;
    for (int k = DELAY_STEPS; k > 0; k--) history_mv[k] = history_mv[k - 1];
    history_mv[0] = value;
    steps = loop_delay_us / STEP_US;
    i = int'($floor(steps));
    share = steps - i;
    if (i >= DELAY_STEPS) return history_mv[DELAY_STEPS];
    return history_mv[i] * (1.0 - share) + history_mv[i + 1] * share;
  endfunction

  always begin
    #(STEP_US * 1us);
    f_khz = frequency_at(code);
    if (!en) begin
      amp_mv = 0.0;
      vctl_v = vctl_min_v;
      integral_v = 0.0;
      lagged_mv = 0.0;
      error_mv = 0.0;
      foreach (history_mv[k]) history_mv[k] = 0.0;
    end else if ($realtime - enabled_at < preset_us * 1us) begin
      amp_mv = kick_mv;
      vctl_v = vctl_preset_v;
      integral_v = 0.0;
      lagged_mv = 0.0;
      error_mv = 0.0;
      foreach (history_mv[k]) history_mv[k] = 0.0;
    end else begin
      amp_mv = amp_mv * $exp(growth_at(vctl_v, f_khz) * STEP_US);
      if (loop_tau_us > 0.0) lagged_mv += (amp_mv - amp_set_mv - lagged_mv) * (1.0 - $exp(-STEP_US / loop_tau_us));
      else lagged_mv = amp_mv - amp_set_mv;
      error_mv = delayed(lagged_mv);
      integral_v -= loop_ki_v_per_mv_us * error_mv * STEP_US;
      vctl_v = vctl_preset_v + integral_v - loop_kp_v_per_mv * error_mv;

      // The clamps hold VCTL, and the integrator stops with it.
      if (vctl_v > vctl_max_v) begin
        integral_v -= vctl_v - vctl_max_v;
        vctl_v = vctl_max_v;
      end else if (vctl_v < vctl_min_v) begin
        integral_v += vctl_min_v - vctl_v;
        vctl_v = vctl_min_v;
      end
    end
  end

  // SLICER
  // Each half period is scheduled at the frequency in use when it starts.
  initial slice = 1'b0;

  always begin
    if (en && amp_mv > slice_min_mv && f_khz > 0.0) begin
      #(0.5e6 / f_khz * 1ns);
      slice = ~slice;
    end else begin
      #(STEP_US * 1us);
    end
  end

endmodule
