`timescale 1ns/1ps

// Sub-ADC decode and MDAC switch control. The comparator code is bubble-corrected
// and decoded into the six DAC selects and D + 2 ahead of one register, which
// captures both on the rising edge of RELEASE (every comparator done, or the bound
// replica). The select half of the register is cleared while PHI1 is high, so a
// select can only rise from 0 to the code captured on this release, never show the
// previous one. The D half is not cleared and holds to the next release.
module megra_logic (
  input  logic [7:0] din,
  output logic [9:0] dout
);

  logic [3:0] level;
  logic       release_edge;
  logic       enable;
  logic       phi1;

  // din[5] carries ARM from the release cell and is not used
  assign level        = din[3:0];
  assign release_edge = din[4];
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

  // DAC selects, half A from code 0 and 2, half B from code 1 and 3
  logic [5:0] choice;

  assign choice[0] =  code[0] &  code[2];
  assign choice[1] =  code[0] ^  code[2];
  assign choice[2] = ~code[0] & ~code[2];
  assign choice[3] =  code[1] &  code[3];
  assign choice[4] =  code[1] ^  code[3];
  assign choice[5] = ~code[1] & ~code[3];

  // output code D + 2, the ones count
  logic [2:0] count_of_ones;

  assign count_of_ones = {2'b00, code[0]} + {2'b00, code[1]} + {2'b00, code[2]} + {2'b00, code[3]};

  // Code register, one edge for the selects and D. Only the selects are cleared
  // in PHI1, which keeps the previous conversion's select off until the release.
  logic       clear;
  logic [5:0] select;
  logic [2:0] result;

  assign clear = phi1 | ~enable;

  always_ff @(posedge release_edge or posedge clear) begin
    if (clear)
      select <= 6'b0;
    else
      select <= choice;
  end

  always_ff @(posedge release_edge or negedge enable) begin
    if (!enable)
      result <= 3'd2;
    else
      result <= count_of_ones;
  end

  // CMFB fast start, held for four PHI1 rising edges after enable: the bias lines
  // take up to about 63 ns (slow_1p08V_85C), and the sense capacitors are charged
  // to the final VCTRL only once they are up. The count starts at the first PHI1
  // falling edge after enable, so a rising edge that comes with the enable edge is
  // never counted, whichever is a few picoseconds ahead.
  localparam logic [2:0] FAST_CLOCKS = 3'd4;

  logic       settled;
  logic [2:0] count;

  always_ff @(negedge phi1 or negedge enable) begin
    if (!enable)
      settled <= 1'b0;
    else
      settled <= 1'b1;
  end

  always_ff @(posedge phi1 or negedge enable) begin
    if (!enable)
      count <= 3'd0;
    else if (settled && count != FAST_CLOCKS)
      count <= count + 3'd1;
  end

  assign dout = {count != FAST_CLOCKS, result, select};

endmodule
