`timescale 1ns / 1ps

module weat_ctrl_reset_tb;
  localparam real HALF_PERIOD = 250.0;
  localparam int WAKE_CLOCKS = 2 + 6 + 7 * 1 + 4;
  localparam int LOW_CLOCKS = 10;
  localparam real OFFSET_CODE = 86.8;

  logic clk = 1'b0;
  logic [1:0] en;
  logic [1:0] en_analog, cal, filt, eq, ready, sign;
  logic [6:0] trim[2];
  logic [1:0] sampling = 2'b00;
  int unknowns = 0;
  int ready_seen = 0;

  // 0: en low for a stretch of clocks; 1: en high at once, before the first clock edge
  for (genvar i = 0; i < 2; i++) begin : site
    weat_ctrl dut (
        .clk(clk),
        .en(en[i]),
        .sign(sign[i]),
        .en_analog(en_analog[i]),
        .cal(cal[i]),
        .filt(filt[i]),
        .eq(eq[i]),
        .\trim[0] (trim[i][0]),
        .\trim[1] (trim[i][1]),
        .\trim[2] (trim[i][2]),
        .\trim[3] (trim[i][3]),
        .\trim[4] (trim[i][4]),
        .\trim[5] (trim[i][5]),
        .\trim[6] (trim[i][6]),
        .ready(ready[i])
    );

    // buffer and dac: the rounding unit lowers the trial point by half a step while cal is high
    assign sign[i] = (real'(trim[i]) - (cal[i] ? 0.5 : 0.0)) < OFFSET_CODE;

    // every bit, both clock edges, from the first edge after the clear has acted
    always @(clk) begin
      if (sampling[i]) count_unknowns(i, {en_analog[i], cal[i], filt[i], eq[i], trim[i], ready[i]});
    end
  end

  always #(HALF_PERIOD) clk = ~clk;

  task automatic count_unknowns(input int i, input logic [11:0] outputs);
    int bad = 0;
    foreach (outputs[b]) if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) bad++;
    if (bad > 0) begin
      unknowns += bad;
      $display("UNKNOWN at %0t: site %0d en_analog %b cal %b filt %b eq %b trim %b ready %b", $realtime, i,
               en_analog[i], cal[i], filt[i], eq[i], trim[i], ready[i]);
    end
  endtask

  task automatic await_ready(input int i);
    int clocks = 0;
    while (ready[i] !== 1'b1 && clocks < 2 * WAKE_CLOCKS) begin
      @(posedge clk);
      #10 clocks++;
    end
    if (ready[i] === 1'b1 && filt[i] === 1'b1 && trim[i] === 7'd87) ready_seen++;
    else $display("FAIL: site %0d gave no ready with filt over code 87 within %0d clocks", i, 2 * WAKE_CLOCKS);
  endtask

  // power-up with en low, sampled once the clear has acted
  initial begin
    en = 2'b00;
    #1 sampling = 2'b11;
    #49 en[1] = 1'b1;
  end

  initial begin
    fork
      begin
        repeat (LOW_CLOCKS) @(posedge clk);
        @(negedge clk) en[0] = 1'b1;
        await_ready(0);
      end
      await_ready(1);
    join
    repeat (4) @(posedge clk);

    $display("sites_ready = %0d", ready_seen);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #(4 * (LOW_CLOCKS + WAKE_CLOCKS) * 2 * HALF_PERIOD);
    $display("FAIL: no end within %0d clocks", 4 * (LOW_CLOCKS + WAKE_CLOCKS));
    $display("reset_unknowns = %0d", unknowns + 1);
    $finish;
  end
endmodule
