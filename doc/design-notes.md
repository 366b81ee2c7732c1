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
The first driver (input stage 1 µm and 0.5 µm, pfet_01v8_lvt of 8 µm, nfet of 1 µm) rose in 0.64 ns and fell in 0.29 ns into the filter, because the output nfet's VGS is VDD while the pfet's is only VREF. Three sizings of that one-inverter input stage were tried against the 0.1 ns edge-skew budget, each at the three corners in a sweep deck of the driver, the filter and the preamp input (not kept as a bench): the first driver (skew 0.31 to 0.34 ns); an nfet of 0.7 µm, an lvt pfet of 12 µm and an input stage of 2 µm each (skew up to 100.5 ps at ff_hot on the extracted core and 128 ps at ff, 1.98 V, −40 °C); and wider lvt pfets of 16 to 20 µm, which met the skew (−0.05 to 0.09 ns) but made the pulse area exceed the input width by 0.13 to 0.31 ns. None of them could meet the row at every corner, since each balanced the two edges at one VDD and the nfet's drive follows VDD while the pfet's does not.

The fourth attempt mends the cause. The output nfet's gate now comes from an inverter on VREF (lvt pfet of 0.7 µm by 0.35 µm, nfet of 1 µm), so both output devices see VGS = VREF whatever VDD is; the output pfet's gate still swings to VDD, which turns the lvt pfet hard off (a VREF swing would leave it at VGS = 0, 1.6 µA of leakage at ff, 85 °C). The output stage is an 18 µm lvt pfet and two 2.6 µm lvt nfets, and 2 pF on VREF supplies the rising edge, since the 1 kΩ reference alone let VREF fall to 0.74 V. On the extracted core the filter_tau bench gives an edge skew of −17.4 ps at tt, −48.7 ps at ss_cold and +4.2 ps at ff_hot, and a pulse-area error of −43, +65 and −122 ps (`signoff sim signoff/huastep.toml filter_tau` on commit 97bd4b9); the crossings are in the crossings table. The pulse-area error is carried by the model, which reads it from the same extraction.

## Driver and transmission gate resistance
With an lvt pfet of 4 µm in the driver and in the transmission gate, the resistance in the high state was 4.4 to 4.9 kΩ, over the 4 kΩ budget, against 1.8 to 1.9 kΩ low. Both pfets were widened. The filter_tau bench prints the path's resistance on the extracted core, driver and gate with 1 µA each way: 1.46 to 1.77 kΩ low and 2.09 to 2.31 kΩ high over the three corners with the driver and gate of the fourth driver attempt (commit 97bd4b9). No row judges it, so CI prints it without checking it.

## Seeds for mismatch runs
A hand-written deck that sets `.option seed=N` after a header that already sets a seed keeps the first seed (ngspice warns of several seed options), so every sample is the same sample. The sign-off benches take their seeds from the sign-off command, which writes one seed option per run.

## Power bench too slow with the cells beside the core
With the modulator's 176 cells at transistor level beside the analog core, ngspice advanced about 1 µs of the run in a minute or more (a 6 µs trial took 4 to 6 minutes), so reaching `ready` in fine mode (114 µs) and averaging one fine period after it would have taken over two hours, beyond CI's time. The power bench now runs two simulations at the same corner: the analog core with the modulator through d_cosim, averaged over the fine period after `ready`, and the cells alone (with KLU), averaged over one fine period inside the 512-clock hold. In that period the cells count and send the fine stream exactly as after `ready`, and the hold counter also runs, so the logic figure is an upper bound for the logic after `ready`.

## Drawable resistor and capacitor units
The filter's 0.5 µm res_high_po units and 35 µm MIM units, and the preamp's 1350 µm bias resistor, cannot be drawn by the kit's generators, which give res_high_po only in fixed widths and MIM units of at most 30 × 30 µm. The filter now uses units of 0.35 µm by 100 µm (100.5 kΩ at tt) and six MIM units of 29 × 29 µm (10.2 pF against 10 pF before); the preamp's loads are two 72.5 µm units a side, so they can be interdigitated, and its bias resistor is nine 150 µm units. The schematic names the devices that the layout draws (sky130_fd_pr__res_high_po_0p35), so LVS and the extracted netlist simulate the same models.

