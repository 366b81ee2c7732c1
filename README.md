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

## Results

Every figure below comes from one sign-off run, `signoff run signoff/huastep.toml` on this commit's netlists (2026-12-23, on the machine that CI uses), with every block as a schematic with estimated wire loads; no block is drawn yet. Its verdict is SIGNOFF OPEN: everything that failed is on the pending list. The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, −40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 °C, resistors and capacitors low).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| trip_fast, trip point less k × 112.5 mV at codes 16, 22, 29 | ±56 mV | −0.21, −0.21, +3.78 mV | −0.21, −0.21, +3.78 mV | −0.21, −0.21, −0.22 mV | met (schematic) |
| flag_delay, code 22, fast | ≤ 4 µs | 1.902 µs | 1.902 µs | 1.901 µs | met |
| powerup_hold, margin of BO_N below VDD/2 | ≥ 0 mV | 450 mV | 450 mV | 450 mV | met |
| offset, σ of 50 samples at 0.6 and 1.1 V | ≤ 5 mV | 3.09, 3.05 mV | | | met (schematic) |
| tail_saturation at 0.6 V input | ≥ 0 mV | 82.1 mV | 38.6 mV | 117.2 mV | met |
| power_fine, code 128 (analog 23.9, logic 19.7 µW) | ≤ 80 µW | 43.6 µW | | | met |
| inl_fine, settle_fine, model_agree | | | | | pending: the model is not built |
| offset_stretch | ≤ 3 mV | 3.09 mV | | | missed (stretch) |
| project: filter_tau_fast | ≤ 4 µs | 2.93 µs | 3.57 µs | 2.33 µs | met |
| project: filter_dc_error at codes 16, 22, 29, 234 (at VMON) | ±14 mV | −0.2 to −2.9 mV | −1.7 to +1.3 mV | −5.1 to +2.3 mV | met |
| project: driver_edge_skew | ±100 ps | 103 ps | 51 ps | 149 ps | pending: unmet |
| project: powerup_fine_hold, code 143, three reset phases | ≥ 0 mV | 450 mV | 450 mV | 450 mV | met |
| project: modechange_to_fast, code 176 | ≤ 4 µs | 1.03 µs | 1.03 µs | 1.03 µs | met |
| project: modechange_to_fine, code 176 | ≤ 16.5 µs | 15.03 µs | 15.03 µs | 15.03 µs | met |
| project: modulator_bench, failed checks | 0 | 0 | | | met |

`make mc` on the same netlists gave means of −0.18 mV at 0.6 V and −0.19 mV at 1.1 V, with the same σ.

VMON falls 4 mV between two fast decisions, so each trip figure carries up to −4 mV of that step. The powerup margins sit at VDD/2 because BO_N stays at 0 V throughout, and the least value of VDD/2 − BO_N is at VDD = 0.9 V. The power bench measures the logic as its synthesised cells in a second simulation, over one fine period of the power-on hold (see the design notes). The planted fault bo_n_stuck_low (BO_N's pull-up on the wrong rail) fails flag_delay as it must.

Wall time of each bench at tt in that run (one ngspice thread a run, eight runs at once on 8 cores): preamp 1 s, filter_tau 19 s, step 33 s, powerup 48 s, trip 65 s a code, filter_dc 97 s for its four codes, modechange 42 s a direction, powerup_fine 86 s a phase, offset 26 s a sample (100 samples), power 516 s. The whole sign-off run took 16 minutes (82 minutes of CPU); the modulator's Verilator testbench is not timed separately.

## Pins

| pin | direction | function |
|---|---|---|
| VMON | in | monitored rail, 0 to 3.6 V, loaded only by the 1.2 MΩ divider |
| VDD, VSS | supply | 1.8 V core supply (1.62 to 1.98 V), ground |
| VREF | supply | 1.2 V reference for the DAC driver |
| CLK | in | 16 MHz clock |
| POR_N | in | power-on reset, active low; holds BO_N low without a clock |
| MODE | in | 0: fine, 8 bits, 16 µs a decision; 1: fast, 5 bits, 2 µs a decision |
| CODE[7:0] | in | threshold, clamped to 128..234; fine threshold CODE × 14.0625 mV, fast threshold k × 112.5 mV with k = (CODE + 4) >> 3 |
| BO_N | out | low while VMON is below the threshold, while POR_N is low, and until the first settled decision after reset |

After POR_N rises, the filter is charged through its fast cutoff for 512 clocks. In fast mode `ready` rises at the end of the first strobe after that hold; in fine mode the fine cutoff takes over at that strobe and `ready` waits five more fine periods. A MODE change takes effect at the end of a period and opens a settling window of 16 fast or 5 fine periods, during which BO_N can assert at any decision but cannot deassert. A clock that stops after `ready` freezes BO_N at its last value; a clock-free watchdog is not built yet.

## Use

Two commands set up and run it, from a clone with the PDK under `PDK_ROOT`:

```
make sim MODE=fast CODE=22 CORNER=ss_cold   # trip voltage and flag delay of the whole monitor
make test                                   # the sign-off run of every configuration in signoff/
```

`make build` builds the modulator's d_cosim library (`ngspice vlnggen`), its Verilator testbench and its synthesised sky130_fd_sc_hd netlist, written as SPICE on the kit's cells for the power bench. `make mc` prints the mean and σ of the fixed-seed comparator offset at 0.6 and 1.1 V. `make inl`, `make core`, `make flow` and `make datasheet` are not built yet and say so.

The project needs the sign-off command `signoff`, installed on the machine, beside ngspice 45 with XSPICE and d_cosim, Verilator, Yosys with read_slang, and the sky130A PDK. `make test` runs `signoff run` on each configuration; only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

## Files

| folder | content |
|---|---|
| blocks/ | the five leaf blocks (divider, driver, filter, preamp, latch), one hand-written SPICE subcircuit each, and huastep.spice, the analog core that instantiates them |
| rtl/ | the modulator (ddpm_mod.sv) and its d_cosim wrapper |
| bench/ | ngspice testbenches, and the whole-monitor fixture that they include |
| tests/ | the modulator's Verilator testbench, tests of the scripts, planted faults |
| flow/ | Yosys synthesis of the modulator |
| scripts/ | the Python behind the make targets |
| signoff/ | the sign-off configuration, its locked limits and corners, the pending list |
| doc/ | design notes, the review tables |
