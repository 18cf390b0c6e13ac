`timescale 1ns/1ps

// Record of the pipeline model: a full-scale ramp or a sine, one sample a line
module pipeline_bench;

  megra_pipeline pipeline ();

  string  params, record, mode;
  integer samples, cycles, seed, outer_off, file, k, code;
  real    amplitude, vin;

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "pipeline_bench: no +params");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "pipeline_bench: no +record");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "pipeline_bench: no +mode");
    if (!$value$plusargs("samples=%d", samples) || samples < 1) $fatal(1, "pipeline_bench: no +samples");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "pipeline_bench: no +seed");
    if (!$value$plusargs("outer_off=%d", outer_off)) outer_off = 0;
    if (mode == "sine") begin
      if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "pipeline_bench: no +cycles");
      if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "pipeline_bench: no +amplitude");
    end else if (mode != "ramp")
      $fatal(1, "pipeline_bench: mode %s is neither ramp nor sine", mode);

    // the logic's reset settles at 0.5 ns
    #1;
    pipeline.setup(params, seed, outer_off != 0);
    $display("reference = %.9e", pipeline.reference);

    file = $fopen(record, "w");
    if (file == 0) $fatal(1, "pipeline_bench: cannot write %s", record);

    // Ramp samples sit in the middle of samples-th parts of the full scale, so an
    // ideal converter puts exactly samples/4096 of them into every code.
    for (k = 0; k < samples; k++) begin
      if (mode == "ramp")
        vin = pipeline.reference * (-1.0 + (2.0 * k + 1.0) / samples);
      else
        vin = amplitude * pipeline.reference
              * $sin(2.0 * 3.14159265358979323846 * ((longint'(cycles) * k) % samples) / samples);
      pipeline.convert(vin, code);
      if (mode == "ramp")
        $fdisplay(file, "%0d", code);
      else
        $fdisplay(file, "%.9e %0d", vin, code);
    end

    $fclose(file);
    $display("samples = %0d", samples);
    $finish;
  end

endmodule
