Design review
=============

The plan was reviewed twice before its first landing and once more after the specification was built, by reading and hand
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
   * - S4
     - MODE set to fast in the hold or the fine wait raised ``ready`` at the first fast
       strobe; BO_N rose with VMON 60 mV below the threshold.
     - Serious
     - A change loaded before ``ready`` reruns the hold.
     - project rows modechange_early_hold, modechange_early_margin; modulator testbench
   * - B1
     - The fast trip rows read the ramp's 4 mV grid: VMON falls 4 mV between two
       decisions, so every corner and mismatch sample printed −0.21 + 4n mV, where a
       slow ramp at tt puts the trip at about +3 mV.
     - Serious
     - The trip benches stop at the first fall on the 2 mV/µs ramp (0.25 mV/µs in fine
       mode), turn VMON up past that bracket and fall again at 0.25 mV/µs
       (31.25 µV/µs in fine mode), 0.5 mV a decision; the trip is the middle of the
       second pass's last high and first low decision.
     - rows trip_fast, trip_typical, project row trip_fine_typical (now within one
       fine LSB and the 0.5 mV bracket)
   * - B2
     - model_agree compared two figures on that grid; off the grid the model and the
       transistors differed by 0.7 to 1.6 mV at tt.
     - Minor
     - The model runs the same two passes and its figure is the same bracket's middle.
     - row model_agree
   * - B3
     - flag_delay stepped VMON only 0.1 µs either side of a strobe; with vdiv's 0.8 to
       1.2 µs time constant a step 0.81 µs before a strobe gave 2.82 µs at ss_cold
       against the 2.106 µs printed.
     - Serious
     - The step bench sweeps the step's lead before the strobe over a whole fast
       period in one run and prints the worst delay and its lead.
     - row flag_delay
   * - B4
     - codewrite wrote on the wrap edge, whose sample the synchroniser discards, so the
       row could not fail on the blend that it names.
     - Serious
     - Writes across the edges three, two and one clocks before the wrap, in both
       orders, with VMON between the k = 16 and k = 20 thresholds for the order whose
       blend would release BO_N.
     - project row codewrite_hold; modulator testbench (skewed writes)
   * - B5
     - powerup_fine_hold, modechange_hold_fine and codewrite_hold printed VDD/2 less
       BO_N, which only says that BO_N did not move.
     - Minor
     - Each judges the least comparator input margin at the strobes, referred to VMON,
       with a BO_N check as a failure; the fine rows also print the first fine
       decision's margin.
     - project rows powerup_fine_hold, modechange_hold_fine, codewrite_hold
   * - B6
     - Opening the transmission gate in slot 0 (fast to fine mode, end of the fine
       hold) took about 64 fC from C_f: vdac −5.9 mV, 1.3 LSB at VMON.
     - Minor
     - Mended at its cause in part. The charge comes from the gate's side on the
       filter's middle node, which shares it with C_f through R_keep: that side is now
       the smaller one (the nfet's one strip, the pfet's middle strip), and the gate is
       narrowed to what the fast-mode path needs (nfet 2 → 1.5 µm, lvt pfet 8 → 6 µm,
       path 1.5 to 2.3 kΩ against the 4 kΩ budget). On the extracted core the step is
       3.87 to 3.97 mV at vdac over the corners, 0.8 fine LSB at VMON (filter_tau,
       commit 97bd4b9); the rest, the gate's channel charge, is not carried in the
       model. The fine cutoff recovers it within the five fine periods before
       ``ready`` rises, and the first fine decision's margin is printed.
     - filter_tau bench (tg_step_mv); first_margin_mv of powerup_fine and
       modechange_hold
   * - B7
     - filter_tau_fast and driver_edge_skew were judged on the leaf schematics; the
       extracted core reads τ_fast 6.5 to 8.7 % higher.
     - Minor
     - The filter_tau bench drives the drawn core and reads vdac and the driver's
       output net on its extraction.
     - project rows filter_tau_fast, driver_edge_skew
   * - B8
     - The core is 35,921 µm² for about 12,500 µm² of devices; the preamp loads are
       ABAB, not ABBA, and the pair's drain areas differ.
     - Minor
     - The preamp loads are drawn ABBA. Equal drain areas on the pair (fingers
       A A B B B B A A, the tail on both end strips) were drawn and moved the nominal
       offset from −0.25 to −1.25 mV, failing core_decision, most likely because the larger
       junction on outn was balancing its wiring; they come with the compaction and
       the divider's layout.
     - core's LVS and core_decision, offset and trip_typical rows on the extracted
       core; core.area_um2 and the mismatch rows will cover the rest
   * - H1
     - Release code as first planned: the decision after a trip still compares at the
       trip level, and the window dropped ``ready`` only on a 0, so VMON turning up
       2 mV below the trip threshold deasserts BO_N 224 mV below the release
       threshold.
     - Serious
     - Plan: ``ready`` drops at the end of the trip strobe; the up window counts from
       the release word's first period. Not built yet: the release code is the next change.
     - none yet; the release code's benches will cover it
   * - H2
     - After a release the next decision still compares at the release level; a
       20 mV load droop re-asserts BO_N 211 mV above the trip threshold.
     - Serious
     - Plan: at the first decision above the release level keep ``ready`` low, load
       the trip word and run a down window. Not built yet.
     - none yet; the release code's benches will cover it
   * - H3
     - A clock that stops and restarts while BO_N is asserted lets vdac drift with
       τ_fast; after the restart BO_N deasserted for about five fast decisions with
       VMON 75 mV below the trip threshold (confirmed on the extracted core at tt).
     - Serious
     - A clock-free clock-loss detector in the core (two timers, each recharged while
       CLK sits at one level and bled by a current mirrored from the preamp's bias)
       sets a sticky flag ``lost`` that holds BO_N low through the output gate. The
       modulator catches ``lost`` without a clock edge, drops ``ready`` and reruns the
       512-clock hold and the ready sequence; the flag clears once ``ready`` is low and
       the clock runs. The strobe watchdog stays for a stuck strobe.
     - core row clockloss_timeout; restart bench, project rows restart_hold,
       restart_assert, restart_release_fast and restart_release_fine; modulator
       testbench (clock gaps, also one that clears the flag before a rising edge);
       strobestuck bench, project row watchdog_delay
   * - H4
     - The fine release window was sized at τ_fine of tt: 11 periods leave 1.15 to
       1.3 LSB of a 106-LSB step at ss_cold.
     - Serious
     - Plan: 14 fine periods counted from the release word's first period, about 10
       fast. Not built yet.
     - none yet; the release code's benches will cover it
   * - H5
     - The release rows continued the trip bench, which needs BO_N high first; with
       hysteresis BO_N is low at power-up there, so the rows never measure.
     - Serious
     - Plan: a release bench that starts at the release threshold plus 80 mV and turns
       upward at the first fall. Not built yet.
     - none yet; the release code's benches will cover it
