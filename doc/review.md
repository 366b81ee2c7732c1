# Review of the plan: where each finding is shown

Each finding of the plan's design review (huastep design review, findings R1 to R9) is listed with the bench, row or planted fault of this project that shows the fix at work. Rows are those of the sign-off configuration of the monitor; project rows are its own, beyond the specification's.

| finding | fix in the design | shown by |
|---|---|---|
| R1 transmission gate at the vdac end does not turn on at ss_cold | the gate bridges the filter section next to the driver (nfet_01v8 with its gate at VDD, pfet_01v8_lvt in an n-well at VREF) | filter_tau bench, project row filter_tau_fast (τ_fast ≤ 4 µs at every corner); powerup bench, row powerup_hold |
| R2 the driver inverted the stream | one VDD-domain inverter, then the VREF inverter, so the driver output is VREF while the stream is 1 | filter_dc bench at fast codes 16, 22, 29 and fine code 234, project row filter_dc_error; trip bench at codes 16 and 29 |
| R3 the filter started from VREF in the power-up bench | counter cleared and stream held at 0 while POR_N is low; the powerup bench starts every node at 0 V and ramps VREF with VDD | powerup bench (uic), row powerup_hold; modulator bench checks the stream during reset |
| R4 trip and step stimuli not anchored after `ready` | stimulus after `ready` plus two decisions, BO_N checked high for 4 µs first, a missing fall fails | trip and step benches; the planted fault bo_n_stuck_low must fail row flag_delay |
| R5 false release in fine mode after reset | `fast` changes only with a strobe; fine mode waits 5 fine periods for `ready` | modulator bench (hold and ready timing), powerup_fine bench, project row powerup_fine_hold |
| R6 the power row left the logic out | the power bench runs the modulator as its synthesised sky130_fd_sc_hd cells and prints the analog and logic parts; the cells run in a second simulation over one fine period of the power-on hold (see the design notes) | power bench, row power_fine |
| R7 missing trip-budget terms | preamp loads near 120 kΩ with a 6 µA tail, pfet_01v8_lvt on VREF | preamp bench prints τ_p and gain; trip bench, row trip_fast; driver edges in the filter_tau bench |
| R8 a stopped clock freezes BO_N | planned: a clock-free strobe watchdog in the latch block | not built yet; listed in the pending list, and the README states the behaviour |
| R9 fast code truncated | fast code is (CODE + 4) >> 3 | modulator bench (every CODE against a reference) |
