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
```

The driver, filter, preamp and latch, with a 3.4 pF MIM hold capacitor on vdiv, form the core, one drawn and extracted cell; the divider stays a schematic and the modulator is logic.

## Results

Every figure below comes from one sign-off run: `.ci/run` on a clean clone of commit 53ef38e beside the locked specification (2026-12-24, 8 cores), which runs `signoff run` on signoff/core.toml and signoff/huastep.toml. The core (driver, filter, preamp, latch and the vdiv hold capacitor) is simulated as its Magic extraction of layout/core.tcl, with wiring capacitance; the divider, which is not drawn, is its schematic. signoff labels a row whose netlist holds the divider "schematic" and one on the core alone "configured"; in both the core is extracted. The preamp and filter_tau benches run the leaf schematics (see the pending list for tail_saturation). The core's configuration gave SIGNOFF PASS: DRC clean in Magic's full rules and the kit's KLayout deck, LVS match of 121 devices and 12 ports, 1118 fF of extracted wiring, its decision row, and two planted faults caught by LVS. The monitor's configuration gave SIGNOFF OPEN: everything that failed is on the pending list, and its planted fault was caught. The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, −40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 °C, resistors and capacitors low).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| trip_fast, trip less k × 112.5 mV at codes 16, 22, 29 | ±56 mV | −0.21, −0.22, −0.22 mV | −0.22, −0.22, −0.23 mV | −0.21, −0.22, −0.23 mV | met (extracted core) |
| trip_typical, code 22, 10 mismatch samples | ±56 mV | mean −0.62, σ 6.1, worst +11.8 mV | | | met (extracted core) |
| flag_delay, code 22, fast | ≤ 4 µs | 2.104 µs | 2.106 µs | 2.103 µs | met (extracted core) |
| powerup_hold, margin of BO_N below VDD/2 | ≥ 0 mV | 450.2 mV | 450.2 mV | 450.1 mV | met (extracted core) |
| offset σ, 50 samples at 0.6 and 1.1 V | ≤ 5 mV (stretch 3) | 2.53, 2.54 mV | | | met, stretch met (extracted core) |
| tail_saturation at 0.6 V input | ≥ 0 mV | 82.4 mV | 38.9 mV | 117.5 mV | met (leaf schematic) |
| power_fine, code 128 (analog 23.5, logic 20.9 µW) | ≤ 80 µW | 44.4 µW | | | met (extracted core; logic as synthesised cells) |
| inl_fine, settle_fine, model_agree | | | | | pending: the model is not built |
| logic_bench, failed checks of the modulator testbench | 0 | 0 | | | met |
| project: core_decision, 2.5 mV at the core's input, strobe to dec, at 0.6 and 1.1 V | ≤ 10 ns | 2.68 to 6.26 ns over the three corners, worst at ss_cold, 0.6 V | | | met (core alone, extracted) |
| project: trip_fine_typical, CODE 176, 0.25 mV/µs | ±18.06 mV | +0.96 mV | | | met (extracted core) |
| project: kick_vdiv, vdiv excursion at strobe edges | ≤ 1 mV | 0.49 mV | 0.35 mV | 0.68 mV | met (extracted core) |
| project: powerup_input_margin, vdac less vdiv at the strobes, at VMON | ≥ 0 mV | 98.9 mV | 100.2 mV | 97.8 mV | met (extracted core) |
| project: codewrite_hold, CODE 159 → 160 across a wrap, both skews | ≥ 0 mV | 894.2 mV | 804.7 mV | 983.7 mV | met (extracted core) |
| project: modechange_hold_fine, fast → fine at code 183, VMON 1 LSB below | ≥ 0 mV | 872.3 mV | 785.5 mV | 960.6 mV | met (extracted core) |
| project: modechange_to_fast, code 176 | ≤ 4 µs | 1.035 µs | 1.037 µs | 1.034 µs | met (extracted core) |
| project: modechange_to_fine, code 176 | ≤ 16.5 µs | 15.03 µs | 15.04 µs | 15.03 µs | met (extracted core) |
| project: powerup_fine_hold, code 143, three reset phases | ≥ 0 mV | 450.2 mV | 450.2 mV | 450.1 mV | met (extracted core) |
| project: filter_tau_fast | ≤ 4 µs | 3.03 µs | 3.66 µs | 2.44 µs | met (leaf schematic) |
| project: filter_dc_error at codes 16, 22, 29, 234 (at VMON) | ±14 mV | −3.1 to +0.9 mV | −2.2 to +1.8 mV | −4.8 to +1.6 mV | met (extracted core) |
| project: driver_edge_skew | ±100 ps | 70.1 ps | 18.8 ps | 100.5 ps | pending: unmet at ff_hot |

The trip spread with mismatch (trip_typical) sits beside the offset: the offset's σ of 2.5 mV at the comparator input is 7.6 mV at VMON, and the ten trip samples at code 22 spread with σ 6.1 mV about a mean of −0.6 mV, the worst at +11.8 mV. The offset samples have a mean of −1.2 mV at 0.6 V and −1.1 mV at 1.1 V on the extracted core (−0.18 mV on the schematic before it was drawn), and the worst sample is −7.25 mV at both. `make mc`, run on the same commit's netlists, printed the same means, σ and worst samples. VMON falls 4 mV between two fast decisions, so each trip figure carries up to −4 mV of that step. The powerup margins sit at VDD/2 because BO_N stays at 0 V throughout; powerup_input_margin shows the comparator's own margin, about 100 mV at VMON, at every strobe from `ready` to 120 µs. The power bench measures the logic as its synthesised cells in a second simulation, over one fine period of the power-on hold (see the design notes). The planted faults: divider_tap_low (the divider tapped one unit low) fails flag_delay; swapped_preamp_outputs (a patch to the layout script) and bo_n_stuck_low (a schematic edit of the latch) fail the core's LVS.

Crossings of the specification's ranges beyond the three corners (`make crossings`, outside CI) are recorded in doc/crossings.md, which the script writes.

Time of each bench in that run, per simulation at tt (one ngspice thread a run, eight at once, so these are close to CPU time): preamp 1 s, filter_tau 20 s, codewrite 30 s a skew, filter_dc 37 s a code, step 37 s, offset 39 s a sample (100 samples), kick 46 s, modechange 54 s a direction, powerup 61 s, trip 83 s a code and 89 s a mismatch sample (19 runs), modechange_hold 86 s, powerup_fine 127 s a phase, trip_fine 209 s; the power bench's two simulations took 13 minutes. The simulations of the spec check took 142 minutes of CPU in all, beside the power bench; `.ci/run` took 24.9 minutes of wall time. A second run of `.ci/run` on a clean clone of f21310e (this README's figures and make sim's wording changed) gave the same figures in every row and the same verdicts, in 26.1 minutes.

## Pins

| pin | direction | function |
|---|---|---|
| VMON | in | monitored rail, 0 to 3.6 V, loaded only by the 1.2 MΩ divider |
| VDD, VSS | supply | 1.8 V core supply (1.62 to 1.98 V), ground |
| VREF | supply | 1.2 V reference for the DAC driver |
| CLK | in | 16 MHz clock |
| POR_N | in | power-on reset, active low; holds BO_N low without a clock |
| MODE | in | 0: fine, 8 bits, 16 µs a decision; 1: fast, 5 bits, 2 µs a decision; asynchronous to CLK |
| CODE[7:0] | in | threshold, clamped to 128..234; fine threshold CODE × 14.0625 mV, fast threshold k × 112.5 mV with k = (CODE + 4) >> 3; asynchronous to CLK |
| BO_N | out | low while VMON is below the threshold, while POR_N is low, and until the first settled decision after reset |

After POR_N rises, the filter is charged through its fast cutoff for 512 clocks. In fast mode `ready` rises at the end of the first strobe after that hold; in fine mode the fine cutoff takes over at that strobe and `ready` waits five more fine periods. MODE and CODE pass a synchroniser that samples them three and two clocks before each wrap and loads a value only when both samples agree, so a value that is stable three clocks before a wrap takes effect at that wrap, a later write at the next, and a write that lands on a clock edge never loads a mix of old and new bits. A MODE change takes effect at the end of a period and opens a settling window of 16 fast or 5 fine periods, during which BO_N can assert at any decision but cannot deassert. A clock that stops after `ready` freezes BO_N at its last value; a clock-free watchdog is not built yet.

## Use

Two commands set up and run it, from a clone with the PDK under `PDK_ROOT`:

```
make sim MODE=fast CODE=22 CORNER=ss_cold   # trip voltage and flag delay of the whole monitor
make test                                   # the sign-off run of every configuration in signoff/
```

| target | what it does |
|---|---|
| `make build` | the modulator's d_cosim library (`ngspice vlnggen`), its Verilator testbench, its synthesised sky130_fd_sc_hd netlist written as SPICE for the power bench, and the core's layout (build/layout/core.gds from layout/core.tcl in Magic) |
| `make sim MODE=fast CODE=k CORNER=c` | trip voltage and flag delay of the whole monitor at fast code k (CODE = 8k); it says whether the core was simulated as schematic or extracted |
| `make sim MODE=fine CODE=n CORNER=c` | fine-mode trip voltage at CODE n against a 0.25 mV/µs ramp (no flag delay: the step bench runs fast mode) |
| `make mc` | mean, σ and worst sample of the fixed-seed comparator offset at 0.6 and 1.1 V, and of the trip at fast code 22 |
| `make core` | builds the layout, runs the core's DRC, LVS and extraction (signoff/core.toml), then every locked row on its extraction |
| `make crossings` | each block's shortest bench once at the crossings of bench/crossings.toml; writes doc/crossings.md |
| `make results` | the results table of the last sign-off run of the monitor |
| `make test` | the scripts' unit tests, then `signoff run` on each configuration |

`make inl`, `make flow` and `make datasheet` are not built yet and say so.

The project needs the sign-off command `signoff`, installed on the machine, beside ngspice 45 with XSPICE and d_cosim, Verilator, Yosys with read_slang, Magic, and the sky130A PDK. `make test` runs `signoff run` on each configuration; only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

## Layout

The core is one Magic cell drawn by layout/core.tcl on the kit's device generators: the DAC region (driver, transmission gate, the filter's 32-unit res_high_po array with a dummy at each end, six MIM units) on the west, the comparator region (the preamp pair as eight fingers in a common-centroid ABBA row with end dummies, interdigitated loads, tail and bias in one row, the nine-unit bias resistor, the StrongARM drawn mirror-symmetric with its outputs between shields, the first vdiv hold unit with VSS on both sides of the vdiv wire) on the east, and the second vdiv hold unit above the DAC region. It measures 218.5 × 164.4 µm. `python scripts/layout_png.py` with KLayout's Python module writes doc/core_layout.png.

![core layout](doc/core_layout.png)

## Files

| folder | content |
|---|---|
| blocks/ | the five leaf blocks (divider, driver, filter, preamp, latch), one hand-written SPICE subcircuit each; core.spice, the drawn core (driver, filter, preamp, latch, vdiv hold capacitor); huastep.spice, the divider and the core |
| rtl/ | the modulator (ddpm_mod.sv) and its d_cosim wrapper |
| bench/ | ngspice testbenches, the whole-monitor fixture that they include, and the crossings' configuration |
| layout/ | the Magic script of the core |
| tests/ | the modulator's Verilator testbench, tests of the scripts with their inputs (cases/), planted faults |
| flow/ | Yosys synthesis of the modulator |
| scripts/ | the Python behind the make targets |
| signoff/ | the sign-off configurations of the monitor and of the drawn core, the locked limits and corners, the pending list |
| doc/ | design notes, the design review table, the crossings record, the layout picture |
