`timescale 1ns/1ps

// Known answers of the stage model: the sampled noise over many seeds, and
// a threshold shift that moves exactly the codes it should.
module model_test;

  megra_model stage ();

  initial begin
    string parameters;
    integer code, reference, failures, checks, sample, level;
    real vres, sum, squares, sigma, rms, vin;

    failures = 0;
    checks = 0;
    if (!$value$plusargs("params=%s", parameters)) $fatal(1, "model_test: no +params");
    stage.load(parameters);
    #1;

    // sampled noise at zero input: the residue's spread over the input gain
    stage.noise_on = 1'b1;
    stage.seed = 7;
    sum = 0.0;
    squares = 0.0;
    for (sample = 0; sample < 4000; sample++) begin
      stage.convert(0.05, 0, vres, code);
      sum += vres;
      squares += vres * vres;
    end
    rms = $sqrt(squares / 4000 - (sum / 4000) * (sum / 4000)) / 2.0;
    sigma = stage.sampled_sigma();
    $display("noise rms %.4e expected %.4e", rms, sigma);
    checks++;
    if (rms < 0.96 * sigma || rms > 1.04 * sigma) failures++;
    stage.noise_on = 1'b0;

    // A +20 mV shift of one level moves exactly the inputs between the level
    // and 20 mV above it one code down (trip points of plain.params).
    for (level = 0; level < 4; level += 2) begin
      for (sample = 0; sample < 121; sample++) begin
        vin = -0.6 + 0.01 * sample + 0.005;
        stage.level_offset[level] = 0.0;
        stage.convert(vin, 0, vres, reference);
        stage.level_offset[level] = 0.02;
        stage.convert(vin, 0, vres, code);
        checks++;
        if (vin > stage.trip[level] && vin < stage.trip[level] + 0.02 ? code != reference - 1 : code != reference) begin
          failures++;
          $display("FAIL level %0d shifted: vin %.4f gave D = %0d against %0d", level, vin, code, reference);
        end
      end
      stage.level_offset[level] = 0.0;
    end
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
