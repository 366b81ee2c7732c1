Design review of the plan
=========================

The plan's first review round and where each of its findings is covered are in the
project's review table (Review of the plan). This page keeps the cases of a second
reading of the plan and the specification. Each case was worked through by hand; the
fix is in the design and a run of the project covers it.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The modulator froze the decision for 5 fine or 16 fast periods after a MODE
       change. In fine mode at code 176 with BO_N high, a switch to fast mode followed
       1 µs after the wrap by VMON falling 100 mV below the threshold kept BO_N high for
       about 31 µs, against 4 µs in fast mode; entering fine mode hid a brown-out for up
       to 80 µs. The step bench starts in fast mode after ``ready`` and never saw it.
     - Serious: a brown-out goes unflagged while the chip powers its pixel array.
     - The window after a MODE change only holds BO_N back from deasserting. Strobes go
       on, and BO_N = dec · ready · POR_N follows a brown-out decision at once. The
       modulator samples the latch's decision (a new input, ``dec``) inside each
       strobe; a 0 in the window drops ``ready``, which then rises at the end of the
       first strobe after the window. A window with every decision 1 leaves ``ready``
       high.
     - Modulator bench (window cases from fine to fast, fast to fine, and decisions
       all 1); modechange bench, project rows modechange_to_fast (≤ 4 µs) and
       modechange_to_fine (≤ 16.5 µs, one fine period).
