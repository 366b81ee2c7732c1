`timescale 1ns / 1ps

module ddpm_mod_tb;

  localparam real HALF = 31.25;
  // bit skew of a write, and the span around a wrap in which old or new may hold
  localparam real SKEW = 3.0;
  localparam real NEAR = 320.0;

  logic       clk = 1'b0;
  logic       por_n = 1'b1;
  logic       mode = 1'b0;
  logic [7:0] code = 8'd176;
  logic       dec = 1'b1;
  logic       lost = 1'b0;
  logic       stream;
  logic       strobe;
  logic       fast;
  logic       ready;

  ddpm_mod dut (.*);

  logic done = 1'b0;

  logic clock_stopped = 1'b0;

  initial while (!done) #(HALF) if (!clock_stopped) clk = ~clk;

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

  // the last skewed write: its span and the value before it
  realtime write_start = -1.0e9;
  realtime write_end = -1.0e9;
  logic    write_from_mode = 1'b0;
  logic [7:0] write_from_code = 8'd0;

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
      // a clock-loss restart drops ready at once
      if (!(last_fall == changed && strobe_before_fall === 1'b1 && strobe === 1'b0)
          && !(ready === 1'b0 && dut.restart === 1'b1))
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
  logic period_near;
  logic period_from_fast;
  logic [7:0] period_from_input;
  int   slot;
  logic samples [0:511];
  int   periods_checked [0:1];
  logic covered [0:1][0:255];
  // pulses and length of each period, by the number of the strobe that starts it
  int   result_ones [0:63];
  int   result_length [0:63];

  function automatic logic period_is(int length, int ones, logic fast_mode, logic [7:0] value);
    return length == (fast_mode ? 32 : 256) && ones == reference(fast_mode, value);
  endfunction

  task automatic finish_period();
    int length;
    int ones;
    int expected;
    length = slot + 1;
    ones = 0;
    for (int j = 1; j < length && j < 512; j++)
      ones += int'(samples[j]);
    result_ones[(strobe_count - 1) % 64] = ones;
    result_length[(strobe_count - 1) % 64] = length;
    // a write near the wrap: the old or the new value, never a blend
    if (period_near && !period_is(length, ones, period_fast, period_input)) begin
      if (!period_is(length, ones, period_from_fast, period_from_input))
        fail($sformatf("write near a wrap: %0d pulses in %0d clocks, neither %s CODE %0d nor %s CODE %0d",
                       ones, length, period_from_fast ? "fast" : "fine", period_from_input,
                       period_fast ? "fast" : "fine", period_input));
      return;
    end
    expected = reference(period_fast, period_input);
    if (length != (period_fast ? 32 : 256)) begin
      fail($sformatf("period of %0d clocks in %s mode", length, period_fast ? "fast" : "fine"));
      return;
    end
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
        period_near = (last_rise - write_end < NEAR && write_start - last_rise < NEAR);
        period_from_fast = write_from_mode;
        period_from_input = write_from_code;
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

  // startup: hold, fast and ready against the rising edge index k after release; a MODE change
  // loaded at the wrap after rising edge rehold_k, before ready, reruns the 512-clock hold
  task automatic startup(logic start_mode, int switch_k, logic switch_mode, int rehold_k,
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
      if (!hold_bad && dut.hold !== (k < 513 || (rehold_k >= 0 && k >= rehold_k && k < rehold_k + 512))) begin
        fail($sformatf("hold is %b after rising edge %0d (expected 512 clocks, again from %0d)", dut.hold, k, rehold_k));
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

  // a MODE change to fast before the first ready, with dec = 0 at every strobe (VMON below the
  // threshold): the filter still holds the fine level, so ready must wait until the fast stream
  // has run through the fast cutoff for 16 fast periods from the wrap that loads it, the settling
  // that a change after ready opens, and then rise at the end of the next strobe
  task automatic early_change(int switch_k);
    int load_k;
    int ready_k;
    logic fast_bad;
    string what;
    what = $sformatf("fine start, MODE set to fast after rising edge %0d", switch_k);
    load_k = -1;
    ready_k = -1;
    fast_bad = 1'b0;
    por_n = 1'b0;
    mode = 1'b0;
    code = 8'd172;
    dec = 1'b0;
    wait_clocks(6);
    #10;
    por_n = 1'b1;
    for (int k = 1; k <= switch_k + 2000 && ready_k < 0; k++) begin
      @(posedge clk);
      @(negedge clk);
      #1;
      if (k == switch_k)
        mode = 1'b1;
      if (load_k < 0 && dut.period_mode === 1'b1)
        load_k = k;
      if (load_k >= 0 && fast !== 1'b1 && !fast_bad) begin
        fail($sformatf("%s: fast is %b after rising edge %0d, in the settling of fast mode", what, fast, k));
        fast_bad = 1'b1;
      end
      if (ready === 1'b1)
        ready_k = k;
    end
    if (load_k < 0)
      fail($sformatf("%s: fast mode never loaded", what));
    else if (ready_k < 0)
      fail($sformatf("%s: ready did not rise within 2000 clocks", what));
    else if (ready_k < load_k + 513)
      fail($sformatf("%s: ready rose %0d clocks after the wrap that loaded fast mode, before 16 fast periods",
                     what, ready_k - load_k));
    else if (ready_k > load_k + 513)
      fail($sformatf("%s: ready rose %0d clocks after the wrap that loaded fast mode, not at the strobe after 16 fast periods",
                     what, ready_k - load_k));
    dec = 1'b1;
    code = 8'd176;
    early_changes++;
  endtask

  int early_changes = 0;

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

  task automatic wait_strobe_number(int number);
    if (number > strobe_count)
      wait_strobes(number - strobe_count);
  endtask

  // a MODE and CODE write in two groups SKEW apart, at an offset from a wrap's clock edge:
  // rising bits first (order 1) or falling bits first (order -1)
  task automatic skewed_write(logic from_mode, logic [7:0] from_code, logic to_mode, logic [7:0] to_code,
                              real offset, int order);
    logic [8:0] from_bits;
    logic [8:0] to_bits;
    logic [8:0] first_bits;
    realtime wrap_edge;
    int start;
    int ones;
    int length;
    string what;
    from_bits = {from_mode, from_code};
    to_bits = {to_mode, to_code};
    first_bits = order > 0 ? from_bits | to_bits : from_bits & to_bits;
    what = $sformatf("%s CODE %0d to %s CODE %0d at %0.1f ns, order %0d",
                     from_mode ? "fast" : "fine", from_code, to_mode ? "fast" : "fine", to_code, offset, order);
    mode = from_mode;
    code = from_code;
    wait_strobes(2);
    start = strobe_count;
    wrap_edge = last_rise + (from_mode ? 32 : 256) * 2.0 * HALF;
    /* verilator lint_off ZERODLY */
    #(wrap_edge + offset - $realtime);
    /* verilator lint_on ZERODLY */
    write_from_mode = from_mode;
    write_from_code = from_code;
    write_start = $realtime;
    write_end = $realtime + SKEW;
    {mode, code} = first_bits;
    #(SKEW);
    {mode, code} = to_bits;
    // the period from this wrap, then the next
    wait_strobe_number(start + 2);
    ones = result_ones[(start + 1) % 64];
    length = result_length[(start + 1) % 64];
    if (!period_is(length, ones, from_mode, from_code) && !period_is(length, ones, to_mode, to_code))
      fail($sformatf("%s: a blend, %0d pulses in %0d clocks", what, ones, length));
    else if (write_end < wrap_edge - 3.0 * 2.0 * HALF - 1.0 && !period_is(length, ones, to_mode, to_code))
      fail($sformatf("%s: stable 3 clocks before the wrap but not taken at it", what));
    else if (write_start > wrap_edge && !period_is(length, ones, from_mode, from_code))
      fail($sformatf("%s: taken at a wrap before the write", what));
    wait_strobe_number(start + 3);
    ones = result_ones[(start + 2) % 64];
    length = result_length[(start + 2) % 64];
    if (!period_is(length, ones, to_mode, to_code))
      fail($sformatf("%s: not taken at the next wrap, %0d pulses in %0d clocks", what, ones, length));
    skewed_writes++;
  endtask

  task automatic skewed_writes_around_wrap(logic from_mode, logic [7:0] from_code, logic to_mode, logic [7:0] to_code);
    real offsets [6] = '{-6.0, -3.0, -2.5, -1.5, 0.0, 1.5};
    for (int k = -5; k <= 1; k++)
      foreach (offsets[i])
        for (int order = -1; order <= 1; order += 2)
          skewed_write(from_mode, from_code, to_mode, to_code, k * 2.0 * HALF + offsets[i], order);
  endtask

  int skewed_writes = 0;

  // the clock stops after an edge that leaves it at level, for gap ns; the core's flag rises
  // 300 ns into the gap and falls once ready is low and the clock runs, as the core clears it
  task automatic clock_gap(logic in_mode, logic level, real gap, logic during_hold);
    int clocks;
    int limit;
    string what;
    what = $sformatf("clock stopped %s for %0.0f ns in %s mode%s", level ? "high" : "low", gap,
                     in_mode ? "fast" : "fine", during_hold ? " during the hold" : "");
    mode = in_mode;
    dec = 1'b1;
    if (!during_hold) begin
      wait_strobes(3);
      if (ready !== 1'b1)
        fail($sformatf("%s: ready not high before the stop", what));
    end else begin
      // a flag with the clock running starts the hold; the gap comes 100 clocks into it
      wait_strobes(3);
      lost = 1'b1;
      wait_clocks(3);
      lost = 1'b0;
      wait_clocks(100);
      if (ready !== 1'b0 || dut.hold !== 1'b1)
        fail($sformatf("%s: not in the hold before the stop", what));
    end
    if (level)
      @(posedge clk);
    else
      @(negedge clk);
    clock_stopped = 1'b1;
    #300;
    lost = 1'b1;
    /* verilator lint_off ZERODLY */
    #(gap - 300.0);
    /* verilator lint_on ZERODLY */
    if (ready === 1'b0 && !during_hold)
      fail($sformatf("%s: ready fell with no clock", what));
    clock_stopped = 1'b0;
    if (during_hold) begin
      // ready is low already: the flag clears 10 ns into the first clock phase after the
      // restart, before any rising edge where the clock stood high
      @(clk);
      #10;
      lost = 1'b0;
    end else begin
      clocks = 0;
      while (ready !== 1'b0 && clocks < 4) begin
        @(negedge clk);
        #1;
        clocks++;
      end
      if (ready !== 1'b0)
        fail($sformatf("%s: ready still high %0d clocks after the restart", what, clocks));
      #5;
      lost = 1'b0;
    end
    // the hold and the ready sequence again, counted from the restart
    clocks = 0;
    limit = 512 + (in_mode ? 64 : 256 * 8);
    while (ready !== 1'b1 && clocks < limit) begin
      @(negedge clk);
      #1;
      clocks++;
      if (clocks == 500 && dut.hold !== 1'b1)
        fail($sformatf("%s: the hold did not rerun", what));
    end
    if (ready !== 1'b1)
      fail($sformatf("%s: ready not back %0d clocks after the restart", what, clocks));
    else if (clocks < 512)
      fail($sformatf("%s: ready back %0d clocks after the restart, inside a full hold", what, clocks));
    clock_gaps++;
  endtask

  int clock_gaps = 0;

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
    startup(1'b0, -1, 1'b0, -1, 513, -1, 1794, 1900);
    // startup in fast mode
    startup(1'b1, -1, 1'b1, -1, 1 << 30, -1, 514, 700);
    // mode change during the hold: loaded at the next wrap (257 fine, 225 fast), which reruns the hold
    startup(1'b0, 200, 1'b1, 257, 1 << 30, -1, 770, 900);
    startup(1'b1, 200, 1'b0, 225, 737, -1, 2018, 2100);
    // mode change to fast while fine settles: loaded at 1025, the hold reruns with the fast cutoff
    startup(1'b0, 1000, 1'b1, 1025, 513, 1025, 1538, 1600);

    // mode change to fast before the first ready, dec = 0: 20 us after POR_N (in the hold) and
    // 40 us after it (in the fine wait)
    early_change(320);
    early_change(640);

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

    // skewed writes from 5 clocks before to 1 clock after a wrap's edge: at offset 0 the
    // first group lands on a clock edge, at -3.0 the second; -2.5 is the failing case
    skewed_writes_around_wrap(1'b1, 8'd159, 1'b1, 8'd160);
    skewed_writes_around_wrap(1'b1, 8'd143, 1'b1, 8'd176);
    skewed_writes_around_wrap(1'b0, 8'd143, 1'b0, 8'd176);
    skewed_writes_around_wrap(1'b1, 8'd143, 1'b0, 8'd176);
    skewed_writes_around_wrap(1'b0, 8'd176, 1'b1, 8'd143);
    mode = 1'b0;
    code = 8'd176;
    wait_strobes(2);

    // clock gaps: the core's clock-loss flag reruns the hold and the ready sequence
    code = 8'd176;
    clock_gap(1'b1, 1'b0, 1000.0, 1'b0);
    clock_gap(1'b1, 1'b1, 10000.0, 1'b0);
    clock_gap(1'b0, 1'b0, 150000.0, 1'b0);
    clock_gap(1'b0, 1'b1, 1000.0, 1'b0);
    clock_gap(1'b1, 1'b1, 1000.0, 1'b1);
    clock_gap(1'b0, 1'b0, 1000.0, 1'b1);
    mode = 1'b0;
    wait_strobes(8);

    // reset in the middle of a period
    mode = 1'b1;
    wait_clocks(7);
    #13.7;
    por_n = 1'b0;
    #0.5;
    if (stream !== 1'b0 || strobe !== 1'b0 || ready !== 1'b0 || fast !== 1'b1 || dut.count !== 8'd0)
      fail("reset is not asynchronous");
    wait_clocks(20);
    startup(1'b1, -1, 1'b1, -1, 1 << 30, -1, 514, 600);

    // coverage of the checker
    for (int m = 0; m < 2; m++)
      for (int c = 0; c < 256; c++)
        if (!covered[m][c])
          fail($sformatf("%s CODE %0d never checked", m == 1 ? "fast" : "fine", c));
    $display("periods checked: fine %0d, fast %0d; skewed writes %0d; clock gaps %0d; early mode changes %0d",
             periods_checked[0], periods_checked[1], skewed_writes, clock_gaps, early_changes);
    $display("failures = %0d", failures);
    done = 1'b1;
  end

  // watchdog
  initial begin
    while (!done && $realtime < 100.0e6)
      #1000;
    if (!done)
      $fatal(1, "bench did not finish");
  end

endmodule
