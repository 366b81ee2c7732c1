Design review
=============

The plan was reviewed twice before and after its first landing, by reading and hand
calculation against the specification and the kit's model cards. Each finding below
is a failing case that the review could show, with its severity, the fix that the
design carries (or the reason for none), and the bench, row, planted fault or run of
this project that covers it. Rows are those of the sign-off configuration of the
monitor; project rows are its own, beyond the specification's.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The filter's transmission gate at the vdac end (0.8 to 1.1 V) with a 1.62 V
       gate drive at ss, −40 °C has 0.1 to −0.2 V of overdrive on its nfet and its
       pfet off, so τ_fast is 5 to 37 µs, the power-on hold is under one τ and BO_N
       deasserts at power-up with VMON below the threshold.
     - Serious
     - The gate bridges the resistor section next to the driver, where its terminals
       sit at 0 V or VREF: nfet_01v8 with its gate at VDD, pfet_01v8_lvt in an n-well
       at VREF.
     - filter_tau bench, project row filter_tau_fast (τ_fast ≤ 4 µs at every corner);
       row powerup_hold
   * - R2
     - The driver inverted the stream (vdac = VREF · (1 − D/2^N)); codes 16 and 128
       sit at half scale and hide it, code 22 trips at 1.125 V.
     - Serious
     - One VDD-domain inverter, then the VREF inverter, so the output is VREF while
       the stream is 1.
     - filter_dc bench at fast codes 16, 22, 29 and fine code 234, project row
       filter_dc_error; row trip_fast at codes 16 and 29
   * - R3
     - The power-up bench started the filter capacitor at VREF, the harmless side, so
       a hold that is too short still passed.
     - Serious
     - The modulator holds the counter and the stream at 0 while POR_N is low; the
       powerup bench starts every node at 0 V and ramps VREF with VDD.
     - powerup bench (uic), row powerup_hold; the modulator testbench checks the
       stream during reset
   * - R4
     - Trip and step stimuli were not anchored after ``ready``: a trip between +12 and
       +56 mV showed no falling edge, and a BO_N stuck low read as a 0 µs delay.
     - Serious
     - Stimulus after ``ready`` plus two decisions, BO_N checked high for 4 µs first,
       the first fall after it measured, a missing fall fails.
     - trip and step benches; planted fault divider_tap_low (BO_N held low by a
       divider tapped one unit low) fails row flag_delay
   * - R5
     - Fine mode after reset: the hold's fast cutoff on the 8-bit stream ends at a
       random phase and the first fine decisions are off by up to 8.8 LSB, so BO_N
       releases falsely for about 16 µs (code 143, VMON 1.5 LSB below).
     - Serious
     - POR_N clears the counter; ``fast`` changes only with a strobe, in the middle of
       slot 0; in fine mode ``ready`` waits 5 more fine periods.
     - modulator testbench (hold and ready timing); powerup_fine bench, project row
       powerup_fine_hold at three reset phases
   * - R6
     - The power row counted VDD, VMON and VREF in a run whose modulator draws nothing.
     - Serious
     - The power bench runs the modulator as its synthesised sky130_fd_sc_hd cells and
       prints the analog and logic parts (two simulations, see the design notes).
     - power bench, row power_fine
   * - R7
     - The trip budget missed the preamp lag, the pulse-edge asymmetry and the gate's
       rectification (about ±45 mV worst, not ±25).
     - Moderate
     - Budget lines added; preamp τ_p ≤ 5 ns (loads near 120 kΩ, 6 µA tail);
       pfet_01v8_lvt on VREF.
     - preamp bench prints τ_p and gain; row trip_fast; project row driver_edge_skew
       (listed as unmet at ff_hot, see the design notes)
   * - R8
     - A clock that stops after ``ready`` freezes BO_N deasserted while VMON falls.
     - Serious
     - A clock-free strobe watchdog in the latch block. Each rising strobe edge refills
       a MIM capacitor through a short pulse, a current mirrored from the preamp's bias
       bleeds it, and an inverter on it gives ``alive``, the fourth input of the output
       gate, so a strobe stuck high or low times out. Timeout 37 µs at ff_hot, beyond
       the 16 µs fine period, and 108 µs at ss_cold.
     - clockstop bench with the clock held low, high, and high with the strobe high;
       project row clockstop_delay (18 to 130 µs) at every corner
   * - R9
     - Fast mode took CODE[7:3] and dropped up to 7 fine LSBs at a mode change.
     - Minor
     - The fast code is the nearest one, (CODE + 4) >> 3.
     - modulator testbench (every CODE against a reference), row logic_bench
   * - R10
     - A fast → fine change loaded with a free-running counter at a nonzero count
       would let the fine stream through the fast cutoff until the first fine strobe;
       at code 183 with VMON 0.95 LSB below the fine threshold BO_N would deassert
       for one period.
     - Serious
     - None needed in the logic: the counter restarts at 0 at every wrap, so the first
       fine strobe comes in slot 0 before any fine pulse, and a BO_N low when the
       window opens stays low until it closes.
     - modechange_hold bench, project row modechange_hold_fine at every corner (fast
       → fine at code 183, VMON one fine LSB below the fine threshold)
   * - R11
     - The synchroniser's flip-flops clocked at 16 MHz (14 to 25 µW) and the clock
       tree and wires left out of the logic figure could take power_fine to 61 to
       90 µW.
     - Moderate
     - The synchroniser is clocked only near the wrap (see S3); the logic part of the
       power bench runs the flow's routed netlist with its clock tree (twelve clkbuf_4)
       and each net's extracted capacitance: logic 32.4 µW (20.9 as cells alone),
       power_fine 56.0 µW at tt (sign-off run of commit 307b5e3).
     - power bench, row power_fine (routed logic); flow bench, rows flow_violations,
       flow_setup_slack and flow_hold_slack
   * - R12
     - vdiv is the comparator's weak input (267 kΩ Thevenin): each strobe edge kicked
       it by −12 and +10.5 mV (tt, schematic), and the offset bench, fed from 1 kΩ,
       saw none of it.
     - Serious
     - A MIM hold capacitor of two 1.7 pF units on vdiv inside the core (one unit left
       1.1 mV of kick), vdiv shielded in the layout, and the offset bench drives vdiv
       through the divider's Thevenin resistance at the fast strobe rate.
     - kick bench, project row kick_vdiv (≤ 1 mV at every corner); row offset
   * - R13
     - Once the core is drawn, tail_saturation would still come from the leaf
       schematic with estimated loads.
     - Minor
     - The preamp bench reads the tail's VDS and gate voltage on the extracted core
       (its nets keep their names there) and the VDSAT of a replica tail finger set to
       that bias, because the extracted devices are renumbered.
     - row tail_saturation, on the extracted core
   * - M1
     - A model whose driver, filter and comparator figures are typed in, or taken from
       the schematic, misses what the drawn core does: a path resistance that differs
       between the stream's states in fine mode bows the fine transfer between the few
       codes that the transistor rows run (fine mode only at code 176, at tt).
     - Serious
     - The model bench measures each figure on the extracted core at the corner (path
       resistance per mode and state, capacitances, pulse-area offset, preamp gain and
       pole, comparator offset and delay) and runs the model on those figures.
     - model bench, rows inl_fine, settle_fine and model_agree; planted circuit fault
       tg_nfet_gate_on_fastb (LVS clean) fails inl_fine
   * - S1
     - A MODE change froze the decision for 5 fine or 16 fast periods: a brown-out
       1 µs after entering fast mode stayed hidden for about 31 µs.
     - Serious
     - Strobes go on through a mode change; BO_N may assert at once and cannot
       deassert in the window. The modulator samples the latch's decision (input
       ``dec``) in each strobe, and a 0 in the window drops ``ready``.
     - modulator testbench (window cases); modechange bench, project rows
       modechange_to_fast (≤ 4 µs) and modechange_to_fine (≤ 16.5 µs)
   * - S2
     - The core's wiring between blocks was neither LVS-checked nor extracted: leaves
       drawn one by one would pass with the preamp outputs swapped, and strobe-to-preamp
       coupling would be missed.
     - Serious
     - The core (driver, filter, preamp, latch, vdiv capacitor) is one schematic
       (blocks/core.spice) and one drawn cell, checked and extracted as a whole; the
       locked rows simulate that extraction.
     - DRC and LVS of the core's own configuration; planted layout fault
       swapped_preamp_outputs fails LVS; project row core_decision on the extracted
       core alone
   * - S3
     - CODE and MODE were loaded bit by bit at the wrap. Fast mode, VMON 150 mV above
       the k = 20 threshold, CODE 159 → 160 with bit 5 rising 2 to 3 ns before the
       wrap's edge and bits 4..0 after it loaded k = 24 for one period and BO_N fell
       for 2 µs; the opposite skew loaded k = 16.
     - Serious
     - Two flip-flops a bit; a new value is accepted only when two successive
       synchronised samples agree, and loaded at the wrap.
     - modulator testbench (skewed writes across a wrap), row logic_bench; codewrite
       bench, project row codewrite_hold at every corner
