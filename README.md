# huastep

huastep is a programmable brown-out monitor for the 3.3 V analog rail (VMON) of an image-sensor chip, in SKY130 at transistor level on a 1.8 V core supply. Its 8-bit threshold runs from 1.8 to 3.3 V. The threshold voltage comes from a dyadic digital pulse modulation (DDPM) DAC: a modulator sends a pulse stream whose pulses sit symmetrically about the middle of slot 0 of each period, a driver on the 1.2 V reference (VREF) and a first-order RC filter average it, and a strobed comparator compares the filter output with VMON / 3 once a period, in the middle of slot 0, where the filtered ripple harmonics cross zero ("Standard Cell-Based Ultra-Compact DACs in 40nm CMOS", section II). Fine mode gives 8 bits and one decision per 256 clocks (16 µs at 16 MHz); fast mode gives 5 bits and one decision per 32 clocks (2 µs) for pixel-array power-up. BO_N is the active-low brown-out flag.

```
 VMON ─[divider ÷3]─ vdiv ────────────────────────┐
                                                   ├─[preamp]═ outp/outn ═[latch: StrongARM, SR, AND]─ BO_N
 VREF ─┐                                           │              strobe ┘ ready ┘ POR_N ┘      │
 CLK, POR_N,                                       │                                            dec
 MODE, CODE[7:0] ─[modulator]─ stream ─[driver]─ dds ─[filter: R_sw ∥ TG, R_keep, C_f]─ vdac    │
   (SystemVerilog)   fast ──────────────────────────────┘                                       │
                     strobe, ready ─────────────────────────────────────────────────→ latch     │
                     dec ←───────────────────────────────────────────────────────────────────────┘
                     lost ←─[clock-loss detector]─ CLK        lost → latch's output gate
```

The driver, filter, preamp, latch and clock-loss detector, with a 3.4 pF MIM hold capacitor on vdiv, form the core, one drawn and extracted cell; the divider stays a schematic and the modulator is logic.

## Results

Every figure below comes from one sign-off run: `.ci/run` on a clean clone of commit b0bea2e beside the locked specification (2026-12-25, 8 cores), which runs `signoff run` on signoff/core.toml and signoff/huastep.toml. The core (driver, filter, preamp, latch with its strobe watchdog, clock-loss detector, and the vdiv hold capacitor) is simulated as its Magic extraction of layout/core.tcl, with wiring capacitance; the divider, which is not drawn, is its schematic. signoff labels a row whose netlist holds the divider "schematic" and one on the core alone "configured"; in both the core is extracted. The netlist column below says what was simulated: extracted (the extracted core, with the divider as schematic where the whole monitor runs), model (the real-number model on parameters that its bench measured on the extracted core at the same corner) or logic. The core's configuration gave SIGNOFF PASS: DRC clean in Magic's full rules and the kit's KLayout deck, LVS match of 171 devices and 14 ports, 1369 fF of extracted wiring, its decision and clock-loss rows, and two planted faults caught by LVS. The monitor's configuration gave SIGNOFF PASS: all 35 judged rows met (the two stretch rows met as well), its three planted faults caught, and the pending list empty. The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, −40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 °C, resistors and capacitors low).

