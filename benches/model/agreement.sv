`timescale 1ns/1ps

// Runs the stage model on the inputs of the residue bench. Each line of the
// input file gives vin, the next stage's level and the transistors' D; where
// the model picks another code, the conversion is repeated at the transistors'
// D, as an input on a decision level may take either.
module agreement;

  megra_model stage ();

  initial begin
    string parameters, inputs, outputs;
    integer source, sink, found, level, transistor_code, code, forced;
    real vin, vres;

    if (!$value$plusargs("params=%s", parameters)) $fatal(1, "agreement: no +params");
    if (!$value$plusargs("inputs=%s", inputs)) $fatal(1, "agreement: no +inputs");
    if (!$value$plusargs("outputs=%s", outputs)) $fatal(1, "agreement: no +outputs");
    stage.load(parameters);
    source = $fopen(inputs, "r");
    sink = $fopen(outputs, "w");
    if (source == 0 || sink == 0) $fatal(1, "agreement: cannot open %s or %s", inputs, outputs);
    #1;

    $fdisplay(sink, "vin vres code forced");
    while (!$feof(source)) begin
      found = $fscanf(source, "%f %d %d\n", vin, level, transistor_code);
      if (found != 3) $fatal(1, "agreement: unreadable line in %s", inputs);
      stage.force_code = 9;
      stage.convert(vin, level, vres, code);
      forced = 0;
      if (code != transistor_code) begin
        stage.force_code = transistor_code;
        stage.convert(vin, level, vres, code);
        forced = 1;
      end
      $fdisplay(sink, "%.9e %.9e %0d %0d", vin, vres, code, forced);
    end
    $fclose(sink);
    $finish;
  end

endmodule
