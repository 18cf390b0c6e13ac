`timescale 1ns/1ps

// Sub-ADC decode and MDAC switch control. The four comparator decisions are
// bubble-corrected by a three-input majority, and both the DAC selects and the
// output code come from the corrected thermometer code, so they always agree.
// Selects stay cleared until every comparator reports a finished decision,
// which also covers the reset phase, so a DAC switch never closes on a stale code.
// The output code is registered when the last comparator finishes, so it changes
// once a conversion and holds until the next decision.
module megra_logic (
  input  logic [9:0] din,
  output logic [9:0] dout
);

  logic [3:0] level;
  logic [3:0] done;
  logic       enable;
  logic       phi1;

  assign level  = din[3:0];
  assign done   = din[7:4];
  assign enable = din[8];
  assign phi1   = din[9];

  // bubble correction, with a virtual 1 below the lowest level and a 0 above the highest
  function automatic logic majority(input logic x, input logic y, input logic z);
    return (x & y) | (x & z) | (y & z);
  endfunction

  logic [3:0] code;

  assign code[0] = majority(1'b1,     level[0], level[1]);
  assign code[1] = majority(level[0], level[1], level[2]);
  assign code[2] = majority(level[1], level[2], level[3]);
  assign code[3] = majority(level[2], level[3], 1'b0);

  // DAC selects, half A from code 0 and 2, half B from code 1 and 3
  logic decided;
  logic [5:0] select;

  assign decided = &done;

  assign select[0] = decided &  code[0] &  code[2];
  assign select[1] = decided & (code[0] ^  code[2]);
  assign select[2] = decided & ~code[0] & ~code[2];
  assign select[3] = decided &  code[1] &  code[3];
  assign select[4] = decided & (code[1] ^  code[3]);
  assign select[5] = decided & ~code[1] & ~code[3];

  // output code D + 2, registered so that the comparators' staggered edges never
  // reach the output as glitches shorter than the output delay
  logic [2:0] ones;
  logic [2:0] result;

  assign ones = {2'b00, code[0]} + {2'b00, code[1]} + {2'b00, code[2]} + {2'b00, code[3]};

  always_ff @(posedge decided or negedge enable) begin
    if (!enable)
      result <= 3'd2;
    else
      result <= ones;
  end

  // CMFB fast start, held for two clocks after enable
  logic [1:0] count;

  always_ff @(posedge phi1 or negedge enable) begin
    if (!enable)
      count <= 2'd0;
    else if (count != 2'd2)
      count <= count + 2'd1;
  end

  assign dout = {count != 2'd2, result, select};

endmodule
