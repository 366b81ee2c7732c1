`timescale 1ns/1fs

// self-checking bench of the model's equations, on ideal parameters with known answers
module huastep_model_tb;

  logic       clk = 1'b0;
  logic       por_n = 1'b0;
  logic       mode = 1'b0;
  logic [7:0] code = 8'd128;
  real        vmon = 3.0;
  logic       bo_n, ready, strobe, fast, dec;
  int         failures = 0;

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

  always #31.25 clk = ~clk;

  real vdac_strobed;
  real t_strobe;
  event strobed;
  always @(posedge strobe) begin
    #0;
    vdac_strobed = dut.vdac;
    t_strobe = $realtime;
    -> strobed;
  end

  task automatic periods(input int count);
    repeat (count) @(strobed);
  endtask

  task automatic check(input string what, input real got, input real want, input real tolerance);
    if (got > want + tolerance || got < want - tolerance) begin
      failures++;
      $display("FAIL %s: %g, expected %g within %g", what, got, want, tolerance);
    end else begin
      $display("pass %s: %g", what, got);
    end
  endtask

  // ideal path: equal resistance in both states, no edge offset, no comparator offset
  task automatic ideal();
    dut.vref = 1.2;
    dut.r_fine_high_600 = 3e6;  dut.r_fine_high_1100 = 3e6;
    dut.r_fine_low_600 = 3e6;   dut.r_fine_low_1100 = 3e6;
    dut.r_fast_high_600 = 3e5;  dut.r_fast_high_1100 = 3e5;
    dut.r_fast_low_600 = 3e5;   dut.r_fast_low_1100 = 3e5;
    dut.c_f = 10e-12;
    dut.t_driver = 0.0;
    dut.area_fine = 0.0;
    dut.area_fast = 0.0;
    dut.ratio_1800 = 1.0 / 3.0;
    dut.ratio_3300 = 1.0 / 3.0;
    dut.r_thevenin = 267e3;
    dut.c_div = 3.4e-12;
    dut.gain_600 = 10.0;
    dut.gain_1100 = 10.0;
    dut.tau_p = 5e-9;
    dut.vos_600 = 0.0;
    dut.vos_1100 = 0.0;
    dut.t_decide = 3e-9;
  endtask

  real tau, y, with_area, without_area, t_dec;

  initial begin
    ideal();

    // the exact solutions: one time constant of a step, and a ramp's steady lag
    tau = 3e-6;
    check("step at one tau", dut.settle(0.0, 1.0, 1.0, tau, tau), 1.0 - $exp(-1.0), 1e-12);
    y = dut.settle(0.5 - 5e-9 * 1e6, 0.5, 0.5 + 1e6 * 20e-9, 20e-9, 5e-9);
    check("ramp lag of a first-order pole", y, 0.5 + 1e6 * 20e-9 - 5e-9 * 1e6, 1e-12);

    // output gate in reset
    #1000;
    check("bo_n in reset", bo_n, 0.0, 0.0);

    // fine steady state: code / 256 x vref at the strobe (the fine ripple is 0.05 mV)
    vmon = 3.0;
    #1000 por_n = 1'b1;
    code = 8'd192;
    periods(40);
    check("fine level, code 192", vdac_strobed, 192.0 / 256.0 * 1.2, 0.1e-3);
    check("bo_n with vmon above the threshold", bo_n, 1.0, 0.0);
    code = 8'd128;
    periods(30);
    check("fine level, code 128", vdac_strobed, 0.6, 0.1e-3);

    // Ron asymmetry: high twice low at half duty: vref g_h / (g_h + g_l) = 0.4 V
    dut.r_fine_high_600 = 6e6;
    dut.r_fine_high_1100 = 6e6;
    periods(40);
    check("fine level, R_high = 2 R_low", vdac_strobed, 0.4, 0.2e-3);
    ideal();

    // fast mode, fast code 16: sixteen pulses, each 100 ps longer, raise vdac 16 x 100 ps / 2 us x vref
    mode = 1'b1;
    code = 8'd128;
    periods(60);
    check("fast level, code 16 (ripple residue under 1.5 mV)", vdac_strobed, 0.6, 1.5e-3);
    without_area = vdac_strobed;
    dut.area_fast = 100e-12;
    periods(60);
    with_area = vdac_strobed;
    check("pulse-area offset, fast code 16", with_area - without_area, 16 * 100e-12 / 2e-6 * 1.2, 0.02e-3);
    // shorter pulses than the driver's delay can take: the same shift, negative
    dut.area_fast = -100e-12;
    periods(60);
    check("negative pulse-area offset, fast code 16", vdac_strobed - without_area, -16 * 100e-12 / 2e-6 * 1.2, 0.02e-3);
    dut.area_fast = 0.0;
    periods(60);

    // divider and comparator: vdiv - vdac = +5 mV decides 1; with +10 mV of offset it decides 0
    vmon = 3.0 * (without_area + 5e-3);
    periods(10);
    check("divider ratio", dut.vdiv, without_area + 5e-3, 0.2e-3);
    check("decision above the threshold", dec, 1.0, 0.0);
    // in slot 0 the driver is low and vdac falls at vdac / RC: the preamp lags by tau_p
    check("preamp output: gain, sign and lag", dut.vpre,
          10.0 * (dut.vdiv - dut.vdac - 5e-9 * dut.vdac / (3e5 * 10e-12)), 0.2e-3);
    dut.vos_600 = 10e-3;
    dut.vos_1100 = 10e-3;
    @(strobed);
    @(dec);
    t_dec = $realtime - t_strobe;
    check("decision under a positive offset", dec, 0.0, 0.0);
    check("decision delay (ns)", t_dec, 3.0, 1e-3);
    check("bo_n after a decision of 0", bo_n, 0.0, 0.0);
    dut.vos_600 = 0.0;
    dut.vos_1100 = 0.0;
    periods(2);
    check("bo_n back with no offset", bo_n, 1.0, 0.0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
