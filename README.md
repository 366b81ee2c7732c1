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

Every figure below comes from one sign-off run: `.ci/run` on a clean clone of commit 307b5e3 beside the locked specification (2026-12-24, 8 cores), which runs `signoff run` on signoff/core.toml and signoff/huastep.toml. The core (driver, filter, preamp, latch with its strobe watchdog, and the vdiv hold capacitor) is simulated as its Magic extraction of layout/core.tcl, with wiring capacitance; the divider, which is not drawn, is its schematic. signoff labels a row whose netlist holds the divider "schematic" and one on the core alone "configured"; in both the core is extracted. The netlist column below says what was simulated: extracted (the extracted core, with the divider as schematic where the whole monitor runs), leaf (a block's own schematic), model (the real-number model on parameters that its bench measured on the extracted core at the same corner) or logic. The core's configuration gave SIGNOFF PASS: DRC clean in Magic's full rules and the kit's KLayout deck, LVS match of 139 devices and 12 ports, 1215 fF of extracted wiring, its decision row, and two planted faults caught by LVS. The monitor's configuration gave SIGNOFF OPEN: the one row that failed, driver_edge_skew, is on the pending list, and its three planted faults were caught. The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, −40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 °C, resistors and capacitors low).

| row | limit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|
| trip_fast, trip less k × 112.5 mV at codes 16, 22, 29 | ±56 mV | −0.21, −0.22, −0.22 mV | −0.22, −0.22, −0.23 mV | −0.21, −0.22, −0.23 mV | extracted | met |
| trip_typical, code 22, 10 mismatch samples | ±56 mV | mean −3.82, σ 8.53, worst −16.2 mV | | | extracted | met |
| flag_delay, code 22, fast | ≤ 4 µs | 2.104 µs | 2.106 µs | 2.103 µs | extracted | met |
| powerup_hold, margin of BO_N below VDD/2 | ≥ 0 mV | 450.2 mV | 450.2 mV | 450.1 mV | extracted | met |
| offset σ, 50 samples at 0.6 and 1.1 V | ≤ 5 mV (stretch 3) | 2.33, 2.28 mV | | | extracted | met, stretch met |
| tail_saturation at 0.6 V input | ≥ 0 mV | 82.3 mV | 38.4 mV | 117.7 mV | extracted | met |
| power_fine, code 128 | ≤ 80 µW | 56.0 µW | | | extracted, logic routed | met |
| inl_fine, endpoint fit over codes 128..234 | ≤ 1 LSB (stretch 0.5) | 0.019 LSB | 0.015 LSB | 0.029 LSB | model | met, stretch met |
| settle_fine, code step 128 → 234, from the 24th fine period | ≤ 2.3 mV | 0.006 mV | 0.039 mV | 0.000 mV | model | met |
| model_agree, model less transistor trip at codes 16 and 29 | ≤ 10 mV | 0.092 mV | 0.091 mV | 0.095 mV | model and extracted | met |
| logic_bench, failed checks of the modulator testbench | 0 | 0 | | | logic (Verilator) | met |
| project: reset_failures, unknown modulator outputs from reset on | 0 | 0 | | | logic (Icarus) | met |
| project: flow_violations, routed modulator's DRC, antenna and unrouted nets | 0 | 0 | | | routed logic | met |
| project: flow_setup_slack, slow corner, 5 % derate | ≥ 0 ns | 18.89 ns | | | routed logic | met |
| project: flow_hold_slack, fast corner, 5 % derate | ≥ 0 ns | 0.155 ns | | | routed logic | met |
| project: core_decision, 2.5 mV at the core's input, strobe to dec, at 0.6 and 1.1 V | ≤ 10 ns | 2.7 to 6.3 ns over the three corners, worst at ss_cold | | | extracted (core alone) | met |
| project: trip_fine_typical, CODE 176, 0.25 mV/µs | ±18.06 mV | +0.96 mV | | | extracted | met |
| project: kick_vdiv, vdiv excursion at strobe edges | ≤ 1 mV | 0.49 mV | 0.35 mV | 0.68 mV | extracted | met |
| project: powerup_input_margin, vdac less vdiv at the strobes, at VMON | ≥ 0 mV | 98.9 mV | 100.2 mV | 97.8 mV | extracted | met |
| project: codewrite_hold, CODE 159 → 160 across a wrap, both skews | ≥ 0 mV | 894.4 mV | 804.9 mV | 983.8 mV | extracted | met |
| project: modechange_hold_fine, fast → fine at code 183, VMON 1 LSB below | ≥ 0 mV | 872.3 mV | 785.4 mV | 960.6 mV | extracted | met |
| project: modechange_to_fast, code 176 | ≤ 4 µs | 1.035 µs | 1.037 µs | 1.034 µs | extracted | met |
| project: modechange_to_fine, code 176 | ≤ 16.5 µs | 15.03 µs | 15.04 µs | 15.03 µs | extracted | met |
| project: powerup_fine_hold, code 143, three reset phases | ≥ 0 mV | 450.2 mV | 450.2 mV | 450.1 mV | extracted | met |
| project: clockstop_delay, clock stopped low, high, and high with the strobe high | 18 to 130 µs | 61.3 to 62.3 µs | 107.8 to 108.7 µs | 37.0 to 38.0 µs | extracted | met |
| project: filter_tau_fast | ≤ 4 µs | 3.03 µs | 3.66 µs | 2.43 µs | leaf | met |
| project: filter_dc_error at codes 16, 22, 29, 234 (at VMON) | ±14 mV | −3.1 to +0.9 mV | −2.2 to +1.8 mV | −4.8 to +1.6 mV | extracted | met |
| project: driver_edge_skew | ±100 ps | 70.1 ps | 18.8 ps | 100.5 ps | leaf | unmet at ff_hot, listed |

The power splits into 46.3 µW from VDD (analog 13.8, logic 32.4), 8.98 µW from VMON through the divider and 0.75 µW from the reference. The logic is the modulator's routed netlist from the kit's OpenROAD flow, with its clock tree of twelve clkbuf_4 and each net's extracted wire capacitance (design review R11); the synthesised cells alone, with no tree or wires, had given 20.9 µW. It is simulated over one fine period of the power-on hold, when it counts and sends the fine stream as after `ready` and the hold counter runs as well, so it bounds the logic's power after `ready`.

The trip spread with mismatch (trip_typical) sits beside the offset: the offset's σ of 2.3 mV at the comparator input is 7 mV at VMON, and the ten trip samples at code 22 spread with σ 8.5 mV about a mean of −3.8 mV, the worst at −16.2 mV. The offset samples have a mean of −0.46 mV at 0.6 V and −0.39 mV at 1.1 V, and lie between −4.75 and +4.5 mV. These samples differ from those of earlier runs (σ 2.5 mV, trip σ 6.1 mV) because the watchdog's devices changed the order in which the fixed seeds reach the latch's devices, not because any device moved. VMON falls 4 mV between two fast decisions, so each trip figure carries up to −4 mV of that step. The powerup margins sit at VDD/2 because BO_N stays at 0 V throughout; powerup_input_margin shows the comparator's own margin, about 100 mV at VMON, at every strobe from `ready` to 120 µs.

The model's parameters, measured at each corner on the extracted core (path resistance per mode and stream state, filter and vdiv capacitance, pulse-area offset, divider ratio and Thevenin resistance, preamp gain and pole, comparator offset and delay), are tabled in the datasheet. Its fast trip points and the transistors' fall on the same 4 mV step of the ramp at every corner. One trip at code 16 at tt took 10.7 ms on the model against 103 s on transistors, about 9,600 times faster (one run of each on the same parameters and netlists, at tt on commit b427c7c). The fine INL is a small odd and even sawtooth from the count of pulse edges, 0.03 LSB at most.

The planted faults, each a patch applied to a copy: divider_tap_low (the divider tapped one unit low) fails flag_delay; tg_nfet_gate_on_fastb (the transmission gate's nfet gate on the wrong phase, in the schematic and the layout alike, so LVS still matches) fails inl_fine at 15 LSB through the model; ready_not_reset (the modulator's ready register left out of its reset) fails reset_failures; swapped_preamp_outputs (a patch to the layout script) and bo_n_stuck_low (a schematic edit of the latch) fail the core's LVS.

Crossings of the specification's ranges beyond the three corners (`make crossings`, outside CI) are recorded in doc/crossings.md, which the script writes. Its last run, on the drawn core of commit 3dc5f5c (with the clock-loss detector, the fourth driver and the ABBA loads), meets all 72 row results at the nine crossings: τ_fast 1.83 to 3.46 µs, edge skew −51.6 to +6.7 ps, flag_delay at most 2.953 µs, clockloss_timeout 258 to 371 ns.

Run times in that run: `.ci/run` took 37.7 minutes of wall time and 188 minutes of CPU on 8 cores. The power bench is the longest job (24.5 minutes, its analog and logic simulations side by side, the routed logic the longer), and it starts only once the locked rows' benches ahead of it have been handed out, six minutes in. CI aims at 30 minutes; the power bench's routed logic keeps it above that (see the design notes). Per simulation at tt, one ngspice thread each with eight at once, so these are close to CPU time: preamp 5 s, filter_tau 14 s, filter_dc 30 s a code, clockstop 36 s a stop, codewrite 36 s a skew, step 41 s, offset 20 s a sample (100 samples), kick 49 s, modechange 65 s a direction, powerup 78 s, modechange_hold 97 s, trip 100 s a run (9 corner runs and 10 mismatch samples), powerup_fine 135 s a phase, trip_fine 198 s, model 251 s a corner (two transistor trips and the block runs, in parallel); the spec check took 31 minutes and the planted faults 4.3; the flow takes about 2 minutes in `make build`.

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

After POR_N rises, the filter is charged through its fast cutoff for 512 clocks. In fast mode `ready` rises at the end of the first strobe after that hold; in fine mode the fine cutoff takes over at that strobe and `ready` waits five more fine periods. MODE and CODE pass a synchroniser that samples them three and two clocks before each wrap and loads a value only when both samples agree, so a value that is stable three clocks before a wrap takes effect at that wrap, a later write at the next, and a write that lands on a clock edge never loads a mix of old and new bits. A MODE change takes effect at the end of a period and opens a settling window of 16 fast or 5 fine periods, during which BO_N can assert at any decision but cannot deassert. If CLK stops, held high or low, a clock-free clock-loss detector in the core asserts BO_N within about 0.3 µs of the last edge (core row clockloss_timeout, 150 to 600 ns at every corner). It holds two timers, one recharged while CLK is high and one while it is low, each bled by a current mirrored from the preamp's bias; when either runs down it sets a sticky flag, `lost`, which holds BO_N low through the latch's output gate and goes out to the modulator. The modulator catches `lost` on an asynchronous set, so a flag that clears within a clock of the restart is not missed, then drops `ready` and reruns the 512-clock hold and the ready sequence as after reset. The flag clears once `ready` is low and the clock runs, so BO_N is held low from the stop until the filter has settled again and a decision is taken. A strobe that sticks while the clock runs (a fault of the modulator's strobe output) is caught by the strobe watchdog in the latch. Each rising strobe edge refills a 0.56 pF MIM capacitor through a pulse of about 3 ns, a current of 6.5 to 16 nA mirrored from the preamp's bias resistor drains it, and an inverter on it gives `alive`, an input of the output gate (BO_N = dec · ready · POR_N · alive · not lost). Its timeout from the last strobe edge lies between 18 and 130 µs at every corner (project row watchdog_delay), so the 16 µs fine period never reaches it.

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
