`timescale 1ns/1ps

// Self-checking test of the decode and switch-control logic, with the release
// cell modelled beside it: RELEASE is every DONE or the bound, ARM follows it.
module megra_logic_test;

  logic [3:0] level;
  logic [3:0] done;
  logic       bound;
  logic       enable;
  logic       phi1;
  logic       release_edge;
  logic       arm;
  logic [7:0] din;
  logic [9:0] dout;
  integer failures = 0;
  integer checks = 0;

  // release cell
  assign release_edge = (&done) | bound;
  assign #0.1 arm = release_edge;
  assign din = {phi1, enable, arm, release_edge, level};

  megra_logic dut (.din(din), .dout(dout));

  task automatic expect_equal(input integer got, input integer want, input string what);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %0d, want %0d (din %b dout %b)", what, got, want, din, dout);
    end
  endtask

  // DAC level of one half from its three selects, 9 for a select pattern that is not one-hot
  function automatic integer half_level(input logic [2:0] select);
    case (select)
      3'b001:  return 1;
      3'b010:  return 0;
      3'b100:  return -1;
      default: return 9;
    endcase
  endfunction

  // The DAC and D must agree whenever any select is up.
  task automatic expect_agreement(input string what);
    if (dout[5:0] != 0)
      expect_equal(half_level(dout[2:0]) + half_level(dout[5:3]), dout[8:6] - 2, what);
  endtask

  // reference: majority by counting
  function automatic integer corrected(input logic [3:0] pattern, input integer k);
    integer below, above;
    below = (k == 0) ? 1 : pattern[k - 1];
    above = (k == 3) ? 0 : pattern[k + 1];
    return (below + pattern[k] + above) >= 2;
  endfunction

  function automatic integer ones_of(input logic [3:0] pattern);
    integer total = 0;
    for (int k = 0; k < 4; k++) total += corrected(pattern, k);
    return total;
  endfunction

  // PHI1 high resets the comparators, which lowers DONE and the bound
  task automatic reset_phase();
    phi1 = 1'b1;
    #0.2;
    done = 4'b0000;
    bound = 1'b0;
    #1;
    expect_equal(dout[5:0], 0, "selects cleared while PHI1 is high");
    phi1 = 1'b0;
    #1;
  endtask

  initial begin
    integer pattern, ready, ones, previous, half_a, half_b;
    logic [3:0] code;
    logic [2:0] held_a, held_b;

    level = 4'b0000;
    done = 4'b0000;
    bound = 1'b0;
    enable = 1'b0;
    phi1 = 1'b1;
    #1;
    expect_equal(dout[8:6], 2, "code after reset");
    expect_equal(dout[5:0], 0, "selects after reset");
    expect_equal($isunknown(dout), 0, "no unknown output after reset");
    enable = 1'b1;
    #1;
    expect_equal($isunknown(dout), 0, "no unknown output after enable");

    // decode, selects and code: every pattern, reached through every partial done
    previous = 2;
    for (pattern = 0; pattern < 16; pattern++) begin
      reset_phase();
      level = pattern[3:0];
      for (ready = 0; ready < 15; ready++) begin
        done = ready[3:0];
        #1;
        expect_equal(dout[5:0], 0, "selects cleared before the release");
        expect_equal(dout[8:6], previous, "code held until the release");
      end
      done = 4'b1111;
      #0.05;
      expect_equal(dout[5:0], 0, "selects wait for ARM after the release");
      expect_equal(dout[8:6], ones_of(pattern[3:0]), "code captured on the release");
      #1;
      for (int k = 0; k < 4; k++) code[k] = corrected(pattern[3:0], k);
      ones = ones_of(pattern[3:0]);
      half_a = code[0] + code[2] - 1;
      half_b = code[1] + code[3] - 1;
      expect_equal(dout[8:6], ones, "D + 2");
      expect_equal(dout[2:0], half_a == 1 ? 3'b001 : half_a == 0 ? 3'b010 : 3'b100, "half A select");
      expect_equal(dout[5:3], half_b == 1 ? 3'b001 : half_b == 0 ? 3'b010 : 3'b100, "half B select");
      expect_agreement("DAC level equals D");
      previous = ones;
    end

    // thermometer codes pass unchanged
    for (ones = 0; ones <= 4; ones++) begin
      reset_phase();
      level = 4'((1 << ones) - 1);
      #1;
      done = 4'b1111;
      #1;
      expect_equal(dout[8:6], ones, "thermometer code");
      expect_agreement("thermometer code on the DAC");
    end

    // The top comparator never decides after a conversion at -0.6 V: its latch
    // holds 0, the bound releases the code 0111, and D and the DAC agree on D = 1.
    reset_phase();
    level = 4'b0000;
    #0.2;
    done = 4'b1111;
    #1;
    reset_phase();
    level = 4'b0111;
    done = 4'b0111;
    #2;
    expect_equal(dout[5:0], 0, "selects wait while one comparator is undecided");
    expect_equal(dout[8:6], 0, "code held while one comparator is undecided");
    bound = 1'b1;
    #0.05;
    expect_equal(dout[5:0], 0, "selects wait for ARM after the bound");
    #1;
    expect_equal(dout[8:6], 3, "code from the held bit on the bound");
    expect_equal(dout[2:0], 3'b001, "half A on the bound");
    expect_equal(dout[5:3], 3'b010, "half B on the bound");
    expect_agreement("DAC level equals D on the bound");

    // The same comparator decides after the bound, against the bit it held.
    held_a = dout[2:0];
    held_b = dout[5:3];
    level = 4'b1111;
    #0.5;
    done = 4'b1111;
    #2;
    expect_equal(dout[8:6], 3, "code kept after a late decision");
    expect_equal(dout[2:0], held_a, "half A kept after a late decision");
    expect_equal(dout[5:3], held_b, "half B kept after a late decision");
    expect_agreement("DAC level equals D after a late decision");

    // A late decision the other way, from a latch that held 1, changes nothing either.
    reset_phase();
    level = 4'b1111;
    #0.2;
    done = 4'b1111;
    #1;
    reset_phase();
    level = 4'b1110;
    done = 4'b1110;
    #1;
    bound = 1'b1;
    #1;
    expect_equal(dout[8:6], 4, "code from a held 1 on the bound");
    level = 4'b1111;
    #0.2;
    done = 4'b1111;
    #1;
    expect_equal(dout[8:6], 4, "code kept after a late decision from a held 1");
    expect_agreement("DAC level equals D after a late decision from a held 1");

    // PHI1 clears the selects and keeps the code
    phi1 = 1'b1;
    #1;
    expect_equal(dout[5:0], 0, "selects cleared at PHI1 with the release still high");
    expect_equal(dout[8:6], 4, "code kept through PHI1");
    done = 4'b0000;
    bound = 1'b0;
    phi1 = 1'b0;
    #1;

    // fast start: held while enable is low and for two clocks after the first
    // PHI1 falling edge that follows enable
    phi1 = 1'b1;
    enable = 1'b0;
    #1;
    expect_equal(dout[9], 1, "fast start while disabled");
    expect_equal($isunknown(dout), 0, "no unknown output after reset");
    enable = 1'b1;
    #1;
    expect_equal(dout[9], 1, "fast start right after enable");
    phi1 = 1'b0; #1;
    phi1 = 1'b1; #1; phi1 = 1'b0; #1;
    expect_equal(dout[9], 1, "fast start after one clock");
    phi1 = 1'b1; #1; phi1 = 1'b0; #1;
    expect_equal(dout[9], 0, "fast start over after two clocks");
    phi1 = 1'b1; #1; phi1 = 1'b0; #1;
    expect_equal(dout[9], 0, "fast start stays over");
    enable = 1'b0;
    #1;
    expect_equal(dout[9], 1, "fast start again once disabled");

    // enable rising with a PHI1 rising edge, at the same instant or 1 ps either side:
    // that edge is never one of the two
    for (int order = 0; order < 3; order++) begin
      enable = 1'b0;
      phi1 = 1'b0;
      #1;
      case (order)
        0: {enable, phi1} = 2'b11;
        1: begin enable = 1'b1; #0.001; phi1 = 1'b1; end
        2: begin phi1 = 1'b1; #0.001; enable = 1'b1; end
      endcase
      #1;
      expect_equal(dout[9], 1, "fast start on an enable edge with PHI1");
      phi1 = 1'b0; #1; phi1 = 1'b1; #1;
      expect_equal(dout[9], 1, "fast start one clock after an enable edge with PHI1");
      phi1 = 1'b0; #1; phi1 = 1'b1; #1;
      expect_equal(dout[9], 0, "fast start over two clocks after an enable edge with PHI1");
    end

    // enable while PHI1 is low: the next rising edge is not counted either
    enable = 1'b0;
    phi1 = 1'b0;
    #1;
    enable = 1'b1;
    #1;
    phi1 = 1'b1; #1; phi1 = 1'b0; #1;
    phi1 = 1'b1; #1; phi1 = 1'b0; #1;
    expect_equal(dout[9], 1, "fast start two rising edges after enable in the low phase");
    phi1 = 1'b1; #1;
    expect_equal(dout[9], 0, "fast start over at the second edge after a falling edge");

    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