## Kickback on vdiv
The divider node has a Thevenin resistance of 267 kΩ and only the preamp's gate and wiring on it, so each strobe edge kicked it by −12 and +10.5 mV through the pair's gate-drain capacitance (tt, schematic). A MIM hold capacitor on vdiv inside the core fixes it at the cause. One 29 µm unit (1.7 pF, τ 0.45 µs) still left 1.1 mV at tt in the kick bench, over the project's 1 mV row, so two units (3.4 pF, τ 0.9 µs) are used, which gave 0.56 mV. The larger τ adds at most about 0.6 µs to the flag delay and 1.8 mV of lag at VMON on the 2 mV/µs ramp.

## Offset bench strobed faster than the monitor
The offset bench drove both inputs from 1 kΩ and strobed at 4 MHz, so it saw none of the kickback on the weak vdiv input, and at that rate a kick through the divider's resistance would not decay between strobes as it does in use. The bench now drives vdiv through 266.7 kΩ, holds vdac from 100 Ω, and strobes at the fast-mode rate (2 µs) with 0.5 mV a strobe on a ±16 mV ramp.

## Layout: the latch decided the wrong way on the extracted core
The first drawn comparator region passed LVS, but its extraction decided +4 mV and +1 mV inputs the wrong way at tt. The latch's outn node carried 18.7 fF against 16.3 fF on outp, because its track ran beside the clock track (2.53 fF of clock coupling against 0.52 fF). The two latch outputs now run on neighbouring tracks between shields (VSS in the gate channels, VDD in the source and drain channel), with the clock on the outermost track; the loads are 19.10 and 19.14 fF and the decisions match the schematic.

## Layout: resistors extracted as generic poly
The filter's resistors first extracted as res_generic_po and LVS failed. Magic 8.3.629 writes the resistor implant layer (RPM) only on the first GDS-style pass of a session: a full DRC check or a second GDS write before the real one leaves it out. The layout script writes the GDS before anything else reads the layout.

## Layout: generator widths and MIM placement
The kit's MOS generator takes the width of one finger, while the schematic gives the total width with nf, so the latch's input pair first extracted at W = 8 µm instead of 4; it is drawn with w = 2, nf = 2. The MIM generator's bounding box is not centred on its origin, and centring it moved the units 0.73 µm, into the 1.34 µm keep-out between a MIM and other met3 (capm.11); every device is placed by its origin. A strap from the hold capacitor's bottom plate that stopped above the VSS riser left the plate open in LVS, and was extended to the riser.

## Layout: a second vdiv hold unit
The comparator region was drawn with one 29 µm hold unit on vdiv; the second (see Kickback on vdiv) sits in the top cell above the DAC region, its top plate reached from the vdiv riser in met4 and its bottom plate tied to the VSS shield beside that riser. Stacking a cap_mim_m3_2 on the first unit was tried in Magic and rejected: the extraction shorted the lower unit's plates together.

## Modulator: a code written across a wrap loaded a blend
MODE and CODE went straight into the period registers at the wrap's clock edge, so a write whose bits straddled that edge loaded a mix of old and new bits: CODE 159 → 160 with bit 5 early loaded 191 (k = 24) and BO_N fell falsely for one fast period; the other order loaded 128 (k = 16). With the first RTL the extended modulator testbench counted 30 failures (16 or 24 pulses in fast periods, 128 or 191 in fine ones) and the codewrite bench gave −912 mV of margin at skew = 1. Both inputs now pass a three-rank synchroniser (27 flip-flops) whose clock is gated on only in the last four clocks of a period and in reset; a value is loaded at the wrap only when the samples taken three and two clocks before it agree, else the old word stays for one more period. A value stable from three clocks before a wrap takes effect at that wrap, a later one at the next. The synchroniser adds 1.16 µW to the logic at tt (power_logic run of the synthesised cells alone, 19.70 → 20.86 µW).

