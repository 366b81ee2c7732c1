module ddpm_cosim (
  input  logic [12:0] din,
  output logic [3:0]  dout
);

  ddpm_mod modulator (
    .clk    (din[12]),
    .por_n  (din[11]),
    .mode   (din[10]),
    .code   (din[9:2]),
    .dec    (din[1]),
    .lost   (din[0]),
    .stream (dout[0]),
    .strobe (dout[1]),
    .fast   (dout[2]),
    .ready  (dout[3])
  );

endmodule
