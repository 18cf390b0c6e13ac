`timescale 1ns/1ps

// Self-checking testbench of the decode and switch-control logic, with the
// comparators' SR latches and the release cell modelled around it.
module megra_logic_test;

  // comparators and release cell
  logic [3:0] level;
  logic [3:0] done;
  logic       bound;
  logic       enable;
  logic       phi1;
  logic       release_edge;
  logic       arm;
  logic [7:0] din;
  logic [9:0] dout;

  assign #0.05 release_edge = (&done) | bound;
  assign #0.1 arm = release_edge;
  assign din = {phi1, enable, arm, release_edge, level};

  megra_logic dut (.din(din), .dout(dout));

  integer failures = 0;
  integer checks = 0;

  function automatic string bits(input logic [3:0] value);
    return $sformatf("%b", value);
  endfunction

  task automatic expect_equal(input integer got, input integer want, input string what);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %0t %s: got %0d, want %0d (din %b dout %b)", $time, what, got, want, din, dout);
    end
  endtask

  task automatic expect_true(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %0t %s (din %b dout %b)", $time, what, din, dout);
    end
  endtask

  // conversion table: comparator code a3..a0, D, and the level of each DAC half
  logic [3:0] table_code   [5] = '{4'b0000, 4'b0001, 4'b0011, 4'b0111, 4'b1111};
  integer     table_d      [5] = '{-2, -1, 0, 1, 2};
  integer     table_half_a [5] = '{-1, 0, 0, 1, 1};
  integer     table_half_b [5] = '{-1, -1, 0, 0, 1};

  // Bubble correction by counting: a bit stays 1 when two of itself and its two
  // neighbours are 1, with a 1 below the lowest level and a 0 above the highest.
  function automatic logic [3:0] corrected(input logic [3:0] raw);
    logic [4:0] below;
    logic [4:0] above;
    below = {raw, 1'b1};
    above = {1'b0, raw};
    for (int k = 0; k < 4; k++)
      corrected[k] = (int'(below[k]) + int'(raw[k]) + int'(above[k + 1])) >= 2;
  endfunction

  function automatic integer ones(input logic [3:0] code);
    return int'(code[0]) + int'(code[1]) + int'(code[2]) + int'(code[3]);
  endfunction

  // selects of one half, {-Vref, 0, +Vref}, from its level
  function automatic logic [2:0] one_hot(input integer half_level);
    case (half_level)
      1:       return 3'b001;
      0:       return 3'b010;
      -1:      return 3'b100;
      default: return 3'bxxx;
    endcase
  endfunction

  // level of one half from its selects, 9 when they are not one-hot
  function automatic integer half_level(input logic [2:0] select);
    case (select)
      3'b001:  return 1;
      3'b010:  return 0;
      3'b100:  return -1;
      default: return 9;
    endcase
  endfunction

  // the 24 orders in which the four DONE outputs can arrive, four entries each
  integer orders [96];

  // expected D and selects for the bits that the register sees at the release
  integer     want_d;
  logic [2:0] want_a;
  logic [2:0] want_b;

  task automatic reference(input logic [3:0] raw);
    logic [3:0] code;
    code = corrected(raw);
    want_d = ones(code) - 2;
    want_a = one_hot(int'(code[0]) + int'(code[2]) - 1);
    want_b = one_hot(int'(code[1]) + int'(code[3]) - 1);
  endtask

  // Monitors, on every output change. The selects must be cleared while PHI1 is
  // high, never rise before the release in this conversion, stay one-hot in each
  // half and give the level that D[2:0] reports.
  logic release_seen = 1'b0;
  always @(posedge release_edge) release_seen = 1'b1;
  always @(posedge phi1) release_seen = 1'b0;
  always @(negedge enable) release_seen = 1'b0;

  always @(dout) begin
    #0;
    if (dout[5:0] != 6'b0) begin
      expect_true(!phi1, "select up while PHI1 is high");
      expect_true(release_seen, "select up before the release");
      expect_true(half_level(dout[2:0]) != 9 && half_level(dout[5:3]) != 9, "selects of a half not one-hot");
      expect_equal(half_level(dout[2:0]) + half_level(dout[5:3]), int'(dout[8:6]) - 2, "DAC level against D");
    end
  end

  // One conversion, 25 ns from the rise of PHI1. The comparators decide in the
  // given order (one of the 24, or from A0 up for -1) from PHI1D on; each one's Q moves first and its DONE follows. The
  // comparator named undecided never decides, so the bound releases the code with
  // the bit that its latch held. With late set it then decides against that bit.
  integer previous_d;

  task automatic convert(input logic [3:0] pattern, input integer order, input integer undecided,
                         input logic late, input string name);
    logic [3:0] seen;
    integer k;

    phi1 = 1'b1;
    #0.2;
    done = 4'b0000;
    bound = 1'b0;
    #1;
    expect_equal(dout[5:0], 0, {name, ": selects cleared while PHI1 is high"});
    expect_equal(int'(dout[8:6]) - 2, previous_d, {name, ": D kept through PHI1"});
    #10.7;
    phi1 = 1'b0;
    #0.15;

    seen = level;
    for (int step = 0; step < 4; step++) begin
      k = (order < 0) ? step : orders[4 * order + step];
      #0.1;
      if (k == undecided) continue;
      seen[k] = pattern[k];
      level[k] = pattern[k];
      #0.03;
      done[k] = 1'b1;
      if (!(&done)) begin
        #0.02;
        expect_equal(dout[5:0], 0, {name, ": selects low before the release"});
        expect_equal(int'(dout[8:6]) - 2, previous_d, {name, ": D held before the release"});
      end
    end

    if (undecided >= 0) begin
      #1;
      expect_equal(dout[5:0], 0, {name, ": selects wait while one comparator is undecided"});
      expect_equal(int'(dout[8:6]) - 2, previous_d, {name, ": D held while one comparator is undecided"});
      bound = 1'b1;
    end

    // between the release and ARM, which the logic does not wait for
    #0.1;
    expect_equal(release_edge, 1, {name, ": released"});
    reference(seen);
    expect_equal(dout[5:0], {want_b, want_a}, {name, ": selects on the release, code ", bits(seen)});
    expect_equal(int'(dout[8:6]) - 2, want_d, {name, ": D on the release, code ", bits(seen)});

    #0.2;
    expect_equal(int'(dout[8:6]) - 2, want_d, {name, ": D after ARM, code ", bits(seen)});
    expect_equal(dout[2:0], want_a, {name, ": half A selects, code ", bits(seen)});
    expect_equal(dout[5:3], want_b, {name, ": half B selects, code ", bits(seen)});

    if (late) begin
      level[undecided] = ~level[undecided];
      #0.03;
      done[undecided] = 1'b1;
      #1;
      expect_equal(int'(dout[8:6]) - 2, want_d, {name, ": D kept after a late decision"});
      expect_equal(dout[2:0], want_a, {name, ": half A kept after a late decision"});
      expect_equal(dout[5:3], want_b, {name, ": half B kept after a late decision"});
    end

    previous_d = want_d;
    wait_until_period_end();
  endtask

  realtime period_start;

  task automatic wait_until_period_end();
    #(period_start + 25.0 - $realtime);
    period_start = $realtime;
  endtask


  initial begin
    integer count;
    logic [3:0] previous_pattern;

    // the 24 orders in which the four DONE outputs can arrive
    count = 0;
    for (int a = 0; a < 4; a++)
      for (int b = 0; b < 4; b++)
        for (int c = 0; c < 4; c++)
          for (int e = 0; e < 4; e++)
            if (a != b && a != c && a != e && b != c && b != e && c != e) begin
              orders[4 * count] = a;
              orders[4 * count + 1] = b;
              orders[4 * count + 2] = c;
              orders[4 * count + 3] = e;
              count++;
            end

    // reference against the table for the five thermometer codes
    for (int row = 0; row < 5; row++) begin
      reference(table_code[row]);
      expect_equal(want_d, table_d[row], "reference D against the table");
      expect_equal(half_level(want_a), table_half_a[row], "reference half A against the table");
      expect_equal(half_level(want_b), table_half_b[row], "reference half B against the table");
    end

    // reset with the inputs idle
    level = 4'b0000;
    done = 4'b0000;
    bound = 1'b0;
    enable = 1'b0;
    phi1 = 1'b1;
    #1;
    expect_equal($isunknown(dout), 0, "no unknown output in reset");
    expect_equal(dout[5:0], 0, "selects in reset");
    expect_equal(int'(dout[8:6]) - 2, 0, "D in reset");
    expect_equal(dout[9], 1, "fast start in reset");
    enable = 1'b1;
    #1;
    expect_equal($isunknown(dout), 0, "no unknown output after enable");
    previous_d = 0;
    #(25.0 - $realtime);
    period_start = $realtime;

    // every comparator pattern, bubbles included, reached by every DONE order
    for (int pattern = 0; pattern < 16; pattern++)
      for (int order = 0; order < 24; order++)
        convert(pattern[3:0], order, -1, 1'b0, $sformatf("pattern %b order %0d", pattern[3:0], order));

    // The bound: one comparator never decides and the code takes the bit that its
    // latch held from the last conversion, then it decides against that bit.
    for (int undecided = 0; undecided < 4; undecided++)
      for (int held = 0; held < 2; held++)
        for (int pattern = 0; pattern < 16; pattern++) begin
          previous_pattern = held ? 4'b1111 : 4'b0000;
          convert(previous_pattern, -1, -1, 1'b0, "ahead of the bound");
          convert(pattern[3:0], -1, undecided, 1'b1,
                  $sformatf("bound, comparator %0d undecided on %0d, pattern %b", undecided, held, pattern[3:0]));
        end

    // reset in the middle of a conversion, with the selects up
    phi1 = 1'b1;
    #0.2;
    done = 4'b0000;
    bound = 1'b0;
    #11.7;
    phi1 = 1'b0;
    #0.15;
    level = 4'b1111;
    #0.03;
    done = 4'b1111;
    #1;
    expect_equal(dout[2:0], 3'b001, "half A up before the reset");
    enable = 1'b0;
    #0.5;
    expect_equal(dout[5:0], 0, "selects cleared by the reset");
    expect_equal(int'(dout[8:6]) - 2, 0, "D cleared by the reset");
    expect_equal(dout[9], 1, "fast start on the reset");
    expect_equal($isunknown(dout), 0, "no unknown output after a reset in a conversion");
    enable = 1'b1;
    previous_d = 0;
    wait_until_period_end();
    convert(4'b0001, -1, -1, 1'b0, "after the reset");

    done = 4'b0000;
    bound = 1'b0;

    // fast start: held while enable is low and for four clocks after the first
    // PHI1 falling edge that follows enable
    phi1 = 1'b1;
    enable = 1'b0;
    #1;
    expect_equal(dout[9], 1, "fast start while disabled");
    enable = 1'b1;
    #1;
    expect_equal(dout[9], 1, "fast start right after enable");
    phi1 = 1'b0; #1;
    for (int clock = 1; clock < 4; clock++) begin
      phi1 = 1'b1; #1; phi1 = 1'b0; #1;
      expect_equal(dout[9], 1, $sformatf("fast start after %0d clocks", clock));
    end
    phi1 = 1'b1; #1; phi1 = 1'b0; #1;
    expect_equal(dout[9], 0, "fast start over after four clocks");
    phi1 = 1'b1; #1; phi1 = 1'b0; #1;
    expect_equal(dout[9], 0, "fast start stays over");
    enable = 1'b0;
    #1;
    expect_equal(dout[9], 1, "fast start again once disabled");

    // enable rising with a PHI1 rising edge, at the same instant or 1 ps either side:
    // that edge is never one of the four
    for (int edge_order = 0; edge_order < 3; edge_order++) begin
      enable = 1'b0;
      phi1 = 1'b0;
      #1;
      case (edge_order)
        0: {enable, phi1} = 2'b11;
        1: begin enable = 1'b1; #0.001; phi1 = 1'b1; end
        2: begin phi1 = 1'b1; #0.001; enable = 1'b1; end
      endcase
      #1;
      expect_equal(dout[9], 1, "fast start on an enable edge with PHI1");
      for (int clock = 1; clock < 4; clock++) begin
        phi1 = 1'b0; #1; phi1 = 1'b1; #1;
        expect_equal(dout[9], 1, $sformatf("fast start %0d clocks after an enable edge with PHI1", clock));
      end
      phi1 = 1'b0; #1; phi1 = 1'b1; #1;
      expect_equal(dout[9], 0, "fast start over four clocks after an enable edge with PHI1");
    end

    // enable while PHI1 is low: the next rising edge is not counted either
    enable = 1'b0;
    phi1 = 1'b0;
    #1;
    enable = 1'b1;
    #1;
    phi1 = 1'b1; #1; phi1 = 1'b0; #1;
    for (int clock = 1; clock < 4; clock++) begin
      phi1 = 1'b1; #1; phi1 = 1'b0; #1;
      expect_equal(dout[9], 1, $sformatf("fast start %0d rising edges after a falling edge, enabled in the low phase", clock));
    end
    phi1 = 1'b1; #1;
    expect_equal(dout[9], 0, "fast start over at the fourth edge after a falling edge");

    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
