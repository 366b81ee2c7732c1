module ddpm_mod (
  input  logic       clk,
  input  logic       por_n,
  input  logic       mode,
  input  logic [7:0] code,
  input  logic       dec,
  input  logic       lost,
  output logic       stream,
  output logic       strobe,
  output logic       fast,
  output logic       ready
);

  logic       running;
  logic [7:0] count;
  logic [7:0] count_next;
  logic       wrap;
  logic       period_mode;
  logic       mode_changed;
  logic [7:0] period_word;
  logic [7:0] clamped;
  logic [7:0] word_next;
  logic       pulse;
  logic       hold;
  logic [8:0] hold_count;
  logic       decision;
  logic       armed;
  logic       window;
  logic [3:0] periods_left;
  logic       sync_en;
  logic       sync_gate;
  logic       sync_clk;
  logic [8:0] sync1;
  logic [8:0] sync2;
  logic [8:0] sync3;
  logic       accept;
  logic       lost_caught;
  logic       restart;
  logic       rehold;

  // input synchroniser, clocked only in the last four clocks of a period and in reset
  assign sync_en = !running || (&count[4:2] && (period_mode || &count[7:5]));

  // gate changes while clk is low: no glitch
  always_ff @(negedge clk)
    sync_gate <= sync_en;

  assign sync_clk = clk & sync_gate;

  // no reset: the chain fills while POR_N is low
  always_ff @(posedge sync_clk) begin
    sync1 <= {mode, code};
    sync2 <= sync1;
    sync3 <= sync2;
  end

  // samples from 3 and 2 clocks before the wrap; a write in between waits a period
  assign accept = sync2 == sync3;

  // code clamp and fast rounding
  always_comb begin
    if (sync2[7:0] < 8'd128)
      clamped = 8'd128;
    else if (sync2[7:0] > 8'd234)
      clamped = 8'd234;
    else
      clamped = sync2[7:0];
    if (sync2[8])
      word_next = {clamped[7:3] + {4'd0, clamped[2]}, 3'b000};
    else
      word_next = clamped;
  end

  // clock-loss flag from the core, set while the clock stood still; caught without a clock
  // edge because the core may clear it within a clock of the restart when ready is already low
  always_ff @(posedge clk or posedge lost)
    if (lost)
      lost_caught <= 1'b1;
    else
      lost_caught <= 1'b0;

  always_ff @(posedge clk or negedge por_n)
    if (!por_n)
      restart <= 1'b0;
    else
      restart <= lost_caught;

  // period counter
  always_comb begin
    wrap = !running || count == (period_mode ? 8'd31 : 8'd255);
    count_next = wrap ? 8'd0 : count + 8'd1;
  end

  // priority multiplexer
  always_comb begin
    pulse = 1'b0;
    for (int b = 7; b >= 0; b--)
      if (count_next[b])
        pulse = period_word[7 - b];
  end

  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      running      <= 1'b0;
      count        <= 8'd0;
      period_mode  <= 1'b0;
      period_word  <= 8'd0;
      mode_changed <= 1'b0;
      stream       <= 1'b0;
    end else begin
      running <= 1'b1;
      count   <= count_next;
      stream  <= pulse;
      if (wrap) begin
        mode_changed <= running && accept && sync2[8] != period_mode;
        if (accept) begin
          period_mode <= sync2[8];
          period_word <= word_next;
        end
      end
    end
  end

  // a MODE change loaded before ready rises (after reset or a clock restart) finds the filter at
  // the old mode's level: the hold reruns from the wrap that loads it, then the ready sequence,
  // as after reset
  assign rehold = wrap && running && !armed && accept && sync2[8] != period_mode;

  // hold after power-on
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      hold       <= 1'b1;
      hold_count <= 9'd0;
    end else if (restart || rehold) begin
      hold       <= 1'b1;
      hold_count <= 9'd0;
    end else if (hold && running) begin
      hold_count <= hold_count + 9'd1;
      if (hold_count == 9'd511)
        hold <= 1'b0;
    end
  end

  // decision sample inside the strobe
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n)
      decision <= 1'b1;
    else if (strobe)
      decision <= dec;
  end

  // strobe and cutoff in the middle of slot 0
  always_ff @(negedge clk or negedge por_n) begin
    if (!por_n) begin
      strobe <= 1'b0;
      fast   <= 1'b1;
    end else begin
      strobe <= running && count == 8'd0;
      if (running && count == 8'd0)
        fast <= period_mode || hold;
    end
  end

  // ready sequence at the end of the strobe
  always_ff @(negedge clk or negedge por_n) begin
    if (!por_n) begin
      ready        <= 1'b0;
      armed        <= 1'b0;
      window       <= 1'b0;
      periods_left <= 4'd5;
    end else if (restart) begin
      ready        <= 1'b0;
      armed        <= 1'b0;
      window       <= 1'b0;
      periods_left <= 4'd5;
    end else if (hold) begin
      // the fine wait counts from the end of the last hold
      periods_left <= 4'd5;
    end else if (strobe) begin
      if (!armed) begin
        if (period_mode || periods_left == 4'd0) begin
          ready <= 1'b1;
          armed <= 1'b1;
        end else begin
          periods_left <= periods_left - 4'd1;
        end
      end else if (mode_changed) begin
        window       <= 1'b1;
        periods_left <= period_mode ? 4'd15 : 4'd4;
        if (!decision)
          ready <= 1'b0;
      end else if (window) begin
        if (periods_left == 4'd0) begin
          window <= 1'b0;
          ready  <= 1'b1;
        end else begin
          periods_left <= periods_left - 4'd1;
          if (!decision)
            ready <= 1'b0;
        end
      end
    end
  end

endmodule