| row | limit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|
| trip_fast, trip less k × 112.5 mV at codes 16, 22, 29 | ±56 mV | −0.59, −2.10, +1.38 mV | +0.92, −0.10, +2.40 mV | −2.10, −3.11, −0.63 mV | extracted | met |
| trip_typical, code 22, 10 mismatch samples | ±56 mV | mean −1.45, σ 6.36, worst −13.1 mV | | | extracted | met |
| flag_delay, code 22, fast, worst of 20 step leads | ≤ 4 µs | 2.754 µs | 2.856 µs | 2.553 µs | extracted | met |
| powerup_hold, margin of BO_N below VDD/2 | ≥ 0 mV | 450.4 mV | 450.1 mV | 450.0 mV | extracted | met |
| offset σ, 50 samples at 0.6 and 1.1 V | ≤ 5 mV (stretch 3) | 2.46, 2.45 mV | | | extracted | met, stretch met |
| tail_saturation at 0.6 V input | ≥ 0 mV | 82.3 mV | 38.4 mV | 117.7 mV | extracted | met |
| power_fine, code 128 | ≤ 80 µW | 59.1 µW | | | extracted, logic routed | met |
| inl_fine, endpoint fit over codes 128..234 | ≤ 1 LSB (stretch 0.5) | 0.026 LSB | 0.020 LSB | 0.037 LSB | model | met, stretch met |
| settle_fine, code step 128 → 234, from the 24th fine period | ≤ 2.3 mV | 0.002 mV | 0.015 mV | 0.000 mV | model | met |
| model_agree, model less transistor trip at codes 16 and 29 | ≤ 10 mV | 0.59 mV | 1.09 mV | 0.60 mV | model and extracted | met |
| logic_bench, failed checks of the modulator testbench | 0 | 0 | | | logic (Verilator) | met |
| reset_failures, unknown modulator outputs from reset on | 0 | 0 | | | logic (Icarus) | met |
| flow_violations, routed modulator's DRC, antenna and unrouted nets | 0 | 0 | | | routed logic | met |
| flow_setup_slack, slow corner, 5 % derate | ≥ 0 ns | 18.94 ns | | | routed logic | met |
| flow_hold_slack, fast corner, 5 % derate | ≥ 0 ns | 0.155 ns | | | routed logic | met |
| project: core_decision, 2.5 mV steps at the core's input, strobe to dec, at 0.6 and 1.1 V | ≤ 10 ns | 2.71 to 6.36 ns over the three corners, worst at ss_cold | | | extracted (core alone) | met |
| project: clockloss_timeout, clock stopped low and high | 150 to 600 ns | 283, 291 ns | 433, 441 ns | 221, 228 ns | extracted (core alone) | met |
| project: trip_fine_typical, CODE 176, 31.25 µV/µs second pass | ±14.56 mV | +3.27 mV | | | extracted | met |
| project: kick_vdiv, vdiv excursion at strobe edges | ≤ 1 mV | 0.51 mV | 0.36 mV | 0.70 mV | extracted | met |
| project: powerup_input_margin, vdac less vdiv at the strobes, at VMON | ≥ 0 mV | 94.0 mV | 95.6 mV | 92.6 mV | extracted | met |
| project: codewrite_hold, CODE 159 ↔ 160 across the edges 3, 2, 1 clocks before a wrap, both orders, comparator margin at VMON | ≥ 0 mV | 145.0, 154.4 mV | 146.8, 152.8 mV | 144.3, 155.5 mV | extracted | met |
| project: modechange_hold_fine, fast → fine at code 183, VMON 1 LSB below, comparator margin at VMON | ≥ 0 mV | 13.7 mV | 15.3 mV | 12.1 mV | extracted | met |
| project: modechange_to_fast, code 176 | ≤ 4 µs | 1.035 µs | 1.037 µs | 1.034 µs | extracted | met |
| project: modechange_to_fine, code 176 | ≤ 16.5 µs | 15.03 µs | 15.04 µs | 15.03 µs | extracted | met |
| project: modechange_early_hold, code 172, VMON 60 mV below the fast threshold, MODE set to fast 20 and 40 µs after POR_N, BO_N below VDD/2 from POR_N to 60 µs after the write | ≥ 0 mV | 872.5, 872.5 mV | 784.6, 784.6 mV | 960.5, 960.5 mV | extracted | met |
| project: modechange_early_margin, as above, comparator margin at VMON from `ready` through three more decisions | ≥ 0 mV | 54.1, 54.0 mV | 56.0, 55.9 mV | 52.9, 52.9 mV | extracted | met |
| project: powerup_fine_hold, code 143, three reset phases, comparator margin at VMON from `ready` | ≥ 0 mV | 22.3 to 22.9 mV | 23.8 mV | 22.0 to 23.1 mV | extracted | met |
| project: watchdog_delay, strobe held low and high, clock running | 18 to 130 µs | 61.3, 62.3 µs | 107.8, 108.8 µs | 37.0, 38.0 µs | extracted | met |
| project: restart_hold, fast, clock stopped 10 and 150 µs with VMON below, comparator margin at VMON | ≥ 0 mV | 22.3, 23.0 mV | 24.1, 24.3 mV | 20.8, 21.3 mV | extracted | met |
| project: restart_hold_fine, as above in fine mode, 150 µs stop | ≥ 0 mV | 31.5 mV | 32.7 mV | 31.0 mV | extracted | met |
| project: restart_hold_fine_short, fine mode, 10 µs stop | ≥ 0 mV | 32.0 mV | | | extracted | met |
| project: restart_assert, clock stopped with VMON above, BO_N low from the last clock edge | ≤ 1 µs | 0.284 µs | 0.445 µs | 0.224 µs | extracted | met |
| project: restart_release_fast, clock restart to BO_N high | ≤ 40 µs | 32.16 µs | 32.16 µs | 32.16 µs | extracted | met |
| project: restart_release_fine, clock restart to BO_N high | ≤ 150 µs | 118.2 µs | | | extracted | met |
| project: filter_tau_fast | ≤ 4 µs | 2.55 µs | 3.04 µs | 2.07 µs | extracted (core alone) | met |
| project: filter_dc_error at codes 16, 22, 29, 234 (at VMON) | ±14 mV | −6.8 to +1.7 mV | −5.2 to +1.2 mV | −9.1 to +1.9 mV | extracted | met |
| project: driver_edge_skew | ±100 ps | −17.4 ps | −48.7 ps | +4.2 ps | extracted (core alone) | met |

