# Design notes

Each design failure met while building the monitor, with its cause and the fix that went in.

## Preamp gain below 8 in the first cut
A pair of W = 10 µm, L = 1 µm with 130 kΩ loads and a tail at L = 1 µm gave a gain of 6.8 at 0.6 V input (tt). At 0.6 V the tail sat at 0.11 V of VDS against 0.45 V on its diode, and the short tail lost current (5.1 µA). The tail and its diode went to L = 2 µm, the pair to W/L = 40 (deeper weak inversion, gm/Id near 24) and the loads to 145 kΩ, which gives a gain of 8.3 to 9.0 over the corners.

## Preamp tail margin thin at ss_cold
With the first pair the tail margin at 0.6 V input, ss, −40 °C was 26 mV, because the pair's VGS with body effect left the tail node near 65 mV. The wider pair (W = 20 µm, L = 0.5 µm) lowers VGS and raises the margin to about 39 mV.

## Preamp pole against a 40 fF load
With 40 fF of load on each output the pole came out at 6.4 to 8.1 ns, over the 5 ns of the trip budget, since gain and pole together need more gm than 3 µA gives. The latch as built loads each output with 9 to 16 fF, and with that load the preamp bench measures 2.9 to 3.7 ns, so the loads were kept for gain.

## Latch: precharge kickback
Minimum-length precharge switches recharged the StrongARM's internal nodes in about 100 ps and kicked the preamp outputs by 0.8 V, above VDD. Long precharge devices cut the kick but their clock feedthrough lifted the outputs above VDD and slowed decisions. The precharge now runs through small switches fed by one current-limiting pfet (W = 0.42 µm, L = 10 µm), which leaves a kick of about 0.4 V on an ideal 120 kΩ source that settles within 30 to 40 ns, long before the next strobe.

## Latch: set and reset active together
Skewed inverters alone between the StrongARM and the NAND SR latch had a threshold of 0.63 V, only 0.11 V under the level to which both outputs sag together at ss, 1.62 V, −40 °C, and the threshold cannot go below an nfet's. Each set and reset gate is now a NAND that also needs the other StrongARM output high, so set and reset can never be active together however far the pair sags.

## Latch: offset of the cross-coupled pair
Minimum-size cross-coupled nfets carried about 20 mV σ each and reached the input at about 0.35 of it. They went to W = 2 µm, L = 0.5 µm. The latch's own offset (about 7.5 mV σ) is divided by the preamp's gain.

## Latch: leakage at ff_hot
lvt pfets at L = 0.35 µm leaked about 0.4 µA each at ff, 85 °C. lvt is now used only where the 0.9 V requirement needs it (the POR_N path and the BO_N pull-down), with lvt pfets at L = 1 µm.

## Regeneration stepped over by the simulator
The offset bench, which holds no XSPICE device, gave wrong and chattering decisions with a 5 ns print step: at the default truncation tolerance (trtol = 7) ngspice stepped over the StrongARM's regeneration and settled in the wrong state even at −50 mV of input. Benches with d_cosim already ran at trtol = 1, which ngspice forces for XSPICE devices. The offset bench now sets trtol = 1 itself and then shows no chatter.

## Driver edges
Three sizings were tried against the 0.1 ns edge-skew budget, each at the three corners in a sweep deck of the driver, the filter and the preamp input (not kept as a bench): the first driver below (skew 0.31 to 0.34 ns), the one that is kept, and wider lvt pfets of 16 to 20 µm. The widest meets the skew (−0.05 to 0.09 ns) but its pulse area then exceeds the input width by 0.13 to 0.31 ns, against 0.03 to 0.1 ns for the kept sizing, and the pulse area is what moves the DAC level. The project row driver_edge_skew stays unmet and listed.

The first driver (input stage 1 µm and 0.5 µm, pfet_01v8_lvt of 8 µm, nfet of 1 µm) rose in 0.64 ns and fell in 0.29 ns into the filter, because the nfet's VGS is VDD while the pfet's is only VREF. The nfet went down to 0.7 µm, the lvt pfet up to 12 µm and the input stage to 2 µm each, which brings the edge skew to the figures of the filter_tau bench (project row driver_edge_skew) and its pulse area near the input width.

## Driver and transmission gate resistance
With an lvt pfet of 4 µm in the driver and in the transmission gate, the resistance in the high state was 4.4 to 4.9 kΩ, over the 4 kΩ budget, against 1.8 to 1.9 kΩ low. Both pfets were widened. A DC run of the driver and the gate alone, with the final sizes, gave 1.7 to 1.9 kΩ high and 2.3 to 2.4 kΩ low over the three corners; that run is not kept as a bench, so the figure is not checked in CI.

## Seeds for mismatch runs
A hand-written deck that sets `.option seed=N` after a header that already sets a seed keeps the first seed (ngspice warns of several seed options), so every sample is the same sample. The sign-off benches take their seeds from the sign-off command, which writes one seed option per run.

## Power bench too slow with the cells beside the core
With the modulator's 176 cells at transistor level beside the analog core, ngspice advanced about 1 µs of the run in a minute or more (a 6 µs trial took 4 to 6 minutes), so reaching `ready` in fine mode (114 µs) and averaging one fine period after it would have taken over two hours, beyond CI's time. The power bench now runs two simulations at the same corner: the analog core with the modulator through d_cosim, averaged over the fine period after `ready`, and the cells alone (with KLU), averaged over one fine period inside the 512-clock hold. In that period the cells count and send the fine stream exactly as after `ready`, and the hold counter also runs, so the logic figure is an upper bound for the logic after `ready`.
