`timescale 1ns/1ps

// Self-checking test of the decode and switch-control logic: every comparator
// pattern with every done pattern, then the fast-start count after enable.
module megra_logic_test;

  logic [9:0] din;
  logic [9:0] dout;
  integer failures = 0;
  integer checks = 0;

  megra_logic dut (.din(din), .dout(dout));

  task automatic expect_equal(input integer got, input integer want, input string what);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %0d, want %0d (din %b)", what, got, want, din);
    end
  endtask

  // reference: majority by counting, half levels from their own comparators
  function automatic integer corrected(input logic [3:0] level, input integer k);
    integer below, above;
    below = (k == 0) ? 1 : level[k - 1];
    above = (k == 3) ? 0 : level[k + 1];
    return (below + level[k] + above) >= 2;
  endfunction

  initial begin
    integer pattern, ready, ones, half_a, half_b, previous;
    logic [3:0] code;

    // decode, selects and code: every pattern, reached through every partial done
    din = '0;
    #1;
    expect_equal(dout[8:6], 2, "code after reset");
    din[8] = 1'b1;
    previous = 2;
    for (pattern = 0; pattern < 16; pattern++) begin
      for (ready = 0; ready < 16; ready++) begin
        din = {1'b0, 1'b1, ready[3:0], pattern[3:0]};
        #1;
        if (ready != 15) begin
          expect_equal(dout[5:0], 0, "selects cleared before every comparator is done");
          expect_equal(dout[8:6], previous, "code held until every comparator is done");
        end
      end
      for (int k = 0; k < 4; k++) code[k] = corrected(pattern[3:0], k);
      ones = code[0] + code[1] + code[2] + code[3];
      half_a = code[0] + code[2] - 1;
      half_b = code[1] + code[3] - 1;
      expect_equal(dout[8:6], ones, "D + 2");
      expect_equal(dout[2:0], half_a == 1 ? 3'b001 : half_a == 0 ? 3'b010 : 3'b100, "half A select");
      expect_equal(dout[5:3], half_b == 1 ? 3'b001 : half_b == 0 ? 3'b010 : 3'b100, "half B select");
      expect_equal(half_a + half_b, ones - 2, "DAC level equals D");
      previous = ones;
    end

    // thermometer codes pass unchanged
    for (ones = 0; ones <= 4; ones++) begin
      din = {1'b0, 1'b1, 4'b0000, 4'((1 << ones) - 1)};
      #1;
      din[7:4] = 4'b1111;
      #1;
      expect_equal(dout[8:6], ones, "thermometer code");
    end

    // fast start: held while enable is low and for two clocks after it rises
    din = {1'b0, 1'b0, 4'b1111, 4'b0011};
    #1;
    expect_equal(dout[9], 1, "fast start while disabled");
    expect_equal($isunknown(dout), 0, "no unknown output after reset");
    din[8] = 1'b1;
    #1;
    expect_equal(dout[9], 1, "fast start right after enable");
    din[9] = 1'b1; #1; din[9] = 1'b0; #1;
    expect_equal(dout[9], 1, "fast start after one clock");
    din[9] = 1'b1; #1; din[9] = 1'b0; #1;
    expect_equal(dout[9], 0, "fast start over after two clocks");
    din[9] = 1'b1; #1; din[9] = 1'b0; #1;
    expect_equal(dout[9], 0, "fast start stays over");
    din[8] = 1'b0;
    #1;
    expect_equal(dout[9], 1, "fast start again once disabled");

    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