## Crossings
The crossings of the specification's ranges (doc/crossings.md) found no block that stops working. Before the fourth driver (see Driver edges), two project rows missed there: τ_fast reached 4.16 µs at ff, 1.98 V, 85 °C with resistors and capacitors high, over the 4 µs row, because the high passives and the resistors' temperature coefficient add up while the fast process does nothing for an RC; and the driver's edge skew reached 128 ps at ff, 1.98 V, −40 °C, the same fast-nfet edge as at ff_hot. R_keep went from 3 units to 2 1/3, which sets τ_fast with C_f, and the driver's output nfet now sees VREF on its gate. The rerun on the drawn core of commit 3dc5f5c meets all 72 row results: τ_fast is 3.455 µs at that crossing and 1.825 to 3.455 µs over all nine, and the edge skew lies between −51.6 and +6.7 ps. The preamp's gain falls to 7.0 at ss, 1.62 V, 85 °C (8.8 at tt), under the plan's 8; it reaches the trip only through the latch's offset, which it divides, and no row misses there.

## A planted schematic fault that no longer reached the simulation
Once the core's rows ran on its extraction, the planted fault bo_n_stuck_low (the BO_N pull-up on VSS in the latch's schematic) left every simulated netlist unchanged, and the sign-off's faults check failed on it. A schematic edit of a drawn block is now caught where it shows, by the core's LVS, and the monitor's own circuit fault is planted in the divider, which stays a schematic (divider_tap_low, caught by flag_delay).

## Power-up bench hung on a failed measure
The first loop over the strobes after `ready` in the powerup bench stepped from one measured strobe to the next; past the last strobe the measure failed, kept its old value, and the loop never ended. The loop now counts strobes at the fast period from the first one and reads the inputs with `find`, which cannot fail inside the run.

## Datasheet waveforms
The powerup and step benches write their waveforms for the datasheet on a fixed grid with ngspice's `interpolate()`, after every measure. A plot-qualified vector of a node inside a subcircuit (`tran1.v(xdut.vdac)`) does not parse there, so each signal is first copied into a plain vector of the transient plot. The step bench's grid is half a clock, and the first plot of vdac at the strobes took the first point with the strobe high, up to 31 ns after its edge, where vdac had already fallen about 8 mV in the empty slot 0; the plot now takes the last point before the edge.

## Tail margin on the extracted core
The extracted core renumbers its devices, so the preamp tail's VDSAT could not be read there and tail_saturation was taken from the leaf schematic. The extraction keeps the tail net's name (xpreamp_tail) and the bias net is a port of the preamp (bias), so the preamp bench now reads the tail's VDS and gate voltage on the extracted core and sets a replica of one tail finger (nfet_01v8_lvt, w = 10, l = 2) in the bench to that bias in a second operating point; the replica's VDSAT gives the margin. The leaf figure is printed beside it: at 0.6 V input, 38.4 against 38.8 mV at ss_cold, 82.3 against 82.4 mV at tt and 117.7 against 117.5 mV at ff_hot (signoff sim of the preamp bench on commit 0e01aca with this deck).

## Model: a negative pulse-area offset stopped the model
With the planted fault tg_nfet_gate_on_fastb, the pulse-area offset that the model bench reads from the current into vdac came out at −728 ps in fine mode (the transmission gate's nfet, on in both states, lets each edge move the filter's middle node). The model delayed each switch-off by the driver's delay plus that offset, a negative delay, and Verilator stopped with a missed time slot, so the INL row went unmeasured instead of failing. The switch-on delay now grows to the offset's magnitude where the offset is larger than the driver's delay, so every delay stays positive and each pulse keeps its measured area; the model's testbench checks a negative offset against its known shift.