The power splits into 49.0 µW from VDD (analog 15.8, logic 33.2), 8.98 µW from VMON through the divider and 1.14 µW from the reference. The logic is the modulator's routed netlist from the kit's OpenROAD flow, with its clock tree and each net's extracted wire capacitance (design review R11), simulated with ngspice's device bypass, which read the same power to 0.06 % in 72 % of the time (design notes, CI time). It is simulated over one fine period of the power-on hold, when it counts and sends the fine stream as after `ready` and the hold counter runs as well, so it bounds the logic's power after `ready`. The analog part from VDD was 13.8 µW before the clock-loss detector and the driver's VREF-domain inverter. The logic read 34.2 µW in the run of commit f9ac172, with the modulator as it was before it reran the hold for a MODE change loaded before `ready`.

The trip benches resolve the trip point to 0.5 mV at VMON: a first pass at 2 mV/µs (4 mV a fast decision) finds the first fall, and a second pass turns VMON back up past it and falls at 0.25 mV/µs (31.25 µV/µs in fine mode); the figure is the middle of the second pass's last high and first low decision. The trip spread with mismatch sits beside the offset: the offset's σ of 2.46 mV at the comparator input is 7.4 mV at VMON, and the ten trip samples at code 22 spread with σ 6.4 mV about a mean of −1.5 mV, the worst at −13.1 mV. The offset samples have a mean of −1.26 mV at 0.6 V and −1.14 mV at 1.1 V, and lie between −7.25 and +3.75 mV. The mean moved from −0.46 mV in the previous run; the clock-loss detector's devices again changed the order in which the fixed seeds reach the latch's devices, and the nominal offset at tt moved from −0.25 to −0.50 mV with the ABBA loads (design notes). powerup_hold sits at VDD/2 because BO_N stays at 0 V throughout; powerup_input_margin shows the comparator's own margin, about 94 mV at VMON, at every strobe from `ready` to 120 µs. The first fine decision after the power-on hold, five fine periods before `ready` and so not shown on BO_N, has a margin of −9.8 mV at tt, −2.3 mV at ss_cold and −19.3 mV at ff_hot (first_margin_mv of powerup_fine; the fast cutoff leaves the slow bits unaveraged, and the transmission gate's opening takes 3.9 mV from vdac, design review B6).

The model's parameters, measured at each corner on the extracted core (path resistance per mode and stream state, filter and vdiv capacitance, pulse-area offset, divider ratio and Thevenin resistance, preamp gain and pole, comparator offset and delay), are tabled in the datasheet. The model runs the trip benches' two passes, and its trip lies within 1.1 mV of the transistors' at codes 16 and 29. One trip at code 16 at tt took 10.7 ms on the model against 103 s on transistors, about 9,600 times faster (one run of each on the same parameters and netlists, at tt on commit b427c7c, before the trip's second pass). The fine INL is a small odd and even sawtooth from the count of pulse edges, 0.04 LSB at most.

The planted faults, each a patch applied to a copy: divider_tap_low (the divider tapped one unit low) fails flag_delay; tg_nfet_gate_on_fastb (the transmission gate's nfet gate on the wrong phase, in the schematic and the layout alike, so LVS still matches) fails inl_fine at 15.5 LSB through the model; ready_not_reset (the modulator's ready register left out of its reset) fails reset_failures; swapped_preamp_outputs (a patch to the layout script) and bo_n_stuck_low (a schematic edit of the latch) fail the core's LVS.

Crossings of the specification's ranges beyond the three corners (`make crossings`, outside CI) are recorded in doc/crossings.md, which the script writes. Its last run, on the drawn core of commit 3dc5f5c (with the clock-loss detector, the fourth driver and the ABBA loads, as in the sign-off run), meets all 72 row results at the nine crossings: τ_fast 1.83 to 3.46 µs, edge skew −51.6 to +6.7 ps, flag_delay at most 2.953 µs, clockloss_timeout 258 to 371 ns.

