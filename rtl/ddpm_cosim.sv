module ddpm_cosim (
  input  logic [11:0] din,
  output logic [3:0]  dout
);

  ddpm_mod modulator (
    .clk    (din[11]),
    .por_n  (din[10]),
    .mode   (din[9]),
    .code   (din[8:1]),
    .dec    (din[0]),
    .stream (dout[0]),
    .strobe (dout[1]),
    .fast   (dout[2]),
    .ready  (dout[3])
  );

endmodule