## Model bench: a monitor with no trip point failed the whole bench
With the same fault the transistor trip bench finds BO_N low before the ramp, its measures fail, and the model bench first stopped there, leaving inl_fine unmeasured. A transistor or model trip run that finishes without a trip point is now reported as such (trip_..._found = 0) and agree_mv is left out, so model_agree stays unmeasured and fails while the INL and settling rows are judged; a run that does not finish, or fails in any other way, still stops the bench.

## Watchdog: recharge pulse too short
The first recharge pulse came from a plain inverter after the strobe's input stage (nfet W = 0.42 µm, L = 4 µm) into the NAND, and lasted 0.5 to 0.9 ns over the corners. Through a 2 µm recharge pfet it refilled the timing node only to 1.32 V of 1.8 V at tt after a 16 µs fine period, so the node sank period by period. The slow inverter now also drives the gate of an nfet (3 µm by 2 µm) used as a capacitor, which stretches the pulse to about 3 ns (6 ns at ss_cold), and the recharge pfet is 4 µm wide. The node then returns to within 2 mV of VDD at every strobe at every corner. These figures come from runs of the latch and preamp schematics with fast, then fine, strobes at the three corners, in a deck that is not kept as a bench.

## Watchdog: no timeout at ff_hot
With a minimum-length recharge pfet (W = 4 µm, L = 0.15 µm) the watchdog never timed out at ff_hot: the pfet's off-state leakage, 18.5 nA at 1 V across it, matched the 16 nA bleed, and the node settled at 1.06 V, above the detector's threshold. At L = 0.35 µm the same pfet leaks about 1 pA (operating-point run of the device alone), and the node falls as designed.

## Watchdog: timeout spread over the corners
The bleed is mirrored from the preamp's bias diode, so it follows (VDD − VGS)/R of the 1.35 MΩ bias resistor: 6.5 nA at ss_cold, 10.6 nA at tt and 16.3 nA at ff_hot through an nfet_01v8_lvt of 0.42 µm by 8 µm. With the MIM capacitor's own corner spread, the timeout spans a factor of about 2.9 between ss_cold and ff_hot. An lvt pfet in the detecting inverter, to raise its threshold at ss_cold, left the ratio unchanged and drew 0.6 µA more at ff_hot while the node sagged in fine mode, and a longer nfet there shortened the ff_hot timeout by 8 % and left the ss_cold one unchanged, so neither was kept. The capacitor (16.5 µm square, about 0.56 pF) places the timeout after the last strobe edge at 38 µs at ff_hot, 62 µs at tt and 109 µs at ss_cold on the extracted core (clockstop bench, `signoff sim signoff/huastep.toml clockstop` on commit 155856d). A smaller capacitor would bring ss_cold under 100 µs only by taking the ff_hot timeout closer to the 16 µs fine period, and a false flag in fine mode is the worse failure.

## Bench: a comparison in a let statement
In the first clockstop bench, `let strobehigh = strobeend > vddhalf` redirected the output of `let` to a file named vddhalf instead of comparing, so the check of the strobe's final state failed in the run with the clock held high. Comparisons in `let` are written with `gt`.

## Flow: clock tree of the largest buffers, and hold buffers from the margin
The first run of the stock flow on the modulator routed clean with positive slack, but built its clock tree of thirteen sky130_fd_sc_hd__clkbuf_16 with two bufinv_16 dummy loads (325 µm² of clock buffers for 68 registers at 16 MHz), and a hold uncertainty of 0.2 ns on top of the flow's 0.1 ns hold margin added nineteen dlygate4sd3 hold buffers, most of them between the synchroniser's stages (273 cells in all). The tree is now built from clkbuf_2 and clkbuf_4 with no dummy loads (CTS_ARGS in the flow's configuration: twelve clkbuf_4, 90 µm²), and the hold uncertainty is 0.05 ns beside the 5 % derate, which leaves no hold buffer and 249 cells with a worst hold slack of 0.155 ns at the fast corner. Mapping for area (ABC_AREA = 1) was tried and dropped: it gave 334 cells, and turned the synchroniser's clock gate into a NAND with an inverter at each of its 18 registers' clock pins. The flow also hands ABC the SDC's period as picoseconds (62.5); the configuration gives it 62500, and on this block both gave the same 220 synthesised cells.

## Power bench: the routed modulator
The logic part of the power bench ran the synthesised cells alone, with no clock tree and no wires, and 5 fF on each output. It now runs the flow's final netlist (scripts/routed_spice.py writes it as kit cells from the routed Verilog), with each net's extracted capacitance from the flow's SPEF (OpenRCX with the platform's rules, coupling included) lumped to ground, and the outputs loaded as the flow's set_load: the core's input gates, its extracted pin wiring and 10 fF for the wire between the blocks. Fill and tap cells hold no devices and are left out; the flow places no decap cells.

