* clock-loss detector: two timers, each recharged while the clock sits at one level
.subckt clockloss clk ready bias lost vdd vss

* clock input stage
xi1n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the pin
xi1p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n clk_copy clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p clk_copy clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timer for a clock held low, recharged while the clock is high
xa1 low_timer clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.35, leakage far under the bleed at ff_hot
xa2 low_timer bias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.55 l=2 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ 0.155 of the bias diode, about 155 nA
xa3 vss low_timer vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ gate as timing capacitor, about 22 fF beside 11 fF of wiring

* timer for a clock held high, recharged while the clock is low
xb1 high_timer clk_copy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xa1
xb2 high_timer bias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.55 l=2 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ matched to xa2
xb3 vss high_timer vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ matched to xa3

* either timer run down
xt1na stopped low_timer stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong stack, trips near the nfet threshold
xt1nb stack1 high_timer vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1pa stopped low_timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
xt1pb stopped high_timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ready, delayed on its fall so that the latch's own copy of ready is low before lost clears
xr1n ready_b ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the pin
xr1p ready_b ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise
xr2n ready_late ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall
xr2p ready_late ready_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sticky flag: lost = stopped + lost . ready_late, set dominant
xl1na lost_b stopped vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1nb lost_b lost stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1nc stack2 ready_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1pa stack3 stopped vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1pb lost_b lost stack3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1pc lost_b ready_late stack3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output
xl2n lost lost_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the wire to the modulator
xl2p lost lost_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends clockloss
