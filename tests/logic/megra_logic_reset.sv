`timescale 1ns/1ps

// Reset test: counts the unknown output bits with every input at its idle level
// and EN low, once with PHI1 low and once with PHI1 high, and again after the
// first conversion that follows EN.
module megra_logic_reset;

  logic [7:0] din_low;
  logic [7:0] din_high;
  logic [9:0] dout_low;
  logic [9:0] dout_high;

  megra_logic idle_low (.din(din_low), .dout(dout_low));
  megra_logic idle_high (.din(din_high), .dout(dout_high));

  integer unknowns = 0;

  task automatic count_unknowns(input logic [9:0] dout, input string when);
    for (int k = 0; k < 10; k++)
      if ($isunknown(dout[k])) begin
        unknowns++;
        $display("UNKNOWN dout[%0d] %s", k, when);
      end
  endtask

  // din = {PHI1, EN, ARM, REL, A3, A2, A1, A0}
  initial begin
    din_low = 8'b0000_0000;
    din_high = 8'b1000_0000;
    #2;
    count_unknowns(dout_low, "in reset with PHI1 low");
    count_unknowns(dout_high, "in reset with PHI1 high");

    // enable, then one conversion at D = 1
    din_low[6] = 1'b1;
    din_high[6] = 1'b1;
    #1;
    din_low[7] = 1'b1;
    din_high[7] = 1'b1;
    #11.9;
    din_low[7] = 1'b0;
    din_high[7] = 1'b0;
    #0.5;
    din_low[3:0] = 4'b0111;
    din_high[3:0] = 4'b0111;
    #0.1;
    din_low[4] = 1'b1;
    din_high[4] = 1'b1;
    #0.1;
    din_low[5] = 1'b1;
    din_high[5] = 1'b1;
    #1;
    count_unknowns(dout_low, "after the first conversion from PHI1 low");
    count_unknowns(dout_high, "after the first conversion from PHI1 high");

    $display("%0d unknown outputs", unknowns);
    $finish;
  end

endmodule