## Power bench: the routed logic simulates nearly three times slower
With the routed netlist the power bench took 32 minutes at tt on commit 6e6dae4 (1.6 for the analog run, 30.5 for the logic), against 13 for the cells alone, within its 40 minutes but with little room. Over 0.3 µs of the reset phase the logic run took 609 timepoints, 140 of them rejected, against 261 and 3 with no wire capacitance: the lumped capacitors of 1 fF and more (126 of 276 nets, the clock nets among them) set the step through the truncation error of their charge, and those under 1 fF cost nothing. Looser settings move the figure over that window (default 37.6 µW; reltol = 1e-4 35.4; chgtol = 1e-13 40.9, with 270 timepoints; Gear 34.7; trapezoidal damping xmu = 0.2 38.4 and no faster), so none was taken and the deck keeps the default tolerances.

## CI time: the power bench behind the offset samples
The first `.ci/run` with the routed logic in the power bench took 47 minutes of wall time (commit dd2492b), over the 45 that CI may take. signoff hands out the benches in the order of the locked rows, so the power bench, the longest single job (about 24 minutes of routed logic), started only after the 100 offset samples had been handed out, twelve minutes in. Three changes shorten it, none of which moves a figure that was checked: the power bench runs its analog and logic simulations at once; it parses only the kit cells that the routed netlist uses; and the offset bench lets ngspice take steps of up to 50 ns between strobes instead of 5 ns, since each strobe edge is a breakpoint and the tight truncation tolerance (trtol = 1) follows the latch's regeneration. Eight offset samples at 0.6 V gave the same offsets to 1 µV with the longer step, in 21 s a sample instead of 46 (signoff sim with 8 samples, on commit dd2492b's decks, both at once on 8 cores). Looser solver settings for the routed logic were tried over a 4 µs window and rejected: trtol = 20 ran 30 % faster but counted 36.2 stream slots where 32 were sent and read 3.5 % more power, and neither Gear integration nor the sparse solver without KLU was faster. The next `.ci/run` (commit 307b5e3) took 37.7 minutes, with the power bench starting six minutes in and running 24.5; it gave the same power, 55.99 µW, to the last printed digit. CI still misses its 30-minute aim, because the routed logic alone takes about 24 minutes of one core.

The routed logic's run was then profiled over its first 2 µs (the deck cut short, the kit's tt models, the routed netlist of commit 97bd4b9): 208 s, of which 154 s were spent evaluating devices, for 2207 accepted and 650 rejected timepoints. With ngspice's device bypass (a device whose terminal voltages moved less than the tolerances since its last evaluation is not evaluated again), the same 2 µs took 151 s and read 33.723 µW against 33.721 µW; a looser charge tolerance (chgtol = 1e-13) read 9.42 stream slots where 8 were sent, trtol = 10 read 5.4 % more power, and a 25 ns maximum step was no faster, so none of those was taken. The whole deck with and without bypass, run side by side beside `make crossings` on 8 cores, read 34.239 and 34.259 µW with 127.922 and 127.915 slots, in 21.8 and 30.3 minutes; the power bench now runs with bypass. Bypass was not taken for the analog benches: the trip bench with it, at tt and code 22 on commit f9ac172's decks, read −1.603 mV where the sign-off run of the same commit read −2.103 mV, one 0.5 mV step of its second pass, so it moves what that bench measures.

