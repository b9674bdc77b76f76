`timescale 1ns / 1ps

module weat_ctrl_tb;
  parameter int CLOCKS_PER_BIT = 1;
  parameter int WAIT_CLOCKS = 7;
  parameter int SETTLE_CLOCKS = 4;
  parameter int RELEASE_CLOCKS = 7;

  localparam real HALF_PERIOD = 250.0;
  localparam int WAKE_CLOCKS = 2 + WAIT_CLOCKS + 7 * CLOCKS_PER_BIT + SETTLE_CLOCKS;
  localparam int FIRST_TRIAL_CLOCKS = 2 + WAIT_CLOCKS;
  localparam int RANDOM_WAKES = 24;
  localparam int CLOCK_LIMIT = 60_000;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic en;
  logic en_analog, cal, filt, eq, ready;
  logic [6:0] trim;
  real offset_code;
  logic sign;
  int failures = 0;
  int checks = 0;
  int unsigned seed = 32'd20261;
  bit watching = 1'b0;
  realtime clock_edge_time = 0.0;
  logic cal_before;
  logic [6:0] trim_before;
  logic [4:0] forced_count;
  int rounding_points[9] = '{0, 1, 15, 31, 32, 63, 64, 95, 126};
  real end_codes[8] = '{-6.0, -0.4, 0.0, 0.2, 126.8, 127.0, 127.4, 133.0};
  int stop_clocks[3] = '{4, 2 + WAIT_CLOCKS + 3 * CLOCKS_PER_BIT, WAKE_CLOCKS + 2};

  weat_ctrl #(
      .CLOCKS_PER_BIT(CLOCKS_PER_BIT),
      .WAIT_CLOCKS(WAIT_CLOCKS),
      .SETTLE_CLOCKS(SETTLE_CLOCKS),
      .RELEASE_CLOCKS(RELEASE_CLOCKS)
  ) dut (
      .clk(clk),
      .en(en),
      .sign(sign),
      .en_analog(en_analog),
      .cal(cal),
      .filt(filt),
      .eq(eq),
      .trim(trim),
      .ready(ready)
  );

  // the edge time is taken before the toggle, so that it is current for every event the edge causes
  always #(HALF_PERIOD) begin
    if (clock_on) begin
      clock_edge_time = $realtime;
      clk = ~clk;
    end
  end

  // buffer and dac: the rounding unit lowers the trial point by half a step while cal is high
  always_comb sign = (real'(trim) - (cal ? 0.5 : 0.0)) < offset_code;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s (en_analog %b cal %b filt %b eq %b trim %0d ready %b)", $realtime, what,
               en_analog, cal, filt, eq, trim, ready);
    end
  endtask

  task automatic expect_known(input string what);
    // reduction xor, because this icarus gives $isunknown of a concatenation as 1
    check((^{en_analog, cal, filt, eq, trim, ready}) !== 1'bx, {what, ": outputs known"});
  endtask

  task automatic expect_cleared(input string what);
    check(!ready && !cal && !filt && !eq && trim == 0 && !en_analog, {what, ": outputs cleared"});
  endtask

  function automatic bit trial_edge(input int clocks);
    int trial = clocks - FIRST_TRIAL_CLOCKS;
    return trial >= 0 && trial < 7 * CLOCKS_PER_BIT && trial % CLOCKS_PER_BIT == 0;
  endfunction

  function automatic int nearest(input real code);
    int rounded = int'($floor(code + 0.5));
    return rounded < 0 ? 0 : (rounded > 127 ? 127 : rounded);
  endfunction

  // offsets a little off the rounding points, so that the model never sits exactly on one
  function automatic real random_code(input real low, input real high);
    real code = low + (high - low) * real'($urandom(seed) % 100_000) / 100_000.0;
    if (code - $floor(code) > 0.49 && code - $floor(code) < 0.51) code += 0.05;
    seed = seed + 32'd7919;
    return code;
  endfunction

  // eq rises only at a rising clock edge and falls only at a falling one, or at once with en
  always @(posedge eq) begin
    if (watching) check(clk && $realtime == clock_edge_time, "eq rises only at a rising edge");
  end

  always @(negedge eq) begin
    if (watching) check(!en || (!clk && $realtime == clock_edge_time), "eq falls only with clk or en");
  end

  // after every rising edge eq is high exactly if the edge set a new trial code with cal high
  always @(posedge clk) begin
    cal_before = cal;
    trim_before = trim;
    #1 if (watching) check(eq === (cal && (!cal_before || trim != trim_before)), "eq after a rising edge");
  end

  always @(negedge clk) #1 if (watching) check(eq === 1'b0, "eq low while clk is low");

  task automatic start_wake(input real code);
    @(negedge clk);
    offset_code = code;
    en = 1'b1;
  endtask

  task automatic power_down;
    @(negedge clk) en = 1'b0;
    #1 expect_cleared("en low");
    repeat (3) @(posedge clk);
  endtask

  // READY must rise at exactly the given clock and not before, over the expected code, filt exactly
  // RELEASE_CLOCKS clocks before it, and eq only after the 7 edges that set a trial code
  task automatic expect_ready_at(input int clocks, input real code, input string what);
    int count = 0;
    int filt_wrong = -1;
    int eq_wrong = -1;
    if (filt) filt_wrong = 0;
    if (eq) eq_wrong = 0;
    while (!ready && count < clocks + 4) begin
      @(posedge clk);
      #1 count++;
      if (filt_wrong < 0 && filt != (count >= clocks - RELEASE_CLOCKS)) filt_wrong = count;
      if (eq_wrong < 0 && eq != trial_edge(count)) eq_wrong = count;
    end
    check(count == clocks, $sformatf("%s: ready after %0d clocks, expected %0d", what, count, clocks));
    check(filt_wrong < 0, $sformatf("%s: filt wrong after %0d clocks, expected its rise after %0d", what,
                                    filt_wrong, clocks - RELEASE_CLOCKS));
    check(eq_wrong < 0, $sformatf("%s: eq wrong after %0d clocks, expected after %0d and every %0d to %0d",
                                  what, eq_wrong, FIRST_TRIAL_CLOCKS, CLOCKS_PER_BIT,
                                  FIRST_TRIAL_CLOCKS + 6 * CLOCKS_PER_BIT));
    check(ready && trim == nearest(code), $sformatf("%s: offset %.3f codes gave %0d, expected %0d", what,
                                                    code, trim, nearest(code)));
    check(!cal && filt, {what, ": cal low and filt high in ready"});
  endtask

  task automatic wake_and_check(input real code);
    start_wake(code);
    expect_ready_at(WAKE_CLOCKS, code, "wake");
  endtask

  // en low for a while after the given number of clocks, then a whole new wake-up
  task automatic pulse_and_check(input int clocks, input real start, input real width);
    real first = random_code(0.0, 127.0);
    real second = first < 64.0 ? first + 40.0 : first - 40.0;
    string what = $sformatf("%0.0f ns pulse after %0d clocks", width, clocks);
    start_wake(first);
    repeat (clocks) @(posedge clk);
    #(start) en = 1'b0;
    #1 expect_cleared(what);
    offset_code = second;
    #(width - 1) en = 1'b1;
    expect_ready_at(WAKE_CLOCKS, second, what);
    power_down();
  endtask

  // clock and en stop together; en returns before the clock, or with it
  task automatic stop_and_check(input int clocks, input bit together);
    real first = random_code(0.0, 127.0);
    real second = first < 64.0 ? first + 30.0 : first - 30.0;
    string what = $sformatf("clock stopped after %0d clocks%s", clocks, together ? ", en back with it" : "");
    start_wake(first);
    repeat (clocks) @(posedge clk);
    @(negedge clk);
    clock_on = 1'b0;
    en = 1'b0;
    #1 expect_cleared(what);
    #5000 expect_known(what);
    expect_cleared(what);
    offset_code = second;
    en = 1'b1;
    if (!together) begin
      #5000 check(!ready && !cal && !filt && !eq && trim == 0, {what, ": en without a clock asserts nothing"});
    end
    clock_on = 1'b1;
    expect_ready_at(WAKE_CLOCKS, second, what);
    power_down();
  endtask

  // an upset in the sequence registers: READY over a good code within one wake-up, never over a bad one
  task automatic force_and_check(input int clocks, input int kind);
    real code = random_code(0.0, 127.0);
    int load;
    int count = 0;
    string what;
    start_wake(code);
    repeat (clocks) @(posedge clk);

    // the upset lands just after the falling edge, once the arm flop has taken its prediction, to keep the
    // result independent of the order in which the simulator runs the two
    @(negedge clk);
    #1;
    case (dut.phase)
      2'd0: load = WAIT_CLOCKS - 1;
      2'd1: load = CLOCKS_PER_BIT - 1;
      2'd2: load = SETTLE_CLOCKS - 1;
      default: load = 31;
    endcase
    case (kind)
      0: begin
        what = $sformatf("bit index 7 after %0d clocks (phase %0d)", clocks, dut.phase);
        force dut.bit_index = 3'd7;
      end
      1: begin
        what = $sformatf("count 31 after %0d clocks (phase %0d)", clocks, dut.phase);
        force dut.count = 5'd31;
      end
      default: begin
        what = $sformatf("count %0d after %0d clocks (phase %0d)", load + 1, clocks, dut.phase);
        forced_count = 5'(load + 1);
        force dut.count = forced_count;
      end
    endcase
    #1 release dut.bit_index;
    release dut.count;
    while (count < WAKE_CLOCKS && !(ready && trim == nearest(code))) begin
      @(posedge clk);
      #1 count++;
      if (count == 1 && dut.phase == 2'd0)
        check(!cal && !filt && !eq && !ready, {what, ": restart clears cal, filt, eq and ready"});
      if (ready && trim != nearest(code)) begin
        check(0, $sformatf("%s: ready over code %0d, expected %0d", what, trim, nearest(code)));
        count = WAKE_CLOCKS;
      end
    end
    check(ready && trim == nearest(code), $sformatf("%s: no ready over code %0d within %0d clocks",
                                                    what, nearest(code), WAKE_CLOCKS));
    repeat (2) @(posedge clk);
    #1 check(ready && !cal && filt && !eq && trim == nearest(code), {what, ": ready holds"});
    power_down();
  endtask

  initial begin
    offset_code = 63.2;
    en = 1'b0;
    #1 expect_known("power-up with en low");
    expect_cleared("power-up with en low");
    watching = 1'b1;
    repeat (3) @(posedge clk);

    // both sides of rounding points, both ends and beyond them
    foreach (rounding_points[i]) begin
      wake_and_check(rounding_points[i] + 0.49);
      power_down();
      wake_and_check(rounding_points[i] + 0.51);
      power_down();
    end
    foreach (end_codes[i]) begin
      wake_and_check(end_codes[i]);
      power_down();
    end

    // spread over the range
    repeat (RANDOM_WAKES) begin
      wake_and_check(random_code(-1.0, 128.0));
      power_down();
    end

    // en pulses in every clock of the wake-up and in ready
    for (int clocks = 0; clocks <= WAKE_CLOCKS + 3; clocks++) begin
      pulse_and_check(clocks, 2 * HALF_PERIOD - 150.0, 300.0);
      pulse_and_check(clocks, 100.0, 40.0);
    end

    // clock stopped with en, in the search and in ready
    foreach (stop_clocks[i]) begin
      stop_and_check(stop_clocks[i], 1'b0);
      stop_and_check(stop_clocks[i], 1'b1);
    end

    // forced upsets in every clock of the wake-up and in ready
    for (int clocks = 0; clocks <= WAKE_CLOCKS + 2; clocks++)
      for (int kind = 0; kind < 3; kind++) force_and_check(clocks, kind);

    $display("weat_ctrl_tb CLOCKS_PER_BIT %0d WAIT_CLOCKS %0d SETTLE_CLOCKS %0d RELEASE_CLOCKS %0d", CLOCKS_PER_BIT,
             WAIT_CLOCKS, SETTLE_CLOCKS, RELEASE_CLOCKS);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(CLOCK_LIMIT * 2 * HALF_PERIOD);
    $display("FAIL: no end within %0d clocks", CLOCK_LIMIT);
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
