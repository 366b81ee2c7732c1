module ddpm_mod (clk,
    code,
    dec,
    fast,
    lost,
    mode,
    por_n,
    ready,
    stream,
    strobe);
 input clk;
 input [7:0] code;
 input dec;
 output fast;
 input lost;
 input mode;
 input por_n;
 output ready;
 output stream;
 output strobe;

 wire \count[0] ;
 wire _000_;
 wire clknet_0_clk;
 wire net1;
 wire net2;

 sky130_fd_sc_hd__clkbuf_1 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFF_PN0_  (.CLK(clknet_0_clk),
    .D(_000_),
    .RESET_B(por_n),
    .Q(\count[0] ));
 sky130_fd_sc_hd__inv_1 _1_ (.A(\count[0] ),
    .Y(_000_));
 sky130_fd_sc_hd__inv_1 _2_ (.A(code[3]),
    .Y(stream));
 // the tie's HI is left open
 sky130_fd_sc_hd__conb_1 tie (.LO(net1));
 sky130_fd_sc_hd__inv_1 _3_ (.A(net1),
    .Y(strobe));
 sky130_fd_sc_hd__inv_1 _4_ (.A(dec),
    .Y(net2));
 assign ready = net2;
endmodule