The `.ci/run` on a clean clone of commit f9ac172, with this issue's benches that find each row's worst case, took 86.5 minutes of wall time and 554 minutes of CPU. The monitor's spec check took 67.1 minutes and is bound by CPU, not by the power bench: its runs add up to about 494 minutes, most of it in the trip bench's second passes (19 runs, 79 minutes), the clock restarts at every corner (14 runs, 74), the fine power-up at three reset phases (9 runs, 61), the offset samples (100, 57) and the stuck strobe (6 runs, 42). The power bench started 15 minutes in and ran 25.2. CI misses its 30-minute aim by more than the power bench could give back.

The `.ci/run` on a clean clone of commit b0bea2e, which adds the modeearly bench (6 runs, 22 minutes), took 100.9 minutes of wall time and 648.6 minutes of CPU; the spec check took 78.8 minutes and its runs add up to about 589.

## Step bench: two phases missed the worst delay
The step bench stepped VMON 0.1 µs after and 0.1 µs before a strobe and printed 2.104 µs at tt and 2.106 µs at ss_cold. vdiv follows VMON through the divider's 267 kΩ and the 3.4 pF hold capacitor (τ 0.8 to 1.2 µs over the corners), so a step that comes just too late for vdiv to cross the threshold before a strobe is decided a whole fast period later, and that lead gives the longest delay. The bench now steps VMON 20 times in one run, 0.05 to 1.95 µs before a strobe in steps of 0.1 µs, one step every five fast periods so vdiv settles for at least five time constants at ss_cold before the next, and prints the longest delay with its lead. It gives 2.654 µs at a lead of 0.65 µs at tt and 2.856 µs at 0.85 µs at ss_cold (`signoff sim` of the step bench on commit 6c5eb63); the delay at a lead up to 0.1 µs longer can be that much higher. The run takes 172 s at tt and 178 s at ss_cold, against 43 s before.

## Codewrite bench: a write on the edge whose sample is discarded
The codewrite bench wrote CODE 159 → 160 across the wrap's own clock edge, whose synchroniser sample is never loaded, so its row could not fail on a blend of old and new bits. The bench now writes across the edges three, two and one clocks before a wrap, one write after another in the same run and CODE back to 159 in the middle of a period between them, and judges the comparator margin at the strobes from each write through four decisions after the new code loads. With the agreement check taken out of a copy of the RTL (accept tied high), the write two clocks before the wrap loaded the blend in both orders, BO_N crossed VDD / 2, and the bench printed no figure; the margin at the next strobe was −55 mV at VMON. With the RTL as it is, the least margin is 148.1 to 151.5 mV over the three corners and both orders (commit 6c5eb63).

## Hold benches: a margin that only showed the rail
powerup_fine, modechange_hold and codewrite printed VDD / 2 less BO_N, about 450, 870 and 890 mV at tt, which only showed that BO_N stayed at its rail. They now print the least comparator input margin at the strobes, referred to VMON (3 × (vdac − vdiv) where BO_N must stay asserted, 3 × (vdiv − vdac) where it must stay high), sampled at strobe times counted from a measured strobe, and a BO_N on the wrong side of VDD / 2 gives a reason and no figure. The fine benches also print the margin at the first fine decision. At tt (commit 6c5eb63) modechange_hold gives 14.85 mV, least at the second fine strobe (the first, 26.0 mV, still sees the fast level), and powerup_fine 3.07 to 3.21 mV over the three reset phases, least at the first fine decision.

