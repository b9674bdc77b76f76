`timescale 1ns / 1ps

module weat_ctrl_tb;
  parameter int CLOCKS_PER_BIT = 2;
  parameter int WAIT_CLOCKS = 8;
  parameter int SETTLE_CLOCKS = 6;

  localparam real HALF_PERIOD = 250.0;
  localparam int WAKE_CLOCKS = 2 + WAIT_CLOCKS + 7 * CLOCKS_PER_BIT + SETTLE_CLOCKS;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic en = 1'bx;
  logic en_analog, cal, ready;
  logic [6:0] trim;
  real offset_code;
  logic sign;
  int failures = 0;
  int checks = 0;
  real codes[10] = '{63.0, 63.45, 63.55, 64.2, 0.2, 126.7, 127.0, 86.9, 40.49, 40.51};

`ifdef GATE_LEVEL
  // the synthesised netlist, ports split by bit
  weat_ctrl dut (
      .clk(clk),
      .en(en),
      .sign(sign),
      .en_analog(en_analog),
      .cal(cal),
      .\trim[0] (trim[0]),
      .\trim[1] (trim[1]),
      .\trim[2] (trim[2]),
      .\trim[3] (trim[3]),
      .\trim[4] (trim[4]),
      .\trim[5] (trim[5]),
      .\trim[6] (trim[6]),
      .ready(ready)
  );
`else
  weat_ctrl #(
      .CLOCKS_PER_BIT(CLOCKS_PER_BIT),
      .WAIT_CLOCKS(WAIT_CLOCKS),
      .SETTLE_CLOCKS(SETTLE_CLOCKS)
  ) dut (
      .clk(clk),
      .en(en),
      .sign(sign),
      .en_analog(en_analog),
      .cal(cal),
      .trim(trim),
      .ready(ready)
  );
`endif

  always #(HALF_PERIOD) if (clock_on) clk = ~clk;

  // buffer and dac: the rounding unit lowers the trial point by half a step while cal is high
  always_comb sign = (real'(trim) - (cal ? 0.5 : 0.0)) < offset_code;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s (en_analog %b cal %b trim %0d ready %b)", $realtime, what, en_analog, cal, trim, ready);
    end
  endtask

  task automatic expect_known(input string what);
    // reduction xor, because this icarus gives $isunknown of a concatenation as 1
    check((^{en_analog, cal, trim, ready}) !== 1'bx, {what, ": outputs known"});
  endtask

  function automatic int nearest(input real code);
    int rounded = int'($floor(code + 0.5));
    return rounded < 0 ? 0 : (rounded > 127 ? 127 : rounded);
  endfunction

  task automatic wake_and_check(input real code);
    int clocks = 0;
    offset_code = code;
    @(negedge clk) en = 1'b1;
    while (!ready && clocks < 2 * WAKE_CLOCKS) begin
      @(posedge clk);
      #1;
      clocks++;
    end
    check(clocks == WAKE_CLOCKS, $sformatf("ready after %0d clocks, expected %0d", clocks, WAKE_CLOCKS));
    check(trim == nearest(code), $sformatf("offset %.2f codes gave %0d, expected %0d", code, trim, nearest(code)));
    check(!cal, "cal low in ready");
  endtask

  task automatic power_down;
    @(negedge clk) en = 1'b0;
    #1;
    check(!ready && !cal && trim == 0 && !en_analog, "en low clears at once");
    repeat (3) @(posedge clk);
  endtask

  initial begin
    offset_code = 63.5;
    en = 1'b0;
    #1;
    expect_known("power-up with en low");
    check(!ready && !cal && trim == 0 && !en_analog, "outputs low with en low");
    repeat (3) @(posedge clk);

    // codes around boundaries, both ends and the middle
    foreach (codes[i]) begin
      wake_and_check(codes[i]);
      power_down();
    end

    // en pulse in the search
    offset_code = 87.2;
    @(negedge clk) en = 1'b1;
    repeat (2 + WAIT_CLOCKS + 3 * CLOCKS_PER_BIT) @(posedge clk);
    #100 en = 1'b0;
    #1 check(!ready && !cal && trim == 0, "pulse in the search clears");
    #300 en = 1'b1;
    repeat (WAKE_CLOCKS - 1) @(posedge clk);
    #1 check(!ready, "no early ready after a pulse in the search");
    @(posedge clk);
    #1 check(ready && trim == 87, "full wake after a pulse in the search");

    // en pulse in ready
    repeat (5) @(posedge clk);
    #100 en = 1'b0;
    #1 check(!ready && trim == 0, "pulse in ready drops ready at once");
    #300 en = 1'b1;
    offset_code = 20.8;
    repeat (WAKE_CLOCKS - 1) @(posedge clk);
    #1 check(!ready, "no early ready after a pulse in ready");
    @(posedge clk);
    #1 check(ready && trim == 21, "full wake after a pulse in ready");

    // clock stopped together with en
    @(negedge clk);
    clock_on = 1'b0;
    en = 1'b0;
    #5000;
    expect_known("clock stopped");
    check(!ready && !en_analog, "stopped clock: ready low");
    en = 1'b1;
    #5000;
    check(!ready && !cal && trim == 0, "en without a clock asserts nothing");
    offset_code = 100.3;
    clock_on = 1'b1;
    wait (ready);
    check(trim == 100, "wake after the clock restarts");
    power_down();

    $display("weat_ctrl_tb CLOCKS_PER_BIT=%0d: %0d checks", CLOCKS_PER_BIT, checks);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

  initial begin
    #2_000_000;
    $display("FAIL: time-out");
    $display("%0d passed, %0d failed", checks - failures, failures + 1);
    $finish;
  end
endmodule
