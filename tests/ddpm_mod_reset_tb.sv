`timescale 1ns / 1ps

module ddpm_mod_reset_tb;

  localparam real HALF = 31.25;
  localparam int HOLD_CLOCKS = 512;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       por_n = 1'bx;
  logic       mode = 1'b1;
  logic [7:0] code = 8'd176;
  logic       dec = 1'b1;
  logic       lost = 1'b0;
  logic       stream;
  logic       strobe;
  logic       fast;
  logic       ready;

  ddpm_mod dut (.*);

  always #(HALF) if (clock_on) clk = ~clk;

  int failures = 0;
  int checks = 0;
  logic checking = 1'b0;
  string phase = "power-up";

  task automatic fail(string what);
    failures++;
    if (failures <= 20)
      $display("FAIL %0.2f ns, %s: %s", $realtime, phase, what);
  endtask

  // every output known at each clock edge and at every output change
  task automatic check_known(string where);
    checks++;
    if ((^{stream, strobe, fast, ready}) === 1'bx)
      fail($sformatf("%s: stream %b strobe %b fast %b ready %b", where, stream, strobe, fast, ready));
  endtask

  always @(posedge clk) if (checking) check_known("rising clk");
  always @(negedge clk) if (checking) check_known("falling clk");
  always @(stream or strobe or fast or ready) if (checking) #0 check_known("output change");

  // values while reset is held: no stream, no strobe, fast cutoff, not ready
  task automatic check_reset_values();
    check_known("in reset");
    if (stream !== 1'b0 || strobe !== 1'b0 || fast !== 1'b1 || ready !== 1'b0)
      fail($sformatf("reset values: stream %b strobe %b fast %b ready %b", stream, strobe, fast, ready));
  endtask

  task automatic clocks(int count);
    repeat (count) @(posedge clk);
  endtask

  // release, then run through the hold and past ready; ready must rise in time. A MODE change
  // loaded at the wrap rehold_at clocks after release reruns the hold from there
  task automatic run_after_release(int periods_after_hold, int rehold_at);
    int period;
    int limit;
    period = mode ? 32 : 256;
    limit = rehold_at + HOLD_CLOCKS + (mode ? 2 : 7) * period;
    por_n = 1'b1;
    clocks(limit);
    if (ready !== 1'b1)
      fail($sformatf("ready not high %0d clocks after release", limit));
    clocks(periods_after_hold * period);
  endtask

  initial begin
    // power-up: every register unknown until reset
    if ($test$plusargs("clock_at_release"))
      phase = "power-up, clock started at release";
    #5 por_n = 1'b0;
    #1 checking = 1'b1;
    check_reset_values();
    if ($test$plusargs("clock_at_release")) begin
      #500 check_reset_values();
      mode = 1'b0;
      code = 8'd143;
      por_n = 1'b1;
      #(HALF / 2) clock_on = 1'b1;
      run_after_release(2, 0);
    end else begin
      clock_on = 1'b1;
      clocks(8);
      check_reset_values();
      run_after_release(3, 0);
    end

    // reset pulse in fine mode, mid-period
    phase = "reset in fine mode";
    mode = 1'b0;
    code = 8'd143;
    clocks(300);
    #7 por_n = 1'b0;
    #1 check_reset_values();
    clocks(5);
    check_reset_values();
    // MODE written at release: the synchroniser took fine mode in reset, so fast mode loads at
    // the first fine wrap after release, 256 clocks in
    mode = 1'b1;
    code = 8'd176;
    run_after_release(4, 256);

    // short reset pulse between clock edges in fast mode
    phase = "short reset in fast mode";
    clocks(13);
    #10 por_n = 1'b0;
    #2 check_reset_values();
    #3 por_n = 1'b1;
    run_after_release(4, 0);

    checking = 1'b0;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20ms;
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
