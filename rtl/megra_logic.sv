`timescale 1ns/1ps

// Sub-ADC decode and MDAC switch control. The release cell fires RELEASE when
// every comparator is done or when the bound replica fires, whichever is first,
// and one register captures the bubble-corrected code on that edge. The DAC
// selects and the output code D + 2 both come from that register, so they always
// agree. The selects are armed by ARM, a later copy of RELEASE, so the register
// has settled before any driver sees it, and they are cleared while PHI1 is high.
module megra_logic (
  input  logic [7:0] din,
  output logic [9:0] dout
);

  logic [3:0] level;
  logic       release_edge;
  logic       arm;
  logic       enable;
  logic       phi1;

  assign level        = din[3:0];
  assign release_edge = din[4];
  assign arm          = din[5];
  assign enable       = din[6];
  assign phi1         = din[7];

  // bubble correction, with a virtual 1 below the lowest level and a 0 above the highest
  function automatic logic majority(input logic x, input logic y, input logic z);
    return (x & y) | (x & z) | (y & z);
  endfunction

  logic [3:0] code;

  assign code[0] = majority(1'b1,     level[0], level[1]);
  assign code[1] = majority(level[0], level[1], level[2]);
  assign code[2] = majority(level[1], level[2], level[3]);
  assign code[3] = majority(level[2], level[3], 1'b0);

  // code register, reset to D = 0
  logic [3:0] held;

  always_ff @(posedge release_edge or negedge enable) begin
    if (!enable)
      held <= 4'b0011;
    else
      held <= code;
  end

  // select enable, cleared while PHI1 is high
  logic clear;
  logic armed;

  assign clear = phi1 | ~enable;

  always_ff @(posedge arm or posedge clear) begin
    if (clear)
      armed <= 1'b0;
    else
      armed <= 1'b1;
  end

  // DAC selects, half A from code 0 and 2, half B from code 1 and 3
  logic [5:0] select;

  assign select[0] = armed &  held[0] &  held[2];
  assign select[1] = armed & (held[0] ^  held[2]);
  assign select[2] = armed & ~held[0] & ~held[2];
  assign select[3] = armed &  held[1] &  held[3];
  assign select[4] = armed & (held[1] ^  held[3]);
  assign select[5] = armed & ~held[1] & ~held[3];

  // output code D + 2
  logic [2:0] result;

  assign result = {2'b00, held[0]} + {2'b00, held[1]} + {2'b00, held[2]} + {2'b00, held[3]};

  // CMFB fast start, held for two PHI1 rising edges after enable. The count
  // starts at the first PHI1 falling edge after enable, so a rising edge that
  // comes with the enable edge is never one of the two, whichever is a few
  // picoseconds ahead.
  logic       settled;
  logic [1:0] count;

  always_ff @(negedge phi1 or negedge enable) begin
    if (!enable)
      settled <= 1'b0;
    else
      settled <= 1'b1;
  end

  always_ff @(posedge phi1 or negedge enable) begin
    if (!enable)
      count <= 2'd0;
    else if (settled && count != 2'd2)
      count <= count + 2'd1;
  end

  assign dout = {count != 2'd2, result, select};

endmodule