Run times in that run: `.ci/run` took 100.9 minutes of wall time and 648.6 minutes of CPU on 8 cores; the monitor's spec check took 78.8 minutes and its planted faults 18.0 (flag_delay's step bench at three corners, then inl_fine's model bench at three corners, then the reset test). The spec check is bound by CPU: its runs add up to about 589 minutes with eight at once, the largest restart (14 runs, 96 minutes), trip (19 runs, 89), powerup_fine (9 runs, 66), offset (100 samples, 63), strobestuck (6 runs, 47), model (30), power (28), modechange (6 runs, 26), filter_dc (12 runs, 25), step (3 runs, 24) and modeearly (6 runs, 22); these are each run's wall time with eight at once, taken from its folder's file times, so near its CPU time. modeearly is new in this run; the other analog benches, with the same decks as in the run of commit f9ac172, took as long or up to 30 % longer here (step 24 against 24 minutes, trip 89 against 79, restart 96 against 74), and the cause was not looked into. The power bench ran 27.6 minutes from 16 minutes in, and was not the last to finish. CI aims at 30 minutes and misses it: the benches that find each row's worst case (the trip's second pass, the step's 20 leads, the clock restarts at every corner, the stuck strobe, the codewrite's three edges, the early mode changes) more than doubled the spec check's CPU. The flow takes about 3 minutes in `make build`.

The datasheet, doc/datasheet.md, is written by `make datasheet` from this run.

## Pins

| pin | direction | function |
|---|---|---|
| VMON | in | monitored rail, 0 to 3.6 V, loaded only by the 1.2 MΩ divider |
| VDD, VSS | supply | 1.8 V core supply (1.62 to 1.98 V), ground |
| VREF | supply | 1.2 V reference for the DAC driver |
| CLK | in | 16 MHz clock; a stop longer than a few periods asserts BO_N and reruns the power-on hold |
| POR_N | in | power-on reset, active low; holds BO_N low without a clock |
| MODE | in | 0: fine, 8 bits, 16 µs a decision; 1: fast, 5 bits, 2 µs a decision; asynchronous to CLK |
| CODE[7:0] | in | threshold, clamped to 128..234; fine threshold CODE × 14.0625 mV, fast threshold k × 112.5 mV with k = (CODE + 4) >> 3; asynchronous to CLK |
| BO_N | out | low while VMON is below the threshold, while POR_N is low, until the first settled decision after reset, and from a clock stop until the first settled decision after the clock returns |

After POR_N rises, the filter is charged through its fast cutoff for 512 clocks. In fast mode `ready` rises at the end of the first strobe after that hold; in fine mode the fine cutoff takes over at that strobe and `ready` waits five more fine periods. MODE and CODE pass a synchroniser that samples them three and two clocks before each wrap and loads a value only when both samples agree, so a value that is stable three clocks before a wrap takes effect at that wrap, a later write at the next, and a write that lands on a clock edge never loads a mix of old and new bits. A MODE change takes effect at the end of a period and opens a settling window of 16 fast or 5 fine periods, during which BO_N can assert at any decision but cannot deassert. A MODE change loaded before `ready` has risen (in the hold or the fine wait, after reset or a clock restart) finds the filter at the old mode's level, so the modulator reruns the 512-clock hold from the wrap that loads it and then the new mode's ready sequence: `ready` rises 32 µs after that wrap in fast mode and 112 µs after it in fine mode, that is within 48.2 µs of a MODE write to fast made in fine mode and within 114.2 µs of a write to fine made in fast mode. A MODE value held for three clocks before POR_N rises is taken at the first wrap and needs no second hold. If CLK stops, held high or low, a clock-free clock-loss detector in the core asserts BO_N within about 0.3 µs of the last edge (core row clockloss_timeout, 150 to 600 ns at every corner). It holds two timers, one recharged while CLK is high and one while it is low, each bled by a current mirrored from the preamp's bias; when either runs down it sets a sticky flag, `lost`, which holds BO_N low through the latch's output gate and goes out to the modulator. The modulator catches `lost` on an asynchronous set, so a flag that clears within a clock of the restart is not missed, then drops `ready` and reruns the 512-clock hold and the ready sequence as after reset. The flag clears once `ready` is low and the clock runs, so BO_N is held low from the stop until the filter has settled again and a decision is taken. A strobe that sticks while the clock runs (a fault of the modulator's strobe output) is caught by the strobe watchdog in the latch. Each rising strobe edge refills a 0.56 pF MIM capacitor through a pulse of about 3 ns, a current of 6.5 to 16 nA mirrored from the preamp's bias resistor drains it, and an inverter on it gives `alive`, an input of the output gate (BO_N = dec · ready · POR_N · alive · not lost). Its timeout from the last strobe edge lies between 18 and 130 µs at every corner (project row watchdog_delay), so the 16 µs fine period never reaches it.

## Use

Two commands set up and run it, from a clone with the PDK under `PDK_ROOT`:

```
make sim MODE=fast CODE=22 CORNER=ss_cold   # trip voltage and flag delay of the whole monitor
make test                                   # the sign-off run of every configuration in signoff/
```

| target | what it does |
|---|---|
| `make build` | the modulator's d_cosim library (`ngspice vlnggen`), its Verilator testbench, its synthesised netlist, the modulator through the kit's OpenROAD flow with its routed netlist written as SPICE with its wire capacitance for the power bench, and the core's layout (build/layout/core.gds from layout/core.tcl in Magic) |
| `make sim MODE=fast CODE=k CORNER=c` | trip voltage and flag delay of the whole monitor at fast code k (CODE = 8k); it says whether the core was simulated as schematic or extracted |
| `make sim MODE=fine CODE=n CORNER=c` | fine-mode trip voltage at CODE n against a 0.25 mV/µs ramp (no flag delay: the step bench runs fast mode) |
| `make mc` | mean, σ and worst sample of the fixed-seed comparator offset at 0.6 and 1.1 V, and of the trip at fast code 22 |
| `make inl MODE=fine CORNER=c` | the model bench at corner c (parameters from block runs of the extracted core), then the INL of every code 128..234 and its plot in build/inl/ |
| `make model` | the model's self-checking testbench on ideal parameters |
| `make core` | builds the layout, runs the core's DRC, LVS and extraction (signoff/core.toml), then every locked row on its extraction |
| `make flow` | the modulator through the kit's stock OpenROAD flow (flow/run.sh, platform sky130hd, run under build/flow), then its violations and its worst setup and hold slack at the slow and fast corners with a 5 % derate |
| `make crossings` | each block's shortest bench once at the crossings of bench/crossings.toml; writes doc/crossings.md |
| `make results` | the results table of the last sign-off run of the monitor |
| `make test` | the scripts' unit tests, then `signoff run` on each configuration |
| `make datasheet` | doc/datasheet.md and its plots from the last sign-off run (build/signoff/huastep), with a .noise estimate of the preamp at tt; it names the run's commit and fails, naming the input, when a figure's source is missing or no sign-off run exists |

The project needs the sign-off command `signoff`, installed on the machine, beside ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys with read_slang, Magic, OpenROAD with the OpenROAD flow scripts at `FLOW_HOME`, the sky130A PDK, and Python with matplotlib. `make test` runs `signoff run` on each configuration; only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

## Layout

The core is one Magic cell drawn by layout/core.tcl on the kit's device generators: the DAC region (driver, transmission gate, the filter's 32-unit res_high_po array with a dummy at each end, six MIM units) on the west, the comparator region (the preamp pair as eight fingers in a common-centroid ABBA row with end dummies, its two loads in a common-centroid ABBA row, tail and bias in one row, the nine-unit bias resistor, the StrongARM drawn mirror-symmetric with its outputs between shields, the strobe watchdog's two rows and its MIM capacitor below the latch, the clock-loss detector above it with its clock brought straight down from the north edge, the first vdiv hold unit with VSS on both sides of the vdiv wire) on the east, and the second vdiv hold unit above the DAC region. It measures 218.5 × 164.4 µm. `python scripts/layout_png.py` with KLayout's Python module writes doc/core_layout.png.

![core layout](doc/core_layout.png)

## Files

| folder | content |
|---|---|
| blocks/ | the leaf blocks (divider, driver, filter, preamp, latch with the strobe watchdog, clock-loss detector), one hand-written SPICE subcircuit each; core.spice, the drawn core (driver, filter, preamp, latch, clock-loss detector, vdiv hold capacitor); huastep.spice, the divider and the core |
| rtl/ | the modulator (ddpm_mod.sv) and its d_cosim wrapper |
| bench/ | ngspice testbenches, the whole-monitor fixture that they include, and the crossings' configuration |
| layout/ | the Magic script of the core |
| tests/ | the modulator's Verilator testbench and its Icarus reset test, tests of the scripts with their inputs (cases/), planted faults |
| flow/ | Yosys synthesis of the modulator, and its OpenROAD flow: run.sh, config.mk, constraint.sdc and the per-corner timing script |
| model/ | the real-number model of the analog path under the modulator's RTL, its runs and its testbench |
| scripts/ | the Python behind the make targets |
| signoff/ | the sign-off configurations of the monitor and of the drawn core, the locked limits and corners, the pending list |
| doc/ | the datasheet and its plots (generated by make datasheet), design notes, the design review table, the crossings record, the layout picture |
