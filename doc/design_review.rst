Design review
=============

The plan was reviewed before design work began, by reviewers who had no part in it and worked
concrete cases through it. Every finding below was recomputed before its fix went into the
architecture. No limit was eased. The last column names the test or run that covers the finding
and says whether it exists yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Sixteen binary-weighted bands step up to 10% at the fast end, so a ±2-count acceptance
       rejects usable bands and a ring 25% slow never calibrates rate 3.
     - Breaks function
     - Five band bits, 32 bands from 0.78 to 2.2 GHz, no step over 6.5%. The band on the other
       side of 64 counts is also counted and the nearer kept. cal_fail only beyond ±4 counts.
     - vco bench prints max_step_pct and overlap_pct (exists). Row calibration and the logic
       bench cases need the model and the logic (not built yet, in signoff/pending).
   * - 2
     - A constant-gm current gives Icp·R proportional to VT, −23% at −40 °C and +33% at 125 °C,
       which breaks the bandwidth and peaking rows at slow and fast.
     - Breaks two rows
     - An npn13G2 bandgap feeds the pump and the ring's tail with V_BG/R over an rppd replica
       of the filter resistor. vtoi's gain is 1/R of the same rppd.
     - bias bench prints icp_r_v at every corner and both temperature ends (exists). Rows
       bandwidth and peaking need the model (not built yet).
   * - 3
     - The crystal amplifier was sized without C0, giving 82 to 118 Ω instead of 150 Ω, and
       with no amplitude limit the crystal would dissipate 400 to 600 µW.
     - Breaks a row
     - Sized with the whole −R expression. A peak detector on xin throttles the first
       inverter's current source and holds about 0.35 V peak.
     - xo bench, rows xo_negative_resistance and xo_drive (exists).
   * - 4
     - The preset switch held only vctrl, so C charged through R with τ = 396 ns and 160 ns
       left 67% of the offset.
     - Degrades relock
     - preset ties the junction of R and C to vref through under 1 kΩ.
     - loop_filter bench prints preset_error_mv at every corner (exists). Row relock needs the
       model (not built yet).
   * - 5
     - Lock windows that start and end on ref rising edges see fb_clk inside the crossing
       flop's aperture and count 63, 64 or 65 at random.
     - Breaks the lock flags
     - Windows open and close on the falling edge of ref_logic.
     - Logic bench skew case (not built yet).
   * - 6
     - Reference-loss detection clocked by fb_clk samples too slowly during a search and
       raises ref_lost with the reference present.
     - Breaks function
     - Detector clocked by div4_clk, threshold 3N/8 edges, armed only in closed loop.
     - Logic bench sweep case (not built yet).
   * - 7
     - After the reference stops, the flags can't leave the ref domain, which has no clock.
     - Breaks function
     - ref_lost turns the pump off at once and clears locked without the ref clock, and is a
       pin of its own. The crystal is qualified again on return.
     - Model holdover run and logic bench case (not built yet).
   * - 8
     - A 2.5 µs whole-loop transient needs 25 to 35 minutes on a CI core.
     - Puts three rows at risk
     - Run 1.5 µs with a 20-minute budget, printing CPU time, points and iterations.
     - loop_whole prints cpu_s, points and iterations (exists). The measured cost is about
       20 ms a time point, close to an hour for 1.5 µs, so the run is recorded outside CI and
       lock_typical is in signoff/pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - locked stays high through a rate change, because a one-cycle frequency error leaves fb
       2.9 ns late, far from the falling ref edge that bounds each window.
     - Breaks the lock flag
     - locked is cleared, without lock_lost, whenever a rate, n, band or trim is loaded or the
       loop is opened. Two complete new windows are needed before it rises again.
     - Logic bench case (logic not built yet, in signoff/pending).
   * - 2
     - ref_logic clocks the sequencer with runt pulses while the crystal grows, and 1024 edges
       pass in under half an e-fold of start-up.
     - Breaks start-up
     - An amplitude-good output from the peak detector, with hysteresis, gates ref_logic
       without glitches, and the 1024-cycle count starts only then.
     - xtal_osc has the gate (a second detector pair, a Schmitt trigger and a latch that
       changes only in the clock's low phase). No growing-amplitude run has been made yet, and
       the logic is not written (signoff/pending rows amplitude-good and logic).
   * - 3
     - No row covers temperature drift after calibration. Bands stored at −40 °C may leave the
       control window at 125 °C.
     - Loses lock in service
     - A row that calibrates at one extreme and locks at the other, both ways.
     - Not built yet (signoff/pending).
   * - 4
     - The quadrature row can pass on the schematic ring although it names the extracted one.
     - Ships a miss
     - quadrature stays pending until the drawn ring is extracted and returned to the clocks
       bench.
     - signoff/pending row quadrature.
