`timescale 1ns/1fs

// records for the model bench: +run=inl, +run=settle, or +run=trip with +code=K
module huastep_model_run;

  logic       clk = 1'b0;
  logic       por_n = 1'b0;
  logic       mode = 1'b0;
  logic [7:0] code = 8'd128;
  real        vmon = 0.0;
  logic       bo_n, ready, strobe, fast, dec;

  huastep_model dut (
    .clk    (clk),
    .por_n  (por_n),
    .mode   (mode),
    .code   (code),
    .vmon   (vmon),
    .bo_n   (bo_n),
    .ready  (ready),
    .strobe (strobe),
    .fast   (fast),
    .dec    (dec)
  );

  // 16 MHz
  always #31.25 clk = ~clk;

  // vmon as the trip bench drives it: held until t_anchor, then falling at slope (V/s); from t_turn
  // up at 2 mV/us to v_top, then down at slow_slope through the bracket of the first fall
  real vmon_held = 3.0;
  real t_anchor = 1e9;
  real slope = 0.0;
  real t_turn = 1e12;
  real v_start = 0.0;
  real v_top = 0.0;
  real slow_slope = 0.0;
  function automatic real vmon_at(input real t);
    real up, down;
    if (t < t_anchor)
      return vmon_held;
    if (t < t_turn)
      return vmon_held - slope * (t - t_anchor) * 1e-9;
    up = v_start + 2000.0 * (t - t_turn) * 1e-9;
    down = v_top - slow_slope * (t - t_turn - (v_top - v_start) / 2000.0 * 1e9) * 1e-9;
    return up < down ? up : down;
  endfunction
  always #10 vmon = vmon_at($realtime);

  // vdac (V) at each strobe's rise; the comparator's margin (input-referred) at this strobe and the last
  real vdac_strobed;
  real margin, margin_last, vmon_strobed, vmon_strobed_last, t_strobed, t_strobed_last;
  event strobed;
  always @(posedge strobe) begin
    #0;
    vdac_strobed = dut.vdac;
    margin_last = margin;
    vmon_strobed_last = vmon_strobed;
    margin = dut.vpre / dut.gain(dut.vdac) - dut.offset(dut.vdac);
    vmon_strobed = vmon_at($realtime);
    t_strobed_last = t_strobed;
    t_strobed = $realtime;
    -> strobed;
  end

  task automatic periods(input int count);
    repeat (count) @(strobed);
  endtask

  string run;
  int k;
  real threshold, t_step, trip;

  initial begin
    dut.read_parameters();
    if (!$value$plusargs("run=%s", run))
      $fatal(1, "model run: no +run");
    if (run == "inl") begin
      // fine mode; each code held until its strobed level stands still
      vmon_held = 3.0;
      #2000 por_n = 1'b1;
      code = 8'd128;
      periods(60);
      for (int c = 128; c <= 234; c++) begin
        code = c[7:0];
        periods(16);
        $display("level %0d %.6f", c, vdac_strobed);
      end
    end else if (run == "settle") begin
      // steady at 128, then one write of 234 just after a strobe
      vmon_held = 3.0;
      #2000 por_n = 1'b1;
      code = 8'd128;
      periods(60);
      #100 code = 8'd234;
      t_step = $realtime;
      for (int p = 1; p <= 48; p++) begin
        periods(1);
        $display("strobe %0d %.3f %.6f", p, ($realtime - t_step) / 1000.0, vdac_strobed);
      end
    end else if (run == "trip") begin
      if (!$value$plusargs("code=%d", k))
        $fatal(1, "model run: no +code");
      mode = 1'b1;
      code = 8'(8 * k);
      threshold = k * 0.1125;
      vmon_held = threshold + 0.08;
      t_anchor = 48000;
      slope = 2000.0;
      #2000 por_n = 1'b1;
      // as the transistor bench: no trip point unless bo_n is high for 4 us before the ramp
      wait (ready);
      if ($realtime + 4000 > t_anchor) begin
        $display("no_trip: ready too late for the anchor");
        $finish;
      end
      #(t_anchor - $realtime - 4000);
      repeat (400) begin
        #10;
        if (!bo_n) begin
          $display("no_trip: bo_n not high before the ramp");
          $finish;
        end
      end
      @(negedge bo_n);
      $display("coarse_err_mv = %.4f", 1000.0 * (vmon_strobed - threshold));
      // off the ramp's 4 mV grid: vmon where the margin of the last two strobes crosses zero
      trip = vmon_strobed_last + (vmon_strobed - vmon_strobed_last) * margin_last / (margin_last - margin);
      $display("exact_err_mv = %.4f", 1000.0 * (trip - threshold));
      // second pass as the transistor bench: back up 3 mV past the last high decision, then
      // 0.25 mV/us, and the trip between the slow ramp's last high and first low decisions
      v_start = vmon_at($realtime);
      v_top = vmon_strobed_last + 0.003;
      slow_slope = 250.0;
      t_turn = $realtime;
      @(posedge bo_n);
      @(negedge bo_n);
      if (t_strobed_last < t_turn + (v_top - v_start) / 2000.0 * 1e9) begin
        $display("no_trip: the slow ramp tripped at its first decision, above the bracket");
        $finish;
      end
      trip = (vmon_strobed + vmon_strobed_last) / 2.0;
      $display("bracket_mv = %.4f", 1000.0 * (vmon_strobed_last - vmon_strobed));
      $display("trip_mv = %.4f", 1000.0 * trip);
      $display("err_mv = %.4f", 1000.0 * (trip - threshold));
    end else begin
      $fatal(1, "model run: unknown run %s", run);
    end
    $finish;
  end

  // a run that never ends fails
  initial begin
    #1e8;
    $fatal(1, "model run: no end within 100 ms");
  end

endmodule
