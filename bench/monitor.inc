* whole-monitor fixture: reference, clock, modulator through d_cosim, analog core
* the deck gives vdd, vref_ideal, vmon, por (the power-on reset) and modex (the mode pin) and the param codeword;
* lost, the core's clock-loss flag, goes to the modulator

* bench reference behind its source impedance
rzref vref_ideal vref {zref}

* 16 MHz clock with 1 ns edges; restart.sp stops vclk and restarts the clock with vrestart
vclk clk clkrestart pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
vrestart clkrestart 0 pulse(0 0 0 1n 1n 30.25n 62.5n)

* power-on reset through 1 kohm
rpor por por_n 1k

* mode and code pins through 1 kohm; codewrite.sp alters the code sources to steps
rmode modex mode 1k
vcode7 codex7 0 {vdd*(floor(codeword/128) - 2*floor(codeword/256))}
vcode6 codex6 0 {vdd*(floor(codeword/64) - 2*floor(codeword/128))}
vcode5 codex5 0 {vdd*(floor(codeword/32) - 2*floor(codeword/64))}
vcode4 codex4 0 {vdd*(floor(codeword/16) - 2*floor(codeword/32))}
vcode3 codex3 0 {vdd*(floor(codeword/8) - 2*floor(codeword/16))}
vcode2 codex2 0 {vdd*(floor(codeword/4) - 2*floor(codeword/8))}
vcode1 codex1 0 {vdd*(floor(codeword/2) - 2*floor(codeword/4))}
vcode0 codex0 0 {vdd*(codeword - 2*floor(codeword/2))}
rcode7 codex7 code7 1k
rcode6 codex6 code6 1k
rcode5 codex5 code5 1k
rcode4 codex4 code4 1k
rcode3 codex3 code3 1k
rcode2 codex2 code2 1k
rcode1 codex1 code1 1k
rcode0 codex0 code0 1k

* modulator: rtl/ddpm_mod.sv through d_cosim
abits [clk por_n mode code7 code6 code5 code4 code3 code2 code1 code0 dec lost] [d_clk d_por_n d_mode d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_dec d_lost] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n
amod [d_clk d_por_n d_mode d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_dec d_lost] [d_ready d_fast d_strobe d_stream] modulator
.model modulator d_cosim simulation="$ROOT/build/cosim/ddpm_cosim.so" delay=0.1n
alevels [d_ready d_fast d_strobe d_stream] [ready_cell fast_cell strobe_cell stream_cell] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n

* cell output resistance of the modulator's drivers
rready ready_cell ready 1k
rfast fast_cell fast 1k
rstrobe strobe_cell strobe 1k
rstream stream_cell stream 1k

* analog core
xdut vmon vref stream fast strobe ready por_n bo_n dec clk lost vdd 0 huastep

* output pin load
cbo bo_n 0 50f
