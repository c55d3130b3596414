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
     - vco bench prints max_step_pct and overlap_pct (exists). Row calibration (model bench) and
       the logic bench's cold-start cases, its ring 35% slow and its tables scaled 0.75 and
       1.25 (exist).
   * - 2
     - A constant-gm current gives Icp·R proportional to VT, −23% at −40 °C and +33% at 125 °C,
       which breaks the bandwidth and peaking rows at slow and fast.
     - Breaks two rows
     - An npn13G2 bandgap feeds the pump and the ring's tail with V_BG/R over an rppd replica
       of the filter resistor. vtoi's gain is 1/R of the same rppd.
     - bias bench prints icp_r_v at every corner and both temperature ends (exists). Rows
       bandwidth and peaking on the model bench at every corner (exist).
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
     - loop_filter bench prints preset_error_mv at every corner (exists). Row relock on the model bench
       at every corner (exists).
   * - 5
     - Lock windows that start and end on ref rising edges see fb_clk inside the crossing
       flop's aperture and count 63, 64 or 65 at random.
     - Breaks the lock flags
     - Windows open and close on the falling edge of ref_logic.
     - Logic bench case skew_sweep, and the planted fault lock_window_rising_edge (exist).
   * - 6
     - Reference-loss detection clocked by fb_clk samples too slowly during a search and
       raises ref_lost with the reference present.
     - Breaks function
     - Detector clocked by div4_clk, threshold 3N/8 edges, armed only in closed loop.
     - Logic bench cases fb_during_search and ring_fast (exist).
   * - 7
     - After the reference stops, the flags can't leave the ref domain, which has no clock.
     - Breaks function
     - ref_lost turns the pump off at once and clears locked without the ref clock, and is a
       pin of its own. The crystal is qualified again on return.
     - Logic bench cases reference_stop_n20 and reference_stop_n32 around the event model
       (exist).
   * - 8
     - A 2.5 µs whole-loop transient needs 25 to 35 minutes on a CI core.
     - Puts three rows at risk
     - Run 1.5 µs with a 20-minute budget, printing CPU time, points and iterations.
     - loop_whole, a bench of signoff at typical, prints cpu_s, points and iterations
       (exists). The run costs 16 to 17 ms a time point and is sized from the loop's settling
       rather than held to 20 minutes (see the review of the first loop, finding 1).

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
     - Logic bench case loads (exists).
   * - 2
     - ref_logic clocks the sequencer with runt pulses while the crystal grows, and 1024 edges
       pass in under half an e-fold of start-up.
     - Breaks start-up
     - An amplitude-good output from the peak detector, with hysteresis, gates ref_logic
       without glitches, and the 1024-cycle count starts only then.
     - xtal_osc has the gate (a second detector pair, a Schmitt trigger and a latch that
       changes only in the clock's low phase). The logic bench's growing_crystal case starts the
       count only when ref_logic runs. The start-up run (make xo-startup, schematic, from 30% of
       the swing) gave ref_logic's first edge at 18.8 µs and 709 edges without a runt; the gate
       has no row yet (signoff/pending row amplitude-good).
   * - 3
     - No row covers temperature drift after calibration. Bands stored at −40 °C may leave the
       control window at 125 °C.
     - Loses lock in service
     - A row that calibrates at one extreme and locks at the other, both ways.
     - Logic bench cases drift_up and drift_down on a stated 3% drift; the row on the measured
       drift is not built yet (signoff/pending drift-row).
   * - 4
     - The quadrature row can pass on the schematic ring although it names the extracted one.
     - Ships a miss
     - quadrature stays pending until the drawn ring is extracted and returned to the clocks
       bench.
     - The ring is drawn and every bench that holds it simulates its extraction. quadrature is
       judged on the extracted ring with 20 mismatch samples (clocks deck, clean-clone CI run of
       7de3788) and misses (11.17 deg worst against 4 deg), so it stays in signoff/pending with
       that figure.

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The whole transistor loop took 3324 s of CPU plus about 1000 s of band search and
       alignment runs, so lock_typical, power and model_agreement stood outside CI.
     - Three rows unjudged in CI
     - No search or trial run in the bench, a stated preset band, the IP's own 2-cycle preset,
       a stop sized from the settling, and minutes set above the measured time.
     - loop_whole in signoff at typical, printing cpu_s, points and iterations, with the
       model's block runs beside the whole deck and model_error_pct (exist; model_agreement
       met at 4.1% in the clean-clone CI run of 6187953).
   * - 2
     - The vco bench loads the ring with generic pairs and an ideal current, so its band 20
       runs at 1.406 GHz at 0.6 V against 1.583 GHz in the whole deck.
     - Model and calibration fitted to the wrong ring
     - The ring's real next stages, wire estimates and bias in the vco bench.
     - The vco bench loads the ring as the top level does (band 20 at 1.583 GHz; band 25 at
       1.584 GHz since the ring was re-centred on the plan's span). loop_whole prints
       ring_preset_ghz beside table_preset_ghz and preset_table_error_pct (exist).
   * - 3
     - A loop started with a phase step and a 1% frequency step together differs from a model
       started from an ideal 1 ns step by 28 to 77% of the step.
     - Breaks model_agreement
     - The model starts from the run's own state at enable, and in loop_whole follows the
       run's measured reference edges, which drift by about 1.3 ns while the crystal path
       settles.
     - loop_whole starts model.events.step_response from initial_phase_ps, ring_preset_ghz
       and vctrl_enable_v with the run's reference edges, and the loop bench does the same on
       its settling run from an ideal reference source (exist; tests of the stated reference
       in tests/test_model_events.py).
   * - 4
     - A model stepped one reference cycle at a time can't make div4_clk edges once the
       reference stops.
     - Breaks logic_bench
     - An event-driven model on absolute time, with the reference as a stream that can stop.
     - model/events.py; logic bench cases reference_stop_n20 and reference_stop_n32 (exist).
   * - 5
     - A reference-loss threshold of 3N/8 div4_clk edges trips with the reference present when
       vctrl sits at vdd.
     - Breaks function
     - Threshold N/2 edges.
     - Logic bench case ring_fast, ring at 1.4 times nominal for 1000 periods at each N (exists).
   * - 6
     - The divider bench stopped at 2.8 GHz, so divider_speed read the sweep's end, and no
       bench shows the ring against the divider at the control-voltage extremes.
     - Unshown margin
     - vco bench points at vctrl = 0 and vdd with the divider counted, divider bench to
       failure, divider_speed at 1.1 times the ring's top.
     - vco bench figures divider_count_error (own row divider_count) and ring_fmax_ghz; divider
       bench swept to failure, divider_speed at least 4.25 GHz; the loop bench's fitted divider
       stops above the measured limit (exist).
   * - 7
     - vref leaves the 44 pF preset load up to 41 mV off after 160 ns.
     - Degrades relock
     - Both halves of the output stage biased.
     - Rows vref_preset_high and vref_preset_low, printed as magnitudes, at every corner (exist).
   * - 8
     - The seven tests marked spice are deselected by ``make test``.
     - A silent skip
     - Run them in CI or remove those that a sign-off bench holds.
     - ``make pytest`` runs every test. The counter test was removed because the counter bench holds its figures (count_error, switch_error); the other six take about 18 s together.
   * - 9
     - cml_to_cmos reads in_p alone, so duty and quadrature rest on single-ended crossings
       (the buffer now reads in_p − in_n through a degenerated pair).
     - Risk to quadrature, duty and jitter
     - Judged by the clocks bench with a stated vddh ripple case.
     - The clocks deck judges duty (met, 49.9 to 51.7% nominal) and quadrature (unmet under
       mismatch) in the clean-clone CI run of 7de3788. With the differential input stage the
       ripple deck, run with signoff sim, shows 46.8 ps of ck0 edge shift at typical and no
       dropped edge at any corner for 20 mV at 50 MHz on vddh (signoff/pending row
       buffer-common-mode).
   * - 10
     - Every HBT runs with selft=0, so the ring's frequency at 125 °C leaves out its own
       heating.
     - Unknown margin on range at slow
     - One recorded run with self-heating on at slow and 125 °C.
     - make ring-selfheat (extraction, slow, 125 °C, selft=1 on the ring's HBTs) moved bands
       31, 25 and 0 by at most +0.06%, so the range margins need not carry it.
   * - 11
     - loop_whole ran under a 3600 s wall-clock time-out of its own, which killed a rerun of
       the recorded deck on another machine.
     - A check that fails by the machine's speed
     - No time-out by seconds inside a bench. The stop time sets the run's length and
       signoff's minutes are the only limit.
     - benches/spice.py has no time-out (exists).
   * - 12
     - The logic's pump_off (asserted by the reference-loss monitor) reaches no pin of the
       analog top level, and pfd_en stays high without a reference, so on a loss of reference
       the PFD keeps dn asserted and drives vctrl to the rail.
     - Loses the stored control voltage on a reference loss
     - A pump_off input on easel_strobe that gates the pump's switches without a clock, and a
       loop bench case that stops the reference.
     - pump_off is a port of easel_strobe and holds the PFD's flip-flops in reset ahead of its
       reset gate. Row pump_hold (benches/pump_hold.sp, every corner) and the planted fault
       tests/faults/pump_hold_enable_open.patch.

Review of the drawn ring and the corners
----------------------------------------

The landing with the drawn ring, the logic's flow and the crossings was reviewed on its
netlists, its 20 mismatch samples, the model bench's noise densities and its plots, with three
probes of its own (a .noise deck of the ring's tail chain, band 25 from −40 to 125 °C, and the
model on four textbook loop cases). Findings 1, 2, 4 to 7, 9, 11, 12, 14 and 15 are fixed in the ring,
its bias and the benches. Findings 3, 8 and 10 belong to the CK buffers and the pump: 8 and
10 are fixed, and 3 stays open on signoff/pending after its third attempt. The runs named
below are those of the clean-clone CI run of 7de354d unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ring's tails come from a 1:8 mirror, so their noise referred to vctrl is about
       0.5 µV/√Hz at 1 MHz and they give 32 to 36 ps of the jitter estimate.
     - Breaks jitter
     - Each tail split into a fixed, degenerated source with a filtered gate and a steering
       part copied 1:1 and steered from vtoi.
     - Own rows tail_noise_100k and tail_noise_1m (tail_noise bench, .noise of the tail chain
       with vtoi and bias, every corner) and row jitter (model bench, every corner).
   * - 2
     - The ring's core alone gives 7.3 to 10.2 ps, so a quiet tail still leaves the total near
       12 ps.
     - Breaks jitter margin
     - Four times the tail current at a 0.4 V swing, within the power row. The noise method
       checked on a source of known density.
     - Row jitter. Own rows noise_method and noise_method_floor (noise_check bench, a seeded
       white current into i_p against the impulse sensitivity's prediction, at typical).
   * - 3
     - The ring's I-to-Q lag spreads 3.2° (1σ) and each buffer's delay 7.4 ps under mismatch,
       11.2° in the worst of 20 samples against 4°.
     - Breaks quadrature
     - Ring within 0.7°, each buffer within 1.2 ps.
     - The ring's part is built and split by device class (make clocks-mismatch, design notes).
       The rebuilt buffers' delays still spread 3.2 to 5.1 ps (1σ) in the deck, and row
       quadrature, 5.889° in the worst of 20 samples in the clean-clone CI run of 22d96d1,
       stays on signoff/pending after its third attempt.
   * - 4
     - The kit spreads each npn13G2 instance's area by 10% whatever its Nx, so a larger Nx buys
       no matching.
     - Breaks quadrature
     - Every ring HBT is four separate Nx=1 instances, fixed capacitors reduced to match.
     - make clocks-mismatch with HBT mismatch alone (3.75° to 1.10°, design notes). The
       drawn ring's LVS holds the instances.
   * - 5
     - The ring ran about +0.09%/°C at a fixed band and vctrl, so a band stored at −40 °C for
       1.6 GHz locked near 0.26 V at 125 °C.
     - Breaks function in service
     - A PTAT fixed tail current, chosen from the measured f(T).
     - Own rows drift_vctrl_low and drift_vctrl_high (drift bench, band search at one
       temperature end and lock vctrl of every rate at the other, both ways, every corner).
   * - 6
     - The noise estimate counted only MOS devices touching named tail nodes as tail chain.
     - The row could pass without its main source
     - Every element of ring_vco and vtoi off the four ring outputs is tail chain.
     - tests/test_tail_chain.py, with a known resistor in one tail leg whose 4kT/R share must
       appear.
   * - 7
     - A slow tail filter charged at enable would leave the first search window counting an
       unsettled ring.
     - Breaks cold-start calibration
     - The ring is disabled by opening its tail legs below their degeneration, so the filter
       keeps its charge.
     - Own row ring_enable (ring_enable deck, slow, −40 °C).
   * - 8
     - At slow, 2.375 V and −40 °C the buffer pair's emitters sit near 0.34 V, where a sink
       with 0.5 V of compliance saturates and edges are lost.
     - Breaks CK at slow and −40 °C
     - Buffer sinks of wide hv NMOS, in saturation under 0.25 V.
     - Own rows buffer_edges at every corner and buffer_edges_cold and buffer_edges_hot at
       slow (buffer bench, 1.6 GHz into 100 fF), with the delay as stretch rows: no edge lost
       and at most 383.9 ps in the clean-clone CI run of 22d96d1.
   * - 9
     - The vco deck found no operating point at typical and 125 °C, nor the ring bench at fast,
       125 °C and the low supply.
     - A bench that can't run inside the range
     - A deck above 60 °C is solved at its own temperature first, and where that fails
       (typical at 125 °C, fast at 125 °C and the low supply) it starts from the 27 °C solution
       swept up in temperature and solves its operating point with gmin stepping.
     - The drift bench runs at 125 °C at every process corner. tests/test_vco_hot.py.
   * - 10
     - pump_off reaches no analog pin, so on a lost reference the pump drives vctrl to a rail.
     - Breaks reference-loss holdover
     - pump_off gates pfd_en ahead of the PFD's reset gate.
     - Row pump_hold at every corner, at trim 7 with pump_off on the logic's own edge, and its
       planted fault. tests/test_top_level.py checks the wiring.
   * - 11
     - doc/lock_plot.py called a run extracted only on a marker that the extraction writer never
       wrote, so the committed plot of an extracted run said "schematic ring", and both plots
       printed a folder's absolute path.
     - A false label in the docs
     - The marker is the extraction writer's header. Plots name their run by bench, corner and
       commit.
     - tests/test_lock_plot.py and tests/test_run_label.py, on layout/extracted.py's own output.
   * - 12
     - A clean-clone CI run took 112 minutes, mostly loop_whole and the filter fault re-running
       the whole model bench.
     - CI 8 minutes from refusal
     - The filter fault is judged by a linear bench at the preset state, the vco bench runs its
       bands in four parts, and loop_whole stops at a fixed 1.0 µs from a warmed crystal path
       (finding 15). The noise estimate stays in the model bench, because the locked jitter row
       reads model.jitter_ps, but no fault runs it.
     - .ci/run prints its wall and CPU time: 59.4 minutes of wall and 453.4 minutes of CPU, and
       75.8 and 561.2 in the run of 89af16c on a busier machine. The faults stage took 119 and
       157 s. The budget of 55 minutes and 300 of CPU is not met (signoff/pending row ci-cpu).
   * - 13
     - The CI run of 12ea197 gave no jitter, bandwidth, peaking, relock or calibration at slow
       and fast: the noise estimate's ring deck found no operating point at slow and, at fast,
       settled on the bias block's zero-current state with the ring still.
     - Rows unmeasured at two corners
     - The ring deck's start is solved in stages at every corner; a still ring fails with its
       own message; the first held point is solved alone, from scratch and then from the free
       ring's point, and above 60 °C first from the held ring swept up from 27 °C; held decks
       above 60 °C solve by source stepping alone.
     - tests/test_noise_hot.py; jitter 6.155, 5.513 and 6.233 ps at typical, slow and fast.
   * - 14
     - model_agreement_corners read 42.34% at slow: the settling run's ring followed a
       polynomial through the band table and the model the table's straight pieces.
     - A row failed by the bench, not the loop
     - The settling run's ring follows the table in the same straight pieces.
     - tests/test_loop_run.py; 6.761 to 12.27% over the three corners, 12.27% at slow.
   * - 15
     - lock_typical read 109.4 ps: loop_whole stopped on the model's settling, which lacks the
       transistor loop's 50 ps lock offset and its slower tail.
     - Row failed by a short run
     - The slower tail was the reference's own drift (1.95 ns over 0.6 µs from the crystal's
       stated start). The crystal path starts from the loop bench's 1 µs warm-up, restarted
       1.9 ns ahead of the first feedback edge, and the stop is 1.0 µs.
     - tests/test_loop_whole.py; 28.72 ps.

Review of CI's length
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - CI took 88 to 112 minutes, about 350 minutes of CPU in the spec stage and 60 in the
       faults. loop_whole started 8 minutes late, because runs start in the order of the rows,
       and ran for 3351 s on 166,037 points, 1.2 µs of settling being allowed for 0.39 µs.
     - Blocks every landing
     - The rows read from loop_whole and the loop bench come first in the locked limits;
       loop_whole stops at 1.0 µs; a budget of 55 minutes of wall and 300 of CPU on 8 cores,
       which .ci/run prints.
     - The clean-clone CI run of c6c62bc: loop_whole started first and ended at minute 39
       (100,037 points, 2388 s of CPU); .ci/run printed 53.1 minutes of wall and 314.8 of CPU,
       so the CPU is unmet and listed (signoff/pending row ci-cpu). The README gives the
       per-bench table.
   * - 2
     - The faults start only when the spec stage ends, so the wall time is the setup plus the
       longest spec run plus the longest fault run.
     - Budget that cannot be met
     - The wall budget is set from that path, and the model bench, which the filter fault
       re-runs, gets the tightest cap after loop_whole.
     - In the run of c6c62bc the setup took under a minute (the tests run beside the
       sign-off), the spec stage 2349 s and the faults stage 828 s, over its 13 minutes:
       signoff runs the filter fault's three model runs two at a time, so the stage is two
       model runs long (6.2 to 7.6 minutes of wall each).
   * - 3
     - A stop taken from the model at run time needs the fit before the transient starts,
       and a 1.5 margin on 0.39 µs at 10 ps steps gives 104,500 points, over the 100,000 cap.
     - Longest run late and over its cap
     - The stop is fixed in the bench at 1.0 µs, sized once from the model for the stated
       start (0.54 µs of settling, 1.17 times the model's 0.461 µs); the fit stays in the
       background.
     - loop_whole in the run of c6c62bc: settled in 0.390 µs, model 0.461 µs, lock 31.95 ps,
       100,037 points.
   * - 4
     - A CPU cap of 220 minutes could not hold, because the capped benches alone add to 147
       and those left as they are to 69, with ring_vco's configuration, the background fit and
       the filter fault more.
     - Budget that cannot be met
     - 300 minutes, the sum of the caps.
     - .ci/run printed 314.8 minutes in the run of c6c62bc and 394.5 in that of 7e04c2b,
       hours apart on nearly the same benches; unmet, listed as ci-cpu.
   * - 5
     - The slow vco bench has no retry: its time is spread over five levels, each of which a
       row reads, and a 10-minute cap could only be met by dropping levels, which eases a row.
     - A cut that would weaken a row
     - Every level stays; each level runs one skipped and four measured cycles (the least
       that the divider count takes), within 0.088% of two and six; caps of 12 minutes, 24 at
       slow.
     - cpu_s of the vco bench in the run of c6c62bc: 895, 1699 and 992 s at typical, slow and
       fast, over the caps. Half of a level at slow is its operating point, which the tries in
       the design notes did not cut.
   * - 6
     - A noise bench of its own would repeat the fits and the four band searches, about 6.5
       minutes a corner, to save 1.5 minutes of the filter fault's re-run.
     - More CPU, not less
     - The jitter estimate stays in the model bench.
     - cpu_s of the model bench in the run of c6c62bc: 523, 741 and 627 s, of which the noise
       estimate took 214, 247 and 273 s.

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Jitter stated unmet, an old lock run, the first ring's bands and loop fit, and a 25 mW
       margin from the logic's slow-Liberty power.
     - Misleads users
     - Figures from the Results table's run, or withdrawn.
     - Read against the Results table of the CI run of 22d96d1; no test reads text.

Review of the drawn ring's substrate ties
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Three gate capacitors' far ends lay 20.7 µm from a substrate tie, past LU.b's 20 µm,
       while the kit's deck, judging whole shapes, passed them.
     - Latch-up rule broken
     - A contacted tie under the row, joined to vss (design notes, "Drawn ring").
     - tests/test_latchup.py: drawn cases of known answer, and the built ring, part by part.
