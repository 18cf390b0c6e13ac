`timescale 1ns/1ps

// Real-number model of the MEGRA stage, one 25 ns conversion per call of convert().
// The input is sampled with its kT/C noise, four thresholds with their offsets
// feed the product logic (megra_logic) for bubble correction, selects and D, and
// the residue is the charge balance of Cs, Cf and Cp with the OTA's finite gain.
// In PHI2 the output starts from the next stage's kick and settles from the
// moment the DAC closes: slewing, then a two-pole loop. Every parameter comes
// from block simulations at one corner, read by load() from a file of
// "name value" lines in SI units.
module megra_model;

  localparam real BOLTZMANN = 1.380649e-23;

  // parameters, named in the file by the lower-case index names
  typedef enum int {TEMP_K, VREF, CS_A, CS_B, CF, CP_SAMPLE, BETA, GAIN_DC, GAIN_FULL, SWING, CROSSING_HZ,
                    MARGIN_DEG, SLEW, DAC_S, DECIDE_S, LEVEL_S, BOUND_S, PHASE2_S, KICK_SHARE, OFFSET_V,
                    DAC_ERROR_M2, DAC_ERROR_M1, DAC_ERROR_P1, DAC_ERROR_P2, KICK_RESIDUE_V} index_t;
  localparam int COUNT = KICK_RESIDUE_V + 1;

  real value [COUNT];
  bit  given [COUNT];

  real trip [4];

  // settings of a run
  real    level_offset [4] = '{0.0, 0.0, 0.0, 0.0};
  bit     outer_off = 1'b0;
  bit     noise_on = 1'b0;
  integer seed = 1;
  integer force_code = 9;

  // product logic
  logic [7:0] din;
  logic [9:0] dout;

  megra_logic logic_core (.din(din), .dout(dout));

  function automatic string parameter_name(input int k);
    index_t index;
    string text;
    index = index_t'(k);
    text = index.name();
    for (int j = 0; j < text.len(); j++)
      if (text[j] >= "A" && text[j] <= "Z") text[j] = text[j] + 8'd32;
    return text;
  endfunction

  // parameter file
  task automatic load(input string path);
    integer file, found, k;
    string key;
    real number;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "megra_model: cannot open %s", path);
    for (k = 0; k < COUNT; k++) given[k] = 1'b0;
    for (k = 0; k < 4; k++) trip[k] = 1e9;
    while (!$feof(file)) begin
      found = $fscanf(file, "%s %f\n", key, number);
      if (found == 2) begin
        if (key.substr(0, 3) == "trip" && key.len() == 5 && key[4] >= "0" && key[4] <= "3")
          trip[key[4] - "0"] = number;
        else begin
          k = 0;
          while (k < COUNT && parameter_name(k) != key) k++;
          if (k == COUNT) $fatal(1, "megra_model: unknown parameter %s in %s", key, path);
          value[k] = number;
          given[k] = 1'b1;
        end
      end else if (found != -1)
        $fatal(1, "megra_model: unreadable line in %s", path);
    end
    $fclose(file);
    for (k = 0; k < COUNT; k++)
      if (!given[k]) $fatal(1, "megra_model: %s has no %s", path, parameter_name(k));
    for (k = 0; k < 4; k++)
      if (trip[k] > 1e8) $fatal(1, "megra_model: %s has no trip%0d", path, k);
  endtask

  // Gaussian numbers from the run's own seed
  function automatic real gaussian();
    real first, second;
    first = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    second = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979 * second);
  endfunction

  // sampled noise, input-referred: 2kT(Cs + Cf + Cp)/Cs^2, differential
  function automatic real sampled_sigma();
    real cs;
    cs = value[CS_A] + value[CS_B];
    return $sqrt(2.0 * BOLTZMANN * value[TEMP_K]
                 * (cs + value[CF] + value[CP_SAMPLE])) / cs;
  endfunction

  // Comparator decision time after PHI1D: longer within 10 mV of a level,
  // where the latch also works against the bit it held
  function automatic real decision_time(input real overdrive);
    return (overdrive < 0.01 && overdrive > -0.01) ? value[LEVEL_S] : value[DECIDE_S];
  endfunction

  // Gain of the OTA against the output, falling towards full swing
  function automatic real open_gain(input real output_v);
    real ratio;
    ratio = output_v / value[VREF];
    return value[GAIN_DC] - (value[GAIN_DC] - value[GAIN_FULL]) * ratio * ratio;
  endfunction

  // Closed-loop step of a two-pole loop that crosses at crossing_hz with
  // margin_deg: L(s) = K / (s (1 + s/p2)).
  function automatic real linear_step(input real time_s);
    real crossing, second_pole, gain, natural, damping, damped, phase;
    if (time_s <= 0.0) return 0.0;
    crossing = 2.0 * 3.14159265358979 * value[CROSSING_HZ];
    second_pole = crossing / $tan((90.0 - value[MARGIN_DEG]) * 3.14159265358979 / 180.0);
    gain = crossing * $sqrt(1.0 + (crossing / second_pole) * (crossing / second_pole));
    natural = $sqrt(gain * second_pole);
    damping = second_pole / (2.0 * natural);
    if (damping < 1.0) begin
      damped = natural * $sqrt(1.0 - damping * damping);
      phase = $acos(damping);
      return 1.0 - $exp(-damping * natural * time_s) * $sin(damped * time_s + phase) / $sqrt(1.0 - damping * damping);
    end
    damped = natural * $sqrt(damping * damping - 1.0);
    return 1.0 - $exp(-damping * natural * time_s)
                 * ($cosh(damped * time_s) + damping * natural / damped * $sinh(damped * time_s));
  endfunction

  // Output after time_s of PHI2 from start_v towards target_v: slewing while
  // the step is larger than the linear range, then the linear response.
  function automatic real settled(input real start_v, input real target_v, input real time_s);
    real step, size, linear_range, slewing;
    step = target_v - start_v;
    size = step < 0 ? -step : step;
    linear_range = value[SLEW] / (2.0 * 3.14159265358979 * value[CROSSING_HZ]);
    slewing = size > linear_range ? (size - linear_range) / value[SLEW] : 0.0;
    if (time_s < slewing)
      return start_v + (step < 0 ? -1.0 : 1.0) * value[SLEW] * time_s;
    return target_v - (step < 0 ? -1.0 : 1.0) * (size > linear_range ? linear_range : size)
                      * (1.0 - linear_step(time_s - slewing));
  endfunction

  // One conversion. next_level is the next stage's DAC level (-1, 0 or +1, in
  // Vref) that its sampling capacitor held in PHI1 and brings to the output as
  // PHI2 starts. force_code from -2 to 2 replaces the comparators' code.
  task automatic convert(input real vin, input integer next_level, output real vres, output integer code);
    real sampled, cs, cf, beta, target, open_loop, dac_time, latest, overdrive;
    integer half_a, half_b, k;
    logic [3:0] level;

    // sampling phase: PHI1 clears the selects and the release
    din[7] = 1'b1;
    din[5:4] = 2'b00;
    sampled = vin + (noise_on ? gaussian() * sampled_sigma() : 0.0);
    #11.9;

    // decisions after PHI1D, each with its own time
    din[7] = 1'b0;
    latest = 0.0;
    for (k = 0; k < 4; k++) begin
      overdrive = vin - (trip[k] + level_offset[k]);
      level[k] = overdrive > 0.0;
      if (decision_time(overdrive) > latest) latest = decision_time(overdrive);
    end
    if (outer_off) begin
      level[0] = 1'b1;
      level[3] = 1'b0;
    end
    if (force_code >= -2 && force_code <= 2) begin
      level = 4'((1 << (force_code + 2)) - 1);
      latest = value[DECIDE_S];
    end
    #0.15 din[3:0] = level;
    #0.1 din[4] = 1'b1;
    #0.1 din[5] = 1'b1;
    #0.25;

    // selects and D from the logic
    half_a = dout[0] ? 1 : dout[2] ? -1 : 0;
    half_b = dout[3] ? 1 : dout[5] ? -1 : 0;
    if (dout[0] + dout[1] + dout[2] != 1 || dout[3] + dout[4] + dout[5] != 1)
      $fatal(1, "megra_model: selects %b are not one-hot for each half", dout[5:0]);
    code = dout[8:6] - 2;

    // amplify phase: charge balance with the finite gain, iterated on the output
    cs = value[CS_A] + value[CS_B];
    cf = value[CF];
    beta = value[BETA];
    target = (cs * sampled - (value[CS_A] * half_a + value[CS_B] * half_b) * value[VREF]) / cf;
    open_loop = target;
    for (k = 0; k < 4; k++)
      open_loop = target / (1.0 + 1.0 / (open_gain(open_loop) * beta));
    // offset at zero residue, what the next stage's kick leaves, and the
    // error that each DAC level leaves
    open_loop = open_loop + value[OFFSET_V] + value[KICK_RESIDUE_V] * next_level;
    case (dout[8:6])
      3'd0: open_loop = open_loop + value[DAC_ERROR_M2];
      3'd1: open_loop = open_loop + value[DAC_ERROR_M1];
      3'd3: open_loop = open_loop + value[DAC_ERROR_P1];
      3'd4: open_loop = open_loop + value[DAC_ERROR_P2];
      default: ;
    endcase
    if (open_loop > value[SWING]) open_loop = value[SWING];
    if (open_loop < -value[SWING]) open_loop = -value[SWING];

    // The DAC closes at dac_s into PHI2, or later when a decision runs past
    // the ordinary one, never later than the bound.
    dac_time = value[DAC_S];
    if (latest > value[DECIDE_S])
      dac_time = dac_time + (latest > value[BOUND_S] ? value[BOUND_S] : latest) - value[DECIDE_S];
    vres = settled(value[KICK_SHARE] * next_level * value[VREF], open_loop, value[PHASE2_S] - dac_time);
    #12.5;
  endtask

  initial din = {1'b1, 1'b0, 6'b0};

  // reset of the logic, once at time zero
  initial #0.5 din[6] = 1'b1;

endmodule