## Fine power-up: the first fine decisions below the threshold at ff_hot
With VMON 1.5 LSB below the code-143 threshold, the comparator margin at the strobe that releases the fast cutoff is 8.8 mV at ss_cold, 3.2 mV at tt and −4.3 to −4.4 mV at ff_hot (all three reset phases), against 23 to 25 mV once settled; the next fine decision is at 2.3 to 2.5 mV at ff_hot. Through the fast cutoff (τ 2.4 µs at ff_hot, 3.7 µs at ss_cold) vdac does not average the slow bits of the 8-bit stream over the 16 µs period, so the level that the hold leaves at the middle of slot 0 is 16 to 28 mV low at VMON, the shortest time constant the worst; opening the transmission gate then takes about 3 mV more from the filter capacitor within 30 ns (seen at vdac in a fast-to-fine change at tt), and the fine cutoff recovers over about five periods. BO_N is not affected, because `ready` stays low for five fine periods after the hold and the margin is 22 mV at the decision that sets it. Judged from the first fine decision, the row powerup_fine_hold missed at ff_hot (`signoff sim` of powerup_fine at every corner on commit 6c5eb63). It now judges the decisions that BO_N can show, from the strobe whose end raises `ready`, and prints the first fine decision's margin beside it as first_margin_mv; the early fine decisions are what the five-period wait for `ready` exists for.

## Clock-loss detector: trip point of the timers' gate
The detector has two timers, each recharged from VDD while the clock sits at one level and drained by a sink mirrored from the preamp's bias diode, and a NAND on both that sets lost once either timer runs down. With a NAND of minimum devices, which trips near mid-supply, 100 nA sinks and 2 µm by 2 µm gate capacitors, the timeout was 346 ns at tt, 241 to 256 ns at ff_hot and 557 to 569 ns at ss_cold, within 7 % of the 600 ns limit. The spread of 2.3 follows the bias current (60, 100 and 160 nA at ss_cold, tt and ff_hot through the 1 µm mirror). Weak nfets and strong pfets in the NAND made it worse (145 ns at ff_hot, 480 ns at ss_cold), because the gate then trips once the timer is one pfet threshold below VDD, and that swing is largest at ss_cold, where the current is smallest. The NAND now has a strong nfet stack (1 µm, L = 0.15 µm) and weak pfets (0.42 µm by 1 µm), so it trips near the nfet threshold (0.5 V at ss_cold, 0.63 V at tt). The swing to the trip point is then largest at the high supply, where the current is largest, and the spread falls to about 1.9. These figures come from runs of the preamp (for its bias) and the detector's schematic, with 20 µs of clock at 40 and 60 % duty before each stop, in a deck that is not kept as a bench.

## Clock-loss detector: timeout lengthened by its wiring
The first drawn detector, with 140 nA sinks and 1.5 µm by 2 µm capacitors, timed out after 320 ns at tt, 492 ns at ss_cold and 248 ns at ff_hot on the extracted core, against 244, 366 and 190 ns on the schematic, because each timer carries about 9 fF of wiring (`signoff run signoff/core.toml` on the first layout over commit 3c723d3). The sinks are now 1.55 µm wide (about 155 nA at tt). Moving the recharge pfets beside the clock stage (see below) lengthened the timers' tracks to 11 fF, and the capacitors are now 1.3 µm wide. The timeout on the extracted core is 283 to 291 ns at tt, 433 to 441 ns at ss_cold and 221 to 228 ns at ff_hot, and the least timer level with the clock running stays more than 1 V above the level at which lost sets (`signoff run signoff/core.toml` on commit b800e9a).

## Clock-loss detector: power of the clock stage's wiring
The detector draws 0.91 µW from VDD at tt with the clock running on its schematic (two sinks and the clock stage, leaf run at 50 % duty). On the first extracted core it drew about 2.0 µW, at the 2 µW limit. The recharge pfets sat at the far end of the rows from the clock stage, so clk_b and clk_copy carried 8.8 and 7.6 fF of wiring, with 1.6 fF between them, and they switch in opposite directions. The recharge pfets now sit beside the clock stage, and the two nets carry 6.6 and 4.9 fF. The power on the extracted core is taken as the supply current with the clock running less that after the clock stopped low, plus the one sink that still draws then: 1.79 µW at tt (a deck that is not kept, on commit b800e9a).

