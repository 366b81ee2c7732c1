`timescale 1ns/1fs

// real-number model of the monitor's analog path under the modulator's rtl;
// its figures are set by the bench from block runs of the extracted core at a corner
module huastep_model (
  input  logic       clk,
  input  logic       por_n,
  input  logic       mode,
  input  logic [7:0] code,
  input  real        vmon,
  output logic       bo_n,
  output logic       ready,
  output logic       strobe,
  output logic       fast,
  output logic       dec
);

  // reference, and driver plus filter resistance from vref or vss to vdac,
  // R = Ron + R_sw || R_tg + R_keep, per mode and stream state, at vdac = 0.6 and 1.1 V
  real vref;
  real r_fine_high_600, r_fine_low_600, r_fast_high_600, r_fast_low_600;
  real r_fine_high_1100, r_fine_low_1100, r_fast_high_1100, r_fast_low_1100;
  // filter capacitance at vdac
  real c_f;
  // driver delay from stream to its switch, and each pulse's extra time at vref (area offset)
  real t_driver;
  real area_fine, area_fast;
  // divider ratio at vmon = 1.8 and 3.3 V, thevenin resistance, capacitance at vdiv
  real ratio_1800, ratio_3300;
  real r_thevenin, c_div;
  // preamp gain and pole, comparator offset (input-referred) at vdac = 0.6 and 1.1 V
  real gain_600, gain_1100;
  real tau_p;
  real vos_600, vos_1100;
  real t_decide;

  // state
  real vdac, vdiv, vpre;
  real vmon_last;
  real t_last;
  logic drive;
  logic cutoff;
  logic stream;
  logic decision;

  ddpm_mod modulator (
    .clk    (clk),
    .por_n  (por_n),
    .mode   (mode),
    .code   (code),
    .dec    (dec),
    .lost   (1'b0),
    .stream (stream),
    .strobe (strobe),
    .fast   (fast),
    .ready  (ready)
  );

  task automatic need(input string name, output real value);
    if (!$value$plusargs({name, "=%e"}, value))
      $fatal(1, "model: no value for +%s", name);
  endtask

  task automatic read_parameters();
    need("vref", vref);
    need("r_fine_high_600", r_fine_high_600);
    need("r_fine_low_600", r_fine_low_600);
    need("r_fast_high_600", r_fast_high_600);
    need("r_fast_low_600", r_fast_low_600);
    need("r_fine_high_1100", r_fine_high_1100);
    need("r_fine_low_1100", r_fine_low_1100);
    need("r_fast_high_1100", r_fast_high_1100);
    need("r_fast_low_1100", r_fast_low_1100);
    need("c_f", c_f);
    need("t_driver", t_driver);
    need("area_fine", area_fine);
    need("area_fast", area_fast);
    need("ratio_1800", ratio_1800);
    need("ratio_3300", ratio_3300);
    need("r_thevenin", r_thevenin);
    need("c_div", c_div);
    need("gain_600", gain_600);
    need("gain_1100", gain_1100);
    need("tau_p", tau_p);
    need("vos_600", vos_600);
    need("vos_1100", vos_1100);
    need("t_decide", t_decide);
  endtask

  // straight line through two measured points
  function automatic real line(input real x, input real x0, input real y0, input real x1, input real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // first-order lowpass over dt, input linear from x0 to x1: exact
  // (x0 = x1 is the filter's v <- v_inf + (v - v_inf) exp(-dt/RC))
  function automatic real settle(input real y, input real x0, input real x1, input real dt, input real tau);
    real slope;
    if (dt <= 0.0)
      return y;
    slope = (x1 - x0) / dt;
    return x1 - tau * slope + (y - x0 + tau * slope) * $exp(-dt / tau);
  endfunction

  function automatic real path_resistance(input logic fast_path, input logic high, input real v);
    if (fast_path)
      return high ? line(v, 0.6, r_fast_high_600, 1.1, r_fast_high_1100)
                  : line(v, 0.6, r_fast_low_600, 1.1, r_fast_low_1100);
    return high ? line(v, 0.6, r_fine_high_600, 1.1, r_fine_high_1100)
                : line(v, 0.6, r_fine_low_600, 1.1, r_fine_low_1100);
  endfunction

  function automatic real ratio(input real v);
    return line(v, 1.8, ratio_1800, 3.3, ratio_3300);
  endfunction

  function automatic real gain(input real v);
    return line(v, 0.6, gain_600, 1.1, gain_1100);
  endfunction

  function automatic real offset(input real v);
    return line(v, 0.6, vos_600, 1.1, vos_1100);
  endfunction

  // carry every node from t_last to now, the switch and cutoff held over the interval
  task automatic advance();
    real dt, rc, vdac_next, vdiv_next;
    dt = ($realtime - t_last) * 1e-9;
    rc = path_resistance(cutoff, drive, vdac) * c_f;
    vdac_next = settle(vdac, drive ? vref : 0.0, drive ? vref : 0.0, dt, rc);
    vdiv_next = settle(vdiv, ratio(vmon_last) * vmon_last, ratio(vmon) * vmon, dt, r_thevenin * c_div);
    vpre = settle(vpre, gain(vdac) * (vdiv - vdac), gain(vdac_next) * (vdiv_next - vdac_next), dt, tau_p);
    vdac = vdac_next;
    vdiv = vdiv_next;
    vmon_last = vmon;
    t_last = $realtime;
  endtask

  initial begin
    vdac = 0.0;
    vdiv = 0.0;
    vpre = 0.0;
    vmon_last = 0.0;
    t_last = 0.0;
    drive = 1'b0;
    cutoff = 1'b1;
    dec = 1'b0;
  end

  // driver: switch to vref after t_on, back to vss after t_on plus the area offset;
  // t_on grows where a negative offset would otherwise ask for a switch before the edge
  function automatic real area();
    return cutoff ? area_fast : area_fine;
  endfunction

  function automatic real t_on();
    return t_driver > -area() ? t_driver : -area();
  endfunction

  always @(posedge stream) begin
    #(t_on() * 1e9);
    advance();
    drive = 1'b1;
  end

  always @(negedge stream) begin
    #((t_on() + area()) * 1e9);
    advance();
    drive = 1'b0;
  end

  // transmission gate bridges r_sw while fast is high
  always @(fast) begin
    advance();
    cutoff = fast;
  end

  // carried on at every clock edge, so that vmon is followed closely
  always @(clk)
    advance();

  // strobed comparator: preamp output against its offset, dec after the decision delay
  always @(posedge strobe) begin
    advance();
    decision = vpre > gain(vdac) * offset(vdac);
    #(t_decide * 1e9);
    dec = decision;
  end

  assign bo_n = dec & ready & por_n;

endmodule
