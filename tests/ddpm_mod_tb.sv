`timescale 1ns / 1ps

module ddpm_mod_tb;

  localparam real HALF = 31.25;

  logic       clk = 1'b0;
  logic       por_n = 1'b1;
  logic       mode = 1'b0;
  logic [7:0] code = 8'd176;
  logic       dec = 1'b1;
  logic       stream;
  logic       strobe;
  logic       fast;
  logic       ready;

  ddpm_mod dut (.*);

  logic done = 1'b0;

  initial while (!done) #(HALF) clk = ~clk;

  int failures = 0;

  task automatic fail(string what);
    failures++;
    $display("FAIL %0.2f ns: %s", $realtime, what);
  endtask

  function automatic int reference(logic fast_mode, logic [7:0] value);
    int clamped;
    clamped = value < 128 ? 128 : (value > 234 ? 234 : int'(value));
    return fast_mode ? (clamped + 4) / 8 : clamped;
  endfunction

  // edge bookkeeping
  realtime last_rise = -1.0;
  realtime last_fall = -1.0;
  logic    strobe_before_fall = 1'b0;
  int      clock_count = 0;
  int      strobe_count = 0;
  int      ready_falls = 0;
  logic    wrap_mode;
  logic [7:0] wrap_code;

  always @(posedge clk) begin
    last_rise = $realtime;
    clock_count++;
    wrap_mode = mode;
    wrap_code = code;
  end

  always @(negedge clk) begin
    last_fall = $realtime;
    strobe_before_fall = strobe;
  end

  always @(posedge strobe) strobe_count++;
  always @(negedge ready) if (por_n === 1'b1) ready_falls++;

  // outputs change only on their edges
  always @(stream) begin
    if (por_n === 1'b1 && $realtime > 0 && $realtime != last_rise)
      fail("stream changed away from a rising clk edge");
  end

  always @(strobe) begin
    if (por_n === 1'b1 && $realtime > 0 && $realtime != last_fall)
      fail("strobe changed away from a falling clk edge");
  end

  always @(fast) begin
    realtime changed;
    changed = $realtime;
    if (por_n === 1'b1 && changed > 0) begin
      #0.001;
      if (!(last_fall == changed && strobe_before_fall === 1'b0 && strobe === 1'b1))
        fail("fast changed without a strobe rising edge");
    end
  end

  always @(ready) begin
    realtime changed;
    changed = $realtime;
    if (por_n === 1'b1 && changed > 0) begin
      #0.001;
      if (!(last_fall == changed && strobe_before_fall === 1'b1 && strobe === 1'b0))
        fail("ready changed away from the end of a strobe");
    end
  end

  // reset state
  always @(clk) begin
    logic in_reset;
    in_reset = por_n === 1'b0;
    #1;
    if (in_reset && por_n === 1'b0) begin
      if (stream !== 1'b0) fail("stream not 0 during reset");
      if (dut.count !== 8'd0) fail("counter not cleared during reset");
      if (strobe !== 1'b0) fail("strobe not 0 during reset");
      if (ready !== 1'b0) fail("ready not 0 during reset");
      if (fast !== 1'b1) fail("fast not 1 during reset");
    end
  end

  // period checker: count, length, symmetry, strobe
  logic tracking = 1'b0;
  logic strobe_previous = 1'b0;
  logic period_fast;
  logic [7:0] period_input;
  int   slot;
  logic samples [0:511];
  int   periods_checked [0:1];
  logic covered [0:1][0:255];

  task automatic finish_period();
    int length;
    int ones;
    int expected;
    length = slot + 1;
    expected = reference(period_fast, period_input);
    if (length != (period_fast ? 32 : 256)) begin
      fail($sformatf("period of %0d clocks in %s mode", length, period_fast ? "fast" : "fine"));
      return;
    end
    ones = 0;
    for (int j = 1; j < length; j++)
      ones += int'(samples[j]);
    if (samples[0] !== 1'b0)
      fail("stream not empty in slot 0");
    if (ones != expected)
      fail($sformatf("%s CODE %0d: %0d pulses, expected %0d",
                     period_fast ? "fast" : "fine", period_input, ones, expected));
    for (int j = 1; j < length; j++)
      if (samples[j] !== samples[length - j]) begin
        fail($sformatf("%s CODE %0d: slot %0d differs from slot %0d",
                       period_fast ? "fast" : "fine", period_input, j, length - j));
        break;
      end
    periods_checked[period_fast]++;
    covered[period_fast][period_input] = 1'b1;
  endtask

  always @(negedge clk) begin
    #1;
    if (por_n !== 1'b1) begin
      tracking = 1'b0;
      strobe_previous = 1'b0;
    end else begin
      if (strobe === 1'b1 && strobe_previous === 1'b1)
        fail("strobe longer than one clock");
      if (strobe === 1'b1 && strobe_previous === 1'b0) begin
        if (dut.count !== 8'd0)
          fail("strobe rose outside slot 0");
        if (tracking)
          finish_period();
        tracking = 1'b1;
        period_fast = wrap_mode;
        period_input = wrap_code;
        slot = 0;
        samples[0] = stream;
      end else if (tracking) begin
        slot++;
        if (slot < 512)
          samples[slot] = stream;
        else
          slot = 511;
      end
      strobe_previous = strobe;
    end
  end

  // waits
  task automatic wait_strobes(int count);
    int target;
    int limit;
    target = strobe_count + count;
    limit = clock_count + count * 256 + 1000;
    while (strobe_count < target && clock_count < limit) begin
      @(negedge clk);
      #2;
    end
    if (strobe_count < target)
      fail("timeout waiting for a strobe");
  endtask

  task automatic wait_clocks(int count);
    repeat (count) @(negedge clk);
    #2;
  endtask

  // one period from the strobe just risen, with an input change at a slot
  task automatic measure_period(int change_slot, logic next_mode, logic [7:0] next_code,
                                output int length, output int ones);
    int target;
    target = strobe_count + 1;
    length = 1;
    ones = 0;
    while (strobe_count < target && length < 600) begin
      if (length == change_slot) begin
        #7;
        mode = next_mode;
        code = next_code;
      end
      @(negedge clk);
      #2;
      if (strobe_count < target) begin
        ones += int'(stream);
        length++;
      end
    end
  endtask

  task automatic check_code(logic fast_mode, logic [7:0] value, int expected);
    int length;
    int ones;
    mode = fast_mode;
    code = value;
    wait_strobes(2);
    measure_period(-1, fast_mode, value, length, ones);
    if (length != (fast_mode ? 32 : 256) || ones != expected)
      fail($sformatf("%s CODE %0d: %0d pulses in %0d clocks, expected %0d",
                     fast_mode ? "fast" : "fine", value, ones, length, expected));
  endtask

  // startup: hold, fast and ready against the rising edge index k after release
  task automatic startup(logic start_mode, int switch_k, logic switch_mode,
                         int fast_fall_k, int fast_rise_k, int ready_k, int last_k);
    logic hold_bad;
    logic fast_bad;
    logic ready_bad;
    logic fast_expected;
    hold_bad = 1'b0;
    fast_bad = 1'b0;
    ready_bad = 1'b0;
    por_n = 1'b0;
    mode = start_mode;
    code = 8'd176;
    dec = 1'b1;
    wait_clocks(6);
    #10;
    por_n = 1'b1;
    for (int k = 1; k <= last_k; k++) begin
      @(posedge clk);
      @(negedge clk);
      #1;
      if (k == switch_k)
        mode = switch_mode;
      if (!hold_bad && dut.hold !== (k < 513)) begin
        fail($sformatf("hold is %b after rising edge %0d (expected 512 clocks)", dut.hold, k));
        hold_bad = 1'b1;
      end
      fast_expected = !(k >= fast_fall_k && (fast_rise_k < 0 || k < fast_rise_k));
      if (!fast_bad && fast !== fast_expected) begin
        fail($sformatf("fast is %b after rising edge %0d, expected %b", fast, k, fast_expected));
        fast_bad = 1'b1;
      end
      if (!ready_bad && ready !== (k >= ready_k)) begin
        fail($sformatf("ready is %b after rising edge %0d, expected rise at %0d", ready, k, ready_k));
        ready_bad = 1'b1;
      end
    end
  endtask

  // mode-change window with a brown-out sample
  task automatic window_with_low(logic to_mode, int window_periods);
    logic reported;
    mode = !to_mode;
    code = 8'd176;
    dec = 1'b1;
    wait_strobes(3);
    if (ready !== 1'b1)
      fail("ready not high before the mode change");
    wait_clocks(10);
    mode = to_mode;
    wait_strobes(1);
    if (dut.period_mode !== to_mode)
      fail("new mode not in force at the wrap");
    #(1000.0 - HALF - 2.0);
    dec = 1'b0;
    if (ready !== 1'b1)
      fail("ready fell before dec fell");
    reported = 1'b0;
    for (int p = 2; p <= window_periods + 3; p++) begin
      wait_strobes(1);
      if (p == window_periods + 1 && ready !== 1'b0)
        fail("ready high inside the strobe that follows the window");
      @(negedge clk);
      #1;
      if (p == window_periods / 2 + 2)
        dec = 1'b1;
      if (p >= 3 && p <= window_periods && ready !== 1'b0 && !reported) begin
        fail($sformatf("ready high at the end of window strobe %0d", p));
        reported = 1'b1;
      end
      if (p >= window_periods + 1 && ready !== 1'b1)
        fail($sformatf("ready low at the end of strobe %0d (window of %0d)", p, window_periods));
    end
    dec = 1'b1;
  endtask

  task automatic window_clean(logic to_mode, int window_periods);
    int falls_before;
    mode = !to_mode;
    dec = 1'b1;
    wait_strobes(3);
    if (ready !== 1'b1)
      fail("ready not high before the mode change");
    falls_before = ready_falls;
    wait_clocks(10);
    mode = to_mode;
    wait_strobes(window_periods + 3);
    if (ready_falls != falls_before || ready !== 1'b1)
      fail($sformatf("ready fell in a window with dec = 1 (to %s)", to_mode ? "fast" : "fine"));
  endtask

  task automatic dec_outside_window(logic in_mode);
    int falls_before;
    mode = in_mode;
    dec = 1'b1;
    wait_strobes(20);
    falls_before = ready_falls;
    #3;
    dec = 1'b0;
    wait_strobes(4);
    dec = 1'b1;
    if (ready_falls != falls_before || ready !== 1'b1)
      fail($sformatf("dec = 0 outside a window moved ready (%s)", in_mode ? "fast" : "fine"));
  endtask

  initial begin
    int length;
    int ones;
    int first_ones;
    #1;
    por_n = 1'b0;
    periods_checked[0] = 0;
    periods_checked[1] = 0;
    for (int m = 0; m < 2; m++)
      for (int c = 0; c < 256; c++)
        covered[m][c] = 1'b0;

    // startup in fine mode: fast falls at the first strobe after the hold
    startup(1'b0, -1, 1'b0, 513, -1, 1794, 1900);
    // startup in fast mode
    startup(1'b1, -1, 1'b1, 1 << 30, -1, 514, 700);
    // mode change during the hold
    startup(1'b0, 200, 1'b1, 1 << 30, -1, 514, 700);
    startup(1'b1, 200, 1'b0, 737, -1, 2018, 2100);
    // mode change to fast while fine settles
    startup(1'b0, 1000, 1'b1, 513, 1025, 1026, 1100);

    // codes in both modes, literal expectations
    check_code(1'b0, 8'd128, 128);
    check_code(1'b0, 8'd234, 234);
    check_code(1'b0, 8'd143, 143);
    check_code(1'b0, 8'd176, 176);
    check_code(1'b0, 8'd0, 128);
    check_code(1'b0, 8'd100, 128);
    check_code(1'b0, 8'd127, 128);
    check_code(1'b0, 8'd235, 234);
    check_code(1'b0, 8'd255, 234);
    check_code(1'b1, 8'd128, 16);
    check_code(1'b1, 8'd176, 22);
    check_code(1'b1, 8'd232, 29);
    check_code(1'b1, 8'd143, 18);
    check_code(1'b1, 8'd0, 16);
    check_code(1'b1, 8'd100, 16);
    check_code(1'b1, 8'd127, 16);
    check_code(1'b1, 8'd235, 29);
    check_code(1'b1, 8'd255, 29);

    // every CODE in both modes, changed in the middle of each period
    for (int m = 0; m < 2; m++) begin
      mode = m[0];
      wait_strobes(2);
      for (int c = 0; c < 256; c++) begin
        wait_clocks(m == 0 ? 100 : 11);
        code = c[7:0];
        wait_strobes(1);
      end
      wait_strobes(2);
    end

    // inputs taken only at a wrap
    mode = 1'b0;
    code = 8'd176;
    wait_strobes(2);
    measure_period(100, 1'b0, 8'd200, length, ones);
    first_ones = ones;
    measure_period(-1, 1'b0, 8'd200, length, ones);
    if (first_ones != 176 || ones != 200)
      fail($sformatf("CODE change mid-period: %0d then %0d pulses, expected 176 then 200", first_ones, ones));
    code = 8'd176;
    wait_strobes(1);
    measure_period(100, 1'b1, 8'd176, length, ones);
    first_ones = ones;
    if (length != 256 || ones != 176)
      fail($sformatf("MODE change mid-period: %0d pulses in %0d clocks, expected 176 in 256", ones, length));
    measure_period(-1, 1'b1, 8'd176, length, ones);
    if (length != 32 || ones != 22)
      fail($sformatf("period after MODE change: %0d pulses in %0d clocks, expected 22 in 32", ones, length));
    measure_period(20, 1'b0, 8'd176, length, ones);
    if (length != 32 || ones != 22)
      fail($sformatf("MODE change mid fast period: %0d pulses in %0d clocks, expected 22 in 32", ones, length));
    measure_period(-1, 1'b0, 8'd176, length, ones);
    if (length != 256 || ones != 176)
      fail($sformatf("period after MODE change: %0d pulses in %0d clocks, expected 176 in 256", ones, length));
    wait_strobes(8);

    // mode-change windows
    window_with_low(1'b1, 16);
    wait_strobes(20);
    window_with_low(1'b0, 5);
    wait_strobes(8);
    window_clean(1'b1, 16);
    window_clean(1'b0, 5);
    dec_outside_window(1'b0);
    dec_outside_window(1'b1);

    // reset in the middle of a period
    mode = 1'b1;
    wait_clocks(7);
    #13.7;
    por_n = 1'b0;
    #0.5;
    if (stream !== 1'b0 || strobe !== 1'b0 || ready !== 1'b0 || fast !== 1'b1 || dut.count !== 8'd0)
      fail("reset is not asynchronous");
    wait_clocks(20);
    startup(1'b1, -1, 1'b1, 1 << 30, -1, 514, 600);

    // coverage of the checker
    for (int m = 0; m < 2; m++)
      for (int c = 0; c < 256; c++)
        if (!covered[m][c])
          fail($sformatf("%s CODE %0d never checked", m == 1 ? "fast" : "fine", c));
    $display("periods checked: fine %0d, fast %0d", periods_checked[0], periods_checked[1]);
    $display("failures = %0d", failures);
    done = 1'b1;
  end

  // watchdog
  initial begin
    while (!done && $realtime < 50.0e6)
      #1000;
    if (!done)
      $fatal(1, "bench did not finish");
  end

endmodule