## Clockstop row timed the clock-loss detector
Once lost gated the latch's output, the clockstop bench read BO_N falling 0.28 µs after the stop at tt, against the row's 18 µs minimum, since that row times the strobe watchdog through BO_N (`signoff sim signoff/huastep.toml clockstop` at tt on commit 6abf7cb). A stopped clock is now the clock-loss detector's case, and the watchdog is left with the case that only it catches: a strobe that sticks while the clock runs. The strobestuck bench holds the strobe wire low or high with the clock running, checks that lost stays clear, and times BO_N (row watchdog_delay, 62.3 µs at tt with the strobe held high, `signoff sim` on commit 7dad8fc). The clock stops themselves are the restart bench's.

## Bench: a parameter named sgn
In the detector's first leaf deck the restarted clock's polarity was a parameter named sgn, which ngspice reads as its sign function, and the clock source came out at 0 V: the clock never restarted and lost never cleared. The parameter is now named polarity. The same deck stopped with a timestep too small at an edge of its ready source until the maximum step was set to 2 ns, which the clockloss bench also sets.

## Layout: common-centroid loads, and equal drain areas on the pair
The preamp's load resistors were drawn 1a 2a 1b 2b (ABAB), so a gradient along the row gave the two loads different values. They are now drawn 1a 2a 2b 1b (ABBA) between the end dummies. The core's configuration passes with them (LVS, DRC and core_decision), and the nominal offset at tt and 0.6 V reads −0.50 mV against −0.25 mV before (`signoff sim signoff/huastep.toml offset --samples 0 --at vcm=0.6`, in steps of the bench's 0.5 mV ramp). The pair's drain areas were also made equal, with its fingers A A B B B B A A and the tail on both end strips, so that each output has two inner drain strips; before, outn had both end strips and 1.45 µm² more junction than outp. That layout passed LVS and DRC, but the nominal offset moved to −1.25 mV at tt and the core_decision row failed at every corner (the comparator decided 1 where vdiv sat below vdac). The extra junction on outn had been balancing another asymmetry at the preamp outputs: outn also couples 1.37 fF to bias and 1.51 fF to VDD, outp none and 0.55 fF. The pair keeps its A B B A A B B A fingers; the equal drain areas come with the divider's layout, where the preamp outputs' wiring is redrawn.


## Modulator: a MODE change before ready released BO_N
In the ready sequence, while the modulator was not yet armed, a strobe in fast mode raised `ready` at once, and the settling window that a MODE change opens was read only once armed. A change to fast loaded at a wrap in the 512-clock hold or in the fine wait of five periods therefore raised `ready` at the first fast strobe, while the filter still held the fine level that the hold had charged it to, up to four fine LSBs below the fast level. The modulator testbench's startup cases with a change in the hold and in the fine wait expected `ready` at clocks 514 and 1026 with `dec` held at 1, so they encoded the early `ready`, and the mode-change benches changed MODE only after `ready`. The modeearly bench (fine mode, CODE 172, VMON 2.415 V, 60 mV below the fast threshold of k = 22, MODE set to fast 20 or 40 µs after POR_N) showed it: BO_N rose to 1.81 V, the comparator margin at the first decision shown was −8.14 mV (change at 20 µs) and −6.54 mV (at 40 µs), and `ready` came 12.1 and 8.1 µs after the write (`signoff sim` of modeearly at tt on commit 65cc669). A MODE change loaded before `ready` now reruns the hold from the wrap that loads it, and the ready sequence of the new mode after it, as after reset: the filter is charged through the fast cutoff with the new mode's stream for 512 clocks, as at power-up. The testbench's expectations moved with it (`ready` at clocks 770 and 1538; the fast-to-fine change in the hold keeps 2018), and so did the reset test's for a MODE written at the release of POR_N, which the synchroniser loads at the first fine wrap after it. In the sign-off run of commit b0bea2e, BO_N stayed below VDD / 2 with 784.6 to 960.5 mV to spare over the three corners and both cases, the comparator margin from `ready` was 52.9 to 56.0 mV, and `ready` came 44.1 µs (change at 20 µs) and 40.1 µs (at 40 µs) after the write at every corner.
