`timescale 1ns/1ps

// 12-bit pipelined ADC around the MEGRA stage model, one sample per call of convert().
// An ideal 3.5-bit first stage (14 levels, gain 8) whose levels all move together by a
// pseudo-random dither of up to one level spacing drives MEGRA with up to +-1.5 Vref.
// MEGRA's residue goes through six ideal 1.5-bit stages and a 2-bit flash, and the
// stage codes are added with their weights into the output code.
module megra_pipeline;

  localparam int BITS = 12;
  localparam int FIRST_LEVELS = 14;
  localparam int BACK_STAGES = 6;
  localparam int FIRST_GAIN = 8;

  megra_model stage ();

  // settings of a run
  real    reference;
  integer dither_seed = 1;

  // codes of the last sample
  integer first_code;
  integer stage_code;
  integer back_code [BACK_STAGES];
  integer flash_code;
  real    stage_input;
  real    dither;

  // MEGRA's kick comes from the DAC level of the first 1.5-bit stage's previous sample
  integer next_level = 0;

  task automatic setup(input string params, input integer seed, input bit outer_off);
    stage.load(params);
    stage.noise_on = 1'b1;
    stage.seed = seed;
    stage.outer_off = outer_off;
    dither_seed = seed ^ 32'h5a5a_3c3c;
    reference = stage.value[stage.VREF];
    next_level = 0;
  endtask

  // uniform over +-reference/8, one first-stage level spacing
  function automatic real next_dither();
    integer word;
    word = $random(dither_seed) & 32'hffff;
    return ((word + 0.5) / 65536.0 * 2.0 - 1.0) * reference / FIRST_GAIN;
  endfunction

  task automatic convert(input real vin, output integer code);
    real residue, level;
    integer k, sum;

    // first stage: levels at odd sixteenths of the reference, all moved by the dither
    dither = next_dither();
    first_code = -(FIRST_LEVELS / 2);
    for (k = 0; k < FIRST_LEVELS; k++) begin
      level = (2 * k - (FIRST_LEVELS - 1)) * reference / (2 * FIRST_GAIN) + dither;
      if (vin > level) first_code++;
    end
    stage_input = FIRST_GAIN * vin - first_code * reference;

    // MEGRA
    stage.convert(stage_input, next_level, residue, stage_code);

    // 1.5-bit back end and flash
    for (k = 0; k < BACK_STAGES; k++) begin
      back_code[k] = (residue > reference / 4.0) - (residue < -reference / 4.0);
      residue = 2.0 * residue - back_code[k] * reference;
    end
    next_level = back_code[0];
    flash_code = (residue >= -reference / 2.0) + (residue >= 0.0) + (residue >= reference / 2.0);

    // Overlap-and-add. The offset centres the code: 2^(BITS-1) less the flash's 1.5
    // and half an LSB, so an ideal chain gives floor(2^(BITS-1) (vin/reference + 1)).
    sum = (1 << (BITS - 1)) - 2 + first_code * (1 << (BITS - 4)) + stage_code * (1 << (BITS - 5)) + flash_code;
    for (k = 0; k < BACK_STAGES; k++)
      sum += back_code[k] * (1 << (BITS - 6 - k));
    if (sum < 0) sum = 0;
    if (sum > (1 << BITS) - 1) sum = (1 << BITS) - 1;
    code = sum;
  endtask

endmodule
