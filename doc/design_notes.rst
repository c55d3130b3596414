Design notes
============

Each entry is a failure met while the first cut was designed and the loop was closed, with its
cause and its fix. Figures are from the schematic unless an entry says otherwise.

Simulator
---------

HBT self-heating stalls transients
   ngspice stopped with "timestep too small" on npn13G2 instances in the dividers, the ring and the
   closed loop, and the bias operating point did not converge. The model's thermal node causes
   it. Every HBT now runs with ``selft=0``. The largest self-heating found in the latches is under
   4 K.

   The ring alone was run with selft=1 on its eight HBTs at slow and 125 °C on the extraction
   (make ring-selfheat). Band 31, 25 and 0 moved by +0.025%, +0.060% and +0.057%, with the
   hottest device 1.37 K above ambient, so the range margins need not carry self-heating.

A parameter expression on an .ic line drops every .ic
   With ``.ic v(i_p)={vddh-0.05}`` in a deck, ngspice ignored all .ic lines, so the control voltage
   started at 0.35 V instead of its preset. Bench scripts write numbers on .ic lines.

An .ic on the ring's outputs stalls the first time point
   Forcing i_p and i_n apart at t = 0 left the HBTs at a point the first step could not leave. A
   100 ps current pulse into i_n at t = 0 starts the ring instead.

Default tolerances are too loose for the loop deck
   The ring and the crystal deck (whose motional capacitor holds kilovolts) stopped with
   "timestep too small" at random times. Benches of the ring, the crystal and the loop use
   reltol=1e-4, vntol=1e-5 and abstol=1e-10.

12.5 ps steps stall the whole loop
   With the plan's 50 steps a ring cycle (12.5 ps), the whole-loop transient stops with
   "timestep too small" while the step is cut to 1.6e-23 s, so Newton fails at any step there.
   Started from the preset operating point it stopped at 0.89 ns on the bandgap's diode HBT,
   and without the ring's start pulse at 7.7 ns on a ring HBT. Gear integration, xmu of 0.45,
   itl4 of 40, rshunt and the default vntol and abstol each stopped it too, between 3 and 51
   ns. reltol of 5e-4 ran 30 ns clean but needed 4.6 iterations a point, so it cost the same
   1.8 s of CPU a nanosecond as 10 ps at the default reltol. The whole-loop bench uses 10 ps,
   trap and the default reltol, which ran every whole-loop run so far.

Floating bench nodes crash ngspice
   An unused bias output left as a bare current source crashed ngspice with a segmentation fault
   instead of an error. Bench decks terminate every unused current output.

ring_vco and vtoi
-----------------

Band caps alone leave no usable range
   With only the switched caps, band 31 ran at 4 to 9 GHz and the frequency moved threefold over a
   0.1 change of the current split. A fixed 41 fF cap_cmim on every output node and a split held
   near 0.48 gave 2.2 GHz at full swing.

The split tunes over a narrow window
   The frequency follows the input-pair share of the tail less about 0.32. Below 0.45 the latch
   wins and the ring stops, above 0.7 the swing collapses. vtoi sets a fixed split and adds a
   small part proportional to vctrl against its own 0.6 V.

A pull-up on the switched plates put the caps back in
   An hv PMOS that held each off plate at vddh coupled the cap to vddh through its channel. It was
   removed, and the off plate rests near vss through the off switch.

Unequal switch junctions made an uneven step
   With a fixed finger count per switch the MSB step reached 5.7%. Widths and fingers in
   proportion to the bit weight fixed it. A 4.7 fF unit holds the top step at 5.4% at fast.

kappa moves with temperature
   kappa is 0.337 /V at slow and 0.491 /V at fast against 0.416 /V at typical, which is the ring's
   own temperature dependence. The resistor part of the spread is removed because vtoi's gain and
   reference follow ib = V_BG/R. The remaining spread is noted for the bandwidth row, which the
   model will judge.

Dividers and buffers
--------------------

A slow sine makes the divider toggle more than once
   At 0.3 GHz a sine keeps the clock pairs balanced for about 150 ps, and the two latches then form
   a ring oscillator. The second divider is fed by the first divider's square output, which
   divides correctly. A sine input divides from 0.45 GHz up.

Cross-coupling in the buffer held its output
   Weak inverters between the p and n chains of cml_to_cmos held the output stuck for 12 cycles at
   slow and 2.2 GHz, when both chains were driven single-ended. The n side became a matched dummy
   load, so the buffer followed in_p alone and did not reject common-mode noise. The buffer now
   reads in_p - in_n through a pair ahead of one chain (next entry).

The single-ended buffer followed the ring's common mode
   On the extracted ring the single-ended buffers gave 1.5 to 10.7 deg of quadrature error over
   20 mismatch samples (15 over 4 deg), and 20 mV of 50 MHz ripple on vddh moved ck0 by 60.9 ps
   at typical and lost 18 of about 58 edges at slow (clocks and ripple decks, signoff sim). Fix:
   the followers now drive a degenerated HBT pair (1.5 kohm between the emitters, rhigh tails of
   21 kohm switched by en, 6 kohm loads), whose collector is ac coupled into the self-biased
   chain, so the ring's and the pair's offsets are removed and the common mode is partly
   rejected. The followers are unchanged, so the ring's load and band table did not move. At
   1.6 GHz the buffer draws 1.06 mW at typical. A version with two chains joined by a
   cross-coupled pair and HBT tails gave 6.72 deg worst of 20, but drew 1.37 mW with 11 HBTs and
   27 MOS a buffer, which the power test and the whole-loop bench's run time could not carry.
   With the resistor tails the ripple shift is 46.8 ps at typical, 56.7 ps at slow and 29.8 ps
   at fast with no edge lost, because the tails cancel only about a quarter of the ripple on
   the collector.

The buffer's slewed collector spread its delay
   The differential cml_to_cmos took 338.6 ps in the clocks deck, and its delay spread 7.4 ps
   (1σ) there under mismatch. Its 35 µA tails slewed the pair's collector, and its rhigh tails,
   fed from an emitter, lost current at -40 °C, so at slow and -40 °C it lost 18 of 20 edges at
   1.6 GHz (buffer bench, commit 2bba198, run on the previous netlist). The rebuilt buffer takes
   its tails from ib_buf through hv NMOS sinks (four of 5.4 µm by 1 µm a side, 90 µA a side)
   that are switched off at the mirror gate. Its pair of two Nx=1 instances a side has 1.5 kΩ
   between the emitters and 2.5 kΩ loads, so it stays linear through the zero crossing. The
   offsets of the followers and the pair then become a dc level that the ac coupling removes:
   1.27 mV in series with in_p moved the delay by 0.06 ps. It loses no edge at any corner or at
   slow and -40 °C, and draws 1.197 mW at typical against 1.047 mW for the previous buffer in
   the same bench (1.160 mW as built, with one instance a device past the first inverter). The
   five buffers raise loop_whole's power from 22.106 mW (clean-clone CI run of bbbea1a) to
   22.717 mW (that of 22d96d1), 0.611 mW against the 2.5 mW that the plan allows them.

The kit's area spread reaches the buffer through its capacitances
   The kit's 10% area spread of each npn13G2 instance scales its capacitances as well as its
   current. Checked on the nominal buffer, 0.34 fF more on a pair collector with a 6.7 kΩ load
   moved the delay by 1.2 ps, so the load is 2.5 kΩ and the pair has two instances a side. Four
   gave 2.44 ps against 1.49 ps with HBT mismatch alone (12 seeds, a bench that replays the
   ring's waveform from the clocks deck). The kit also draws each MOS instance's length on its
   own (2 nm against 130 nm), so every CMOS device is four instances, and the first inverter
   has 0.2 µm devices. Its 200 kΩ rhigh feedback resistor slowed it by its own capacitance, and
   50 kΩ took 27 ps off the delay. In that bench the delay spread fell from 4.0 ps to about
   2.3 ps (1.5 ps from the HBTs, 1.7 ps from the MOS devices).

The buffers still set the quadrature spread
   With the rebuilt buffers as built (commit 810d51d, extracted ring, typical) the clocks deck
   gives 0.28 deg without mismatch. Over the row's 20 seeds with every device class mismatched
   (make clocks-mismatch's runner), the ring's I-to-Q lag spreads 1.21 deg (1σ) and each
   buffer's delay 3.2 to 5.1 ps, and the worst quadrature is 5.919 deg (seed 18, 19 samples,
   as seed 9 stopped on its time step in that run). One class at a time over the same 20
   seeds: the HBTs alone spread the lag by 0.99 deg and the delays by 1.6 to 2.3 ps (worst
   3.946 deg), the MOS devices alone the lag by 0.08 deg and the delays by 2.5 to 3.0 ps
   (worst 5.179 deg), and the resistors and capacitors the lag by 0.44 deg and the delays by
   0.46 to 0.59 ps (worst 0.887 deg). On the first cut, with two follower instances a side
   and every CMOS device as four instances, the same split over 8 samples a class gave the
   MOS devices 3.2 to 4.2 ps and the HBTs 2.0 to 3.1 ps (commit 2bba198), and the buffer
   alone with an ideal ib about 1.7 ps from its MOS devices, so the MOS share follows the
   buffer's tail current, which the bias block's ib_buf outputs and the sink mirror set.
   Each delay would have to spread by 1.2 ps for the plan's 4 deg, a third of what the
   buffer's own devices now give.

The second follower instance loaded the ring
   With two follower instances a side the rebuilt buffers moved band 25 at 0.6 V from 1.6429
   to 1.6070 GHz (-2.19%, clocks deck nominal, typical, extracted ring), because 10 fF on each
   ring output moves the ring by 4.3%. With one instance a side it runs at 1.6385 GHz (-0.27%),
   and at 1.3805 and 2.0093 GHz at slow and fast (1.3515 GHz at slow with two instances), with
   buffer delays of 294.4, 384.2 and 223.2 ps. The vco bench's band 24 at 0.6 V gives
   1.5847 GHz against 1.5886 GHz with the previous buffer. The buffer bench loses no edge at
   any corner or at slow and -40 °C, and its delay is 295.7 ps at typical, 396.3 ps at slow,
   397.2 ps at slow and -40 °C and 220.1 ps at fast. All of these are from commit c4f36a1 with
   the extracted ring and the other blocks' schematics.

The vco bench read a starved ring at vctrl = 0 as a ring that does not start
   With the rebuilt buffers the vco bench's band 24 decayed from its 300 µA kick at vctrl = 0
   and counted no edge, while a 1 mA kick started it. Source stepping failed on that deck, and
   ngspice took the operating point from its transient fallback, which stops long before the
   ring's 500 kΩ and 20 pF bias filter settles. fixed_gate was left at 0.96 V against 1.70 V
   on ib_tail, and the ring drew 1.25 mA from vddh against 3.91 mA, so its tails were starved
   and its gain too low to hold the kick. From the bench's own starting point (the solved
   deck's nodes as .nodeset lines, as the sweep uses) fixed_gate sits at 1.705 V and band 24
   starts at vctrl = 0 with the 300 µA kick, at 1.323 GHz and 0.39 V with two follower
   instances and at 1.347 GHz with one (typical, extracted ring). A band whose log shows the
   transient fallback now fails the vco bench, and the preset band's test starts from that
   point.

The clocks deck found no operating point at fast
   The deck's single starting point, the typical solution, reached the operating point only
   through ngspice's transient fallback at fast, and at slow failed once the buffer changed.
   The deck now holds each corner's own solved point, chosen by vddh with .if, the fast one
   stepped down from 27 °C to -40 °C. Typical and fast then converge at once and slow after
   source stepping, and duty is measured at every corner (52.08%, 51.95% and 52.64% at
   typical, slow and fast, commit 2bba198). The ripple deck, the same circuit with 20 mV of 50 MHz on
   vddh, kept the single typical guess and found no operating point at fast with the rebuilt
   buffer; it now holds the clocks deck's points and runs at every corner.

Four instances a device past the first inverter bought no matching
   With every CMOS device of the rebuilt buffer as four instances and four tail sinks a side,
   every deck that holds the four CK buffers and the div4_clk buffer grew by their instances:
   in the clean-clone CI run of 5bcc4cd the vco bench took 1832, 3290 and 2180 s of CPU at
   typical, slow and fast against 1081, 2147 and 1171 s in the run of bbbea1a, and loop_whole
   70 minutes of wall against 47. The kit's length spread is drawn for each instance, but only
   the pair and the first inverter see a slow edge. With the restoring stages and the driver
   as one instance a device and each side's sinks as one 21.6 µm instance of four fingers (the
   kit's threshold spread follows a device's whole area, and 2 nm is 0.2% of its 1 µm length),
   the clocks deck over the same 20 seeds at typical gave each buffer's delay a spread of 3.2
   to 4.9 ps (1σ) against 3.4 to 4.2 ps, and its worst quadrature 5.607 deg (19 samples)
   against 4.678 deg; with only the first restoring stage split again, 3.1 to 4.0 ps and
   7.422 deg (19 samples). The draw of each sample differs between the cuts, as the kit takes
   its random numbers in instance order, so these are spreads of 20 samples, each good to
   about a sixth, and the worst of 20 moves with them. The clocks deck's CPU fell by 23% under
   the same load, to that of the previous buffer (201 s against 196 s for four runs side by
   side, make clocks-mismatch's runner, extracted ring, typical). In the clean-clone CI run of
   22d96d1 the vco bench took 1097, 2119 and 1212 s, loop_whole 2273 s and 46.3 minutes, and
   the whole run 49.0 minutes of wall and 366.8 of CPU, against 49.9 and 360.5 for bbbea1a.

The restoring stage's trip point pushed duty over 53% at fast
   With the restoring stages as one instance a device and the first one's PMOS at twice its
   NMOS, duty in the clocks deck was 52.91%, 52.73% and 53.70% at typical, slow and fast. The
   first inverter sits at its own trip point through its feedback resistor, so the duty of
   every later stage is the share of the cycle in which its slow output stays under the first
   restoring stage's trip point. That PMOS at 1.5 times the NMOS, the first inverter's ratio,
   gives 50.59%, 50.21% and 51.47%, and 1.75 times gives 51.87%, 51.60% and 52.69%, for 8 ps
   more delay at typical (clocks deck, nominal, extracted ring). The buffer bench still loses
   no edge at any corner or at slow and -40 °C.

The noise check ran a still ring
   In the clean-clone CI run of 5bcc4cd the noise method check stopped at typical with "a
   cycle is missing or doubled". Its two runs had no starting point of their own, source
   stepping failed, and ngspice's transient fallback left the ring's tail filter unsettled, as
   in the vco bench above, so the ring decayed from its kick and the differential output stayed
   under 7 mV. Both runs now start from the ring's own staged point, the one that the kick run
   uses, and fail if their log shows the transient fallback. At typical the ratio is then 1.09
   with a floor of 1.0e-6 (python3 benches/noise_check.py, typical, extracted ring, 899 s of
   CPU).

A mismatch sample of the clocks deck stopped on its time step
   With the buffer as built, the sample of seed 9 stopped with "timestep too small" at
   44.4 ns in a pair transistor of a buffer (xck0.xqn0, and xdiv4buf.xqp0 on a cut with a
   2x restoring stage), and on a cut with only the first restoring stage split, seed 5 at
   8.5 ns; the row then has no value. Seed 9 ran with an 8 ps step instead of 10 ps
   (5.866 deg), with gear integration (5.873 deg), trap with xmu 0.45 (5.902 deg) or
   reltol 5e-4 (5.868 deg), while the ring's frequency in that sample moved by up to 0.4%
   between them. With the 8 ps step all 20 seeds and the three corners run, the nominal ring
   moves by -0.04% and the worst quadrature is 5.889 deg against 5.919 deg over 19 seeds, for
   about a tenth more CPU, so the deck steps at 8 ps.

The CMOS divider's first cut was slow
   278 ps from clk to out at typical. Wider clock inverters, output pass gate and output inverter
   gave 216 ps.

The divider's operating point failed at slow and cold
   ss at 1.14 V and -40 °C gave NaN on every node. The bench uses ``.options noopiter
   srcsteps=20``.

Bias
----

The V-to-I loop did not regulate
   The control NMOS needed more gate voltage than the PMOS-input amplifier could give. A wider
   NMOS and 4 kOhm of degeneration fixed it.

V_BG drifted with temperature
   The rppd divider took 4.4 µA of the 10 µA output leg. An rhigh divider at 1.6 µA fixed it.

Icp·R fell 8.6% at slow
   The lv PMOS output mirror went into triode. It was widened for a Vdsat of about 0.1 V.

vref does not settle the preset
   The preset load (44 pF switched onto vref) left vref 10 to 64 mV off after 160 ns, against 10
   mV, because the idle amplifier of the push-pull follower slewed from its rail before it took
   over. vref is now driven by a pair of source followers that both conduct at idle, at about
   eight times the current of a replica pair, and a single-stage loop sets the stack's common
   mode from the replica. The bias bench now loads vref through two real loop_filter instances.
   The worst error is 2.9 mV (slow, from 0 V).

The replica loop read the wrong node
   vref sat 5.7 mV above the replica because the loop read the midpoint of a diode stack whose
   drains sit 0.2 to 0.3 V below the followers'. The loop now reads a replica follower pair
   with the followers' drain voltages, and vref tracks it within 1 mV.

The replica's sink moved with temperature
   The replica was 19 mV low to 10 mV high across temperature, because its lv NMOS sink was
   mirrored from a diode at another drain voltage, and in weak inversion that device moves about
   5% per 100 mV of drain voltage. An hv NMOS self-cascode sink leaves 1.5 to 3.7 mV.

The followers' gate charge kicked the loop
   With 1 µm followers the preset from 1.2 V read 9.5 mV, because the output's gate charge kicked
   the loop's node by 155 mV and vref undershot when the kick reversed. Followers of 0.25 µm and a
   smaller input pair cut the kick to 45 mV.

An lv gate saw 1.30 V when disabled
   Pulling the followers' gate node to vdd at disable coupled the midpoint to 1.30 V at slow and
   -40 °C. The node is now tied to vref when disabled.

Crystal oscillator
------------------

The first amplifier gave 117 Ohm
   0.2 mA in a 40u/120u inverter with a degenerated source. Wider devices, a 40 pF bypass on the
   source node and 0.52 mA at slow and 125 °C gave 175 Ohm or more at every corner.

The regulator held too large a swing
   The detector gave only 0.6 of the swing as crest less mean, and the pair leaked at full steer,
   so xin reached 0.46 V and 82 µW. A 0.1 V offset and wider followers fixed it.

The bias point drifted for 10 µs
   A 1 MOhm feedback pair against 10 pF pins. The feedback is now near 100 kOhm.

The start-up run stalls near full swing
   make xo-startup starts the crystal at 30% of its swing and stops with "timestep too small"
   at xosc.enb once the motional current passes about 1.3 to 1.5 mA (32.97 µs from 30%, 13.2 µs
   from 65%), at 50 steps a cycle and with looser tolerances alike. Very tight tolerances stall
   at t = 0 in an ESD diode instead. At 100 steps a cycle a start from 65% ran 25 µs without a
   stall, at about 19 s of CPU a simulated µs. The cause was not found. The noise-level run
   (make xo-startup-noise) grows at 31.7 /ms, which agrees with the 31.4 µs e-fold that -R
   gives at the typical board, and the time from 1 nA to 30% swing is computed from it.

Closing the loop
----------------

The loop was first closed with every block behavioural, then the blocks were swapped for
transistors one group at a time. The behavioural stand-ins are in
``benches/behavioural/blocks.spice``.

The re-sized band table moved loop_whole's start
   After the band capacitors were sized for binary steps, band 25 ran 0.7% fast during the
   preset instead of slow, and the fixed crystal phase put the feedback only 191 ps late at
   enable. The transistor loop locked (32.6 ps), but the model's difference over the run read
   53.7% of that small start against the 20% row (clean-clone CI run of 7de3788). Short runs
   to 120 ns gave about 85 ps of start per degree of crystal phase. The phase is now -86
   degrees, which puts the feedback 786 ps early, so the pump starts downward and the phase
   and frequency errors do not add. The model then agrees within 13.1% (make loop-whole,
   typical, extracted ring, outside CI).

The rebuilt buffers slowed loop_whole's settling
   With the rebuilt CK buffers on the ring, band 24 at the preset's 0.6 V runs at 1.5861 GHz
   against 1.5902 GHz with the previous buffers, 0.87% under the 1.6 GHz that the loop locks
   to instead of 0.61%. loop_whole starts with the reference 1.9 ns ahead of the feedback, so
   the pump first drives up, and the larger frequency error adds to the phase error for
   longer: in the clean-clone CI run of 22d96d1 the error fell under 100 ps 0.508 µs after
   enable (0.348 µs in the run of bbbea1a), the model from the same start took 0.500 µs
   (0.320 µs) and agreed within 7.22%, and the error was still falling through the 20-cycle
   hold, from 71.04 to 39.2 ps, so lock_typical reads 71.04 ps against 28.71 ps. The row is
   met. Neither the bench's start nor its 1.0 µs stop was changed for it; a later stop would
   read the loop's own offset (row model-lock-offset) at about a fifth more CPU.

Pump follower offset left as drawn
   The pump's dummy follower reads up to 28 mV low at 0.85 V at slow. That mismatches the up and
   down charge by about 4.5 fC a cycle, so the loop settles with a static phase offset near 80 ps.
   The reference spur that it drives reads −58.4 dBc in the loop bench (clean-clone CI run of
   30b0bc8, extracted ring), 23 dB under the −35 dBc row, so the follower was not changed. It
   would be trimmed if the spur came within 6 dB of its row.

All stand-ins
   With every block behavioural the loop locked, with 18 ps of phase error left from the
   event-driven bridges' time quantisation.

PFD, pump and filter on transistors
   The loop locked slowly, because the behavioural divider ignores rst, so the starting phase
   error could not be set and came out at -3.6 ns with a cycle slip. The run took 866 s of CPU
   for 1.5 µs, most of it in the event-driven parts' breakpoints.

CMOS divider on transistors
   This run used a placeholder crystal that left xin and xout without a DC path, so the matrix
   was singular and the result was void. From then on every run used the real fixture.

Ring, vtoi, dividers and buffers on transistors
   The HBT self-heating, .ic and tolerance failures of the Simulator section all came up here.

The band found without the wire loads was wrong
   The band search first ran on a deck of ring, vtoi, bias and their loads, and chose band 17
   for 1.616 GHz. In the whole deck the same band ran at 1.43 GHz, because the estimated wire
   loads of the top level (15 fF on each ring output) and the second divider were missing. The
   whole-loop bench now searches the band on the whole deck with the loop open, which picks
   band 20 (1.583 GHz at 0.6 V, 674 MHz/V).

Bias and level shifters on transistors
   The operating point no longer converged. Two causes were found. The Q-side dummy divider had
   its tails off to save 2 mW, so its inner nodes floated, and a .nodeset there stopped Newton
   from converging. The dummy now runs from its own constant-gm output (ib_div3), which also makes
   it the identical load that the quadrature of the ring needs. Even so, gmin and source stepping
   failed on the whole circuit with the bias block in it, although each block converged alone.
   The whole-loop bench therefore builds the starting point in three steps: the deck with a bias
   stand-in and the .ic nodes held by sources, the bias block alone, then the transistor deck
   started from both. Its solution is given to the transient as a .nodeset on every node, and the
   transistor operating point then converges in about 5 s.

Every block on transistors
   With the crystal and xtal_osc in place, a 1 ps start step of the motional branch stalled the
   first time points at the default reltol, so the loop deck takes a 20 ps step. The whole
   loop then locked: 29.6 ps of largest phase error over the last 20 reference cycles, 16.3 mW,
   settled in 0.53 µs from a 485 ps phase error and Vctrl 20 mV high, in 3324 s of CPU
   (make loop-whole, schematic, recorded outside CI).

The whole loop in sign-off
   The first whole-loop bench ran a band search and an alignment run on the whole deck before
   the loop run, which added about 1000 s, and started vctrl and the filter from .ic lines.
   It now states the band, starts from the IP's own preset (preset high at the operating
   point, released with the PFD enable after two reference cycles) and sets the phase error
   at enable through the crystal's initial motional current. The first run of this kind
   started with the feedback edge 1.16 ns early. The pump then drove vctrl down while the
   preset band was already 1.2% slow, the error swung to +980 ps and took 1.05 µs to fall
   under 100 ps, so the 1.16 µs run ended at 273 ps (signoff sim, typical, schematic). The
   crystal's phase now puts the feedback edge 1.05 ns late, so the pump starts upward. The
   error then stayed near 600 ps for 300 ns while C charged and fell under 100 ps 1.01 µs
   after enable, so a stop that left 0.9 µs for settling ended at 121 ps. With 1.2 µs of
   settling before the 20-cycle hold the run ends at 59.7 ps, in 2626 s of CPU for 166,040
   time points (signoff sim, typical, schematic). The loop is slower than the plan's second-order
   loop predicts, which is listed as loop-speed in signoff/pending.
   The model bench, started from this run's own state (1 ns error with the feedback late and
   the ring 1.2% slow), settles in 0.82 µs. The slow settling is the combined phase and
   frequency start, not a slower loop, so loop-speed was taken off the list.
   On the re-centred ring the preset band is 25 (make loop-whole, typical, schematic): the
   ring ran at 1.5866 GHz during the preset against 1.5864 GHz in the band table, the phase
   error at enable was 870 ps with the feedback late, the error fell under 100 ps 0.95 µs
   after enable, and the run ended at 54.7 ps and 16.28 mW, in 4169 s of CPU for 166,037
   points and 620,026 iterations, beside a CI run on the same machine.

Oscillator bench on real loads
------------------------------

The vco bench named the wrong band
   Loaded with three generic differential pairs and an ideal current, the ring's band 20 ran at
   1.406 GHz at 0.6 V against 1.581 GHz in the whole deck. The bench now loads the ring with both
   dividers, the div4 buffer, the four CK buffers with 100 fF each and the top level's wire
   estimates, and takes every tail current from bias. Band 20 now reads 1.583 GHz.

The whole deck found no operating point at slow and fast
   With bias and the real loads, both gmin and source stepping failed at slow (band 0) and fast
   (band 6). The bench solves band 16 once a corner in stages (bias as a stand-in, bias alone,
   then the whole deck) and uses that solution as a .nodeset for every other run.

Steps over 10 ps stall the loaded ring
   At 15 and 21.5 ps the loaded ring stopped with "timestep too small", so every run keeps its
   step under 10 ps.

One band stalled at 10 ps after the re-centring
   Cause: at fast, band 15 at 0.85 V stopped with "timestep too small" in the ring's first
   HBT 137 ps into its run, which failed the vco bench and, through the same sweep, the model
   and loop benches at fast (clean-clone CI run of the re-centred ring). The same deck ran to
   its end at 9, 8 and 5 ps. Fix: a band whose run stalls on its time step runs again at
   8 ps and then at 5 ps; any other failure, or a stall at 5 ps, still fails the bench.

A stepped control settles slowly
   A vctrl step inside one transient took about 7 ns to settle, because the tail mirror gates are
   slow. Each control level gets its own operating point and transient.

The divider sweep never failed
   The first divider divides far above the ring's range (23 GHz at typical), so a sweep to 8 GHz
   ended at its ceiling. It now climbs in 0.25 GHz steps to 40 GHz, and a sweep that finds no
   failure fails the bench.

The shortened run read a +3% glitch at fast
   Cause: with one skipped cycle instead of two, the kick left a rising crossing or two within
   a few ps of zero at fast, so the skipped cycle ended on a false edge and one level read 3%
   high. Fix: the skipped cycles are counted on edges with a 50 mV hysteresis. With one skipped
   and four measured cycles, bands 0, 8, 16, 24 and 31 moved by at most 0.088% against two
   skipped and six measured, at any level (fast, band 31 at vdd, runs by hand).

The direct operating point cost as much as the stepping
   At slow, every run's direct solve failed after 100 iterations that cost as much as the
   source stepping that then found the point. Where the starting band's direct solve fails,
   the sweep's runs set .options noopiter and go straight to source stepping; where it
   succeeds, they keep it. The enable run (measure_enable) has no such fallback. The
   self-heating run (make ring-selfheat) now takes the same option and was not run again.

The frequency at high bands depends on the step by 0.3 to 0.5%
   At fast, band 24 at vdd reads 2.3197 GHz at a 10 ps step and 2.3129 GHz at 7.5 ps. This is
   inside the range rows' margin and is left open; the bench keeps its step under 10 ps and
   at 50 points a cycle.
No operating point at 125 °C
   The vco deck found no operating point at typical process and 125 °C, and the ring bench none
   at fast, 125 °C and the low supply, not even from their own solution as a nodeset. A deck
   above 60 °C now starts from the 27 °C solution swept up in temperature by a dc sweep in 7 °C
   steps, whose last point is given as .ic, and then solves its operating point with gmin
   stepping. The ring bench on the extraction (python3 benches/crossings.py --benches ring,
   commit aee0c6e) now runs at fast, 125 °C and 2.375 V (band 0 at 0.35 V 0.914 GHz, band 31
   at 0.85 V 2.806 GHz) and at slow and −40 °C (0.592 and 2.071 GHz).

   Sweeping every deck above 60 °C was more than the slow corner needed. There every level ran
   alone from its own swept point, and the vco bench took 4066 s of CPU, most of it in
   operating points. The staged solve finds the point at slow and 125 °C directly, so a hot
   deck is now solved at its own temperature first and swept from 27 °C only where that fails.
   The vco bench at slow (extracted ring) then took 1934 s of CPU and 9.4 minutes of wall,
   with every figure equal to the swept run's to four digits (fmin 0.6087 GHz, fmax 1.894 GHz,
   overlap 11.54%, band 29 for 1.6 GHz).

A start-up glitch was counted as a ring cycle
   The vco bench skips two rising crossings from t = 0 before it measures. When the start-up
   kick left two crossings 10 ps apart, the window took in the start-up cycle, and band 0 at
   0.6 V read 0.7947 GHz instead of 0.7809 GHz and band 31 at 0.85 V 2.4549 GHz instead of
   2.4273 GHz on identical settled waveforms (schematic, typical). A crossing within half the
   median period of the one before is now dropped before the skip.

Drawn ring
----------

The extracted ring ran 17% slow at the top band
   The first drawing of ring_vco (layout/ring_vco.py, DRC and LVS clean) was extracted and run
   on the ring bench of signoff/ring_vco.toml with the schematic's capacitors. At typical band
   31 fell from 2.133 to 1.766 GHz at 0.6 V, band 25 from 1.584 to 1.388 GHz and band 0 from
   0.756 to 0.731 GHz, so 1.6 GHz at slow was left to band 31 alone. The extraction adds about
   10 fF of wiring on each output and about 11 fF more through the switched capacitors' bottom
   plates, which count most when every switch is off. Fix: the fixed capacitor was cut from
   57 to 37 fF (6.1 to 4.91 µm) and the band unit raised from 5.9 to 6.33 fF, in six attempts
   on the extraction at typical. Band 31 now reads 2.147 GHz, band 25 1.588 GHz and band 0
   0.754 GHz at 0.6 V, within 0.7% of the schematic's plan, and the gain of band 25 is
   685 MHz/V against 664 MHz/V before.

The capacitor's top plate moved off its MIM between 4.92 and 5.00 µm
   The cap_cmim PCell places its TopMetal1 plate on its own via grid, so for a side of 4.92 to
   5.00 µm the plate's edge lies up to 0.06 µm outside the MIM, and the bus over the plates
   left a notch that failed TM1.b. The fixed capacitor is drawn at 4.91 µm, which is clean.

Magic's netlist splits every finger and drops selft
   Magic writes each MOS finger as its own device (290 hv nmos in place of 40) and the HBTs
   without selft=0, which brings back the self-heating that stalls the loop transients. The
   benches simulate build/extracted/own/ring_vco.spice instead, which layout/extracted.py
   writes from Magic's netlist with parallel fingers merged (their junction areas summed on
   the right nodes) and selft=0 on each HBT, and which keeps every capacitor. A scratch run
   with selft=0 put back moved the ring's highest frequency by under 0.1%.

The clocks deck found no operating point at 125 °C
   Source stepping failed on the clocks deck at slow and 125 °C, with or without gmin stepping,
   first at the ring's xq1, and guesses on the dividers' inner nodes alone did not help at
   typical. The deck carries a .nodeset on every inner node, rounded from the deck's own
   operating point at typical, with nodes above 1.25 V written against {vddh} so that they
   follow the corner. Typical then converges at once and slow by source stepping, but fast
   still converges only through ngspice's transient fallback, which signoff notes. The guesses
   must be taken again from an op run when a block's bias moves.

The band steps are uneven on the extraction
   With the capacitors re-sized on the extraction, the step between adjacent bands at 0.6 V
   reached 6.8% at typical (band 27 to 28) and 7.1% at fast, against the plan's 6.5%, while the
   calibration row still holds. Each switched capacitor's bottom plate carries its own wiring
   (8.8, 5.7, 4.2, 3.4 and 3.1 fF for bits 4 to 0), which is far from binary, so a switch that
   is off still leaves more of a small capacitor on the output than of a large one. Fix: each bit's
   switched capacitance (on minus off, with its bottom-plate wiring and switch) was measured on
   the extraction by an ac probe of i_p, and the sides were set from it (7.81, 5.55, 3.97, 2.83
   and 2.10 um for bits 4 to 0, switching 80.4, 40.2, 20.1, 9.7 and 4.8 fF). Bits 0 and 1 sit a
   little under binary, because adjacent bottom plates couple by about 0.58 fF and bit 0
   switches 0.6 fF more while bit 1 is out, which would otherwise set the top step (exactly
   binary sides gave 6.54% at fast from band 30 to 31). A scan at 0.6 V then gave at most
   5.80% at typical and 6.18% at fast, and the vco bench over the whole control window gives
   5.77% at typical, 5.30% at slow and 6.08% at fast (clean-clone CI run of 7de3788). The span lost about 7% at its slow end (band 0 at
   0.79 GHz at typical) and band 31 did not move. A wider gap between the plates cut the
   coupling to 0.38 fF but moved every bit and was not kept.

The noise estimate read the extraction's tail devices as ring devices
   Cause: the extracted ring names its devices in upper case (X21), ngspice reports them in
   lower case, and the jitter estimate picks the tail chain's devices by name, so on the first
   run of the extraction their flicker noise was weighted by the impulse sensitivity in place of
   the tail's frequency gain, and the estimate at typical fell from 35.2 to 21.1 ps. The
   estimate's netlist reader also stopped on the extraction's wiring capacitors. Fix: the tail
   chain's names are compared in lower case, and the reader takes capacitors and resistors and
   keeps node 0.

Quadrature misses under mismatch
   The clocks deck on the extracted ring gives 0.68 deg of quadrature error at typical without
   mismatch, and 1.5 to 10.7 deg over 20 mismatch samples, 15 of them over 4 deg (signoff sim
   at typical). The four cml_to_cmos delays scatter by 5.3 ps sigma, about 4.3 deg between
   adjacent outputs at 1.59 GHz, and the ring's own I-to-Q lag moves by up to 10.1 deg. This is
   the first of three attempts (single-ended buffers, untrimmed). The second is the
   differential input stage: the clocks deck gives 0.54 deg nominal and 0.62 to 11.17 deg over
   the 20 samples, 10 of them over 4 deg (clean-clone CI run of 7de3788). The collector that feeds the chain is slew limited by
   its 35 uA tail, so each buffer's delay follows its own tail current and the amplitude of the
   ring output that it reads, and the four delays spread by 8.0 ps sigma in the deck against
   3.0 ps for one buffer in its own bench. More tail current within the buffer's power and
   larger ring devices for matching are the next.

The tail filter capacitor broke the MIM area rule
   The split tails' gate filter was one 20 pF cap_cmim of 115 µm by 115 µm, 13,225 µm²
   against the 5,625 µm² that the PDK allows one MIM, so the tail section could not be
   drawn. Fix: six thick-oxide NMOS gate capacitors of 2.4 pF under three 29 µm by 44 µm
   MIMs of 1.9 pF, 20 pF in about 100 µm by 50 µm, with the 16 kHz pole kept. At slow and
   −40 °C the tail error at the first search window rose from 2.00 to 2.19% on the
   schematic (2.01% extracted), because the gate capacitance does not follow the MIM's
   corner. The tail noise at 1 MHz is unchanged at 48.7 nV/√Hz.

The 8 µm loads broke the implant spacing at their drops
   The revised core's 8 µm by 10.08 µm loads were centred on their output drops, 8.4 µm
   apart, so a stage's two loads overlapped in pSD and EXTBlock and their salicide blocks
   were 0.36 µm apart (pSD.b, EXTB.b, Sal.b). Fix: each load is set outwards from its drop
   until the bodies are 1.0 µm apart, and the drop's via stack still lands on the contact bar.

The split latch emitter straps failed via enclosure
   The straps stopped at the outer instance's centre, which left one via of each outer
   emitter outside Metal3 (M3.c1), and at 0.26 µm wide they enclosed the column vias by
   0.035 µm (V3.c1). Fix: straps 0.3 µm wide, carried 0.5 µm past the outer instance.

The PMOS well taps were too close to the well and oxide edges
   The taps under the steering copy and the band inverter PMOS were 0.4 µm inside NWell
   and 0.25 µm inside ThickGateOx (NW.e1, TGO.a). Fix: 2.2 µm of room under each PMOS for
   its tap.

The redrawn ring ran 20% slow at the top band
   On the first extraction of the redrawn ring, band 31 ran at 1.759 GHz at 0.6 V at
   typical against 2.213 GHz on the schematic, and band 0 at 0.7415 against 0.7948 GHz.
   The layout adds 47 to 53 fF to each output (20 fF to ground and 9.4 fF between the
   outputs of a stage) and 33 to 55 fF to each tail node. Fix: the fixed capacitors were
   cut from 92 to 48 fF and the band unit raised from 10.85 to 11.22 fF, from the slope of
   period against capacitance between two extractions. Band 31 now runs at 2.180 GHz and
   band 0 at 0.792 GHz at 0.6 V at typical, and the largest step is 5.67% (vco bench,
   typical, extraction of afe08ce).

The level network loaded i_n more than i_p
   With both level resistors of a stage in one row and their output ends to the left, the
   i_n track ran 20 µm further beside the level track, and the extraction gave i_n 5.4 fF
   more than i_p. Fix: the first resistor is drawn reversed so that the output ends meet,
   with the level track between the two output tracks. The difference is now 1.2 fF.

The four-fold gain cell moved the extracted ring up by up to 13%
   The extra HBTs on the tail nodes and the longer tail tracks of their row raised the
   extracted ring at typical from 0.715 to 0.761 GHz at band 0 and from 2.38 to 2.68 GHz at
   band 31, and the band for 1.6 GHz became 22 where loop_whole presets 24. Fix: the fixed
   capacitors went from 48 to 75 fF (7 µm sides), with the band unit kept at 11.22 fF. Band 24
   runs at 1.589 GHz at typical again. The range is 0.716 to 2.315 GHz with steps of at most
   5.35% at typical, 0.608 to 1.894 GHz and 5.17% at slow, and 0.881 to 2.852 GHz and 5.31%
   at fast (vco bench, commit 36de3d3, extracted ring). κ at typical fell from 0.406 to
   0.390 /V.

The latch resistors put a row off the 5 nm grid
   xre3, xre4, xre7 and xre8 were drawn at l=0.732u, and every device after them in the latch
   rows inherited the odd nanometres, so the kit's KLayout deck reported 528 off-grid markers.
   The resistors are now l=0.73u (65 Ω still), and the layout script starts the device after
   each resistor on a 10 nm step. The kit's deck, without density and antenna rules, finds
   nothing.

The far ends of three gate capacitors were out of a substrate tie's reach
   Cause: xcgd, xcge and xcgf, in the band row below the lower bank, are thick-oxide NMOS
   capacitors with 20 µm fingers, and each was tied to the substrate only along its source
   bar. The far 0.7 µm of each, under its gate bar, lay up to 20.7 µm from that tie, against
   LU.b's 20 µm for any portion of N+Activ in PWell. The kit's KLayout deck keeps an N+Activ
   shape whole when it touches the grown tie region, so its LU.b, and the sign-off's DRC that
   runs it, found nothing. Fix: a contacted pSD tie runs under the row beyond its channel
   (0.5 µm past the last track, 0.4 µm high) and is joined to the channel's vss track by a
   Metal2 stub at each capacitor's source pin; it adds 0.78 µm to the cell's height.
   layout/latchup.py judges every part of N+Activ in PWell against the tie region grown in the
   deck's own 0.5 µm octagon steps, and
   tests/test_latchup.py runs it on the built ring (before the fix: the three parts centred at
   x = −64.29, −32.03 and 0.23 µm, y = −131.85 µm; after it: none of 102 N+Activ shapes).

Parts of one bench read a half-written .spiceinit
   With the vco bench's bands in four processes in one folder, every run copied .spiceinit
   into the folder, and one part read it half written: band 30 failed with "Unknown model
   type psp103va" and no simulation ran (vco bench, typical, commit 36de3d3). The file is now
   copied under a name of its own and renamed over .spiceinit, so a reader sees the whole
   file.

Control logic
-------------

The reference-loss compare missed setup at the divider's rate
   In the OpenROAD flow the div4_clk domain (700 MHz at the top of the band search) missed
   setup at the slow Liberty corner by 0.17 ns, because ref_monitor compared count + 1 with the
   limit. The limit now holds half_n - 1 (reset value 9) and the compare is count == limit,
   which trips at the same count for every modulus from 5 to 8. The logic bench gave 0
   failures in 18 cases after the change.

The flow's corner report read a vertex's slack
   The first corner report printed -1.357 ns of setup and 10.79 ns of hold at slow, taken from
   a vertex rather than from the path ends. It now takes the worst slack over the path ends of
   each corner, which a separate OpenSTA run confirmed (+0.144 ns setup, +0.253 ns hold at
   slow).

The search waited for the lock windows' delay
   The search took its windows from the same two-cycle-late result that guards the lock windows
   against a loss of reference, so the four searches took 36.5 µs and cold lock 39.4 µs. It now
   takes each window's own close (35.5 µs and 38.5 µs on the model).

Early bus writes were lost
   A rate written in the first cycle after reset was dropped while the reset synchroniser still
   held the registers, so cold starts at rates 1 to 3 locked at rate 0. The first access must
   come three cycles after reset.

The bench's crossing flop missed a same-step change
   An input that changed in the same time step as the sampling edge passed straight through,
   because its change time was stamped by a process that had not run yet. The flop now looks for
   an unstamped change at its edge.

The real band table breaks two cases
   On the model's typical corner the logic bench misses two cases. With the ring 35% slow, band
   31 still reaches the 1.6 GHz rate, so calibration succeeds and cal_fail never rises. With the
   table 1.25 fast, band 0 (near 0.90 GHz at 0.6 V) can't bring rate 0 within 4 counts, so
   cal_fail rises. Both stayed in as listed misses, and logic_bench stayed open until the fix
   in the next entry.

The band span sat 15 to 18% above the plan's
   Cause: on its real loads the ring ran band 0 at 0.930 GHz and band 31 at 2.558 GHz at
   0.6 V (typical), against the plan's 0.78 to 2.2 GHz. The two cases above test exactly that
   span: a ring 35% slow must fall short of 1.6 GHz by over 4 counts (band 31 under 2.31 GHz),
   and a table 1.25 fast must still reach 64 counts at rate 0 within 3 (band 0 under
   0.84 GHz). Fix: the fixed cap_cmim on each ring node went from 41 to 57 fF and the band unit
   from 5.0 to 5.9 fF, the same binary weights and switch widths. Bands 0, 24 to 26 and 31,
   measured with the vco bench's sweep at typical (schematic, real loads): band 0 at
   0.756 GHz, band 31 at 2.131 GHz, band 25 at 1.584 GHz and kappa 0.42 /V. The fixed cap was
   set so that one band sits 1% under 1.6 GHz, as band 20 did before, so that loop_whole keeps
   its start (preset band 1% slow, phase error with the feedback late): its preset band is
   now 25. Band 0 at fast moved from 1.047 to about 0.86 GHz at 0.6 V (bands 0 and 31 at fast
   and slow from the same sweep), which also clears the fast corner's margin at rate 0.
   With the stated case regenerated from this table (python3 benches/model.py --write-case),
   the logic bench ran its 18 cases with no failed check (python3 benches/logic.py, 159 s of
   CPU): the ring 35% slow sets cal_fail at rate 3 (band 31 counts about 55), and the table
   1.25 fast calibrates rate 0 on band 3.

Model and loop bench
--------------------

The model package was hidden by the model bench
   benches/ stands first on the path, so benches/model.py hid the model package. Scripts import
   the package with the project's root first.

The crystal's phase does not shift the reference in time
   The ten-cycle run first set its starting offset through the crystal's phase, and started
   1.67 ns from the feedback instead of 50 ps. The xtal_osc output's delay drifts by 1.3 ns over
   its first 400 ns while its coupling, pin bias and peak detector settle. The ten-cycle run now
   warms the crystal path for 1 µs and restarts the whole deck from its saved state. The same
   drift is why the model differs from loop_whole by 42% of the step over its first 460 ns
   (model_agreement, attempt 1).

The model's ideal reference missed the crystal path's drift
   Cause: the model's reference ticks at exactly 20 ns, while the run's reference edges move
   by about 1.3 ns over the first 400 ns after the stated start as the crystal path settles,
   and the loop follows them. Model and run then see different inputs, and the difference
   reads as a loop error. Fix (attempt 2): the reference is an input of the model, so
   step_response takes the run's measured rising reference edges from the first pair on, and
   loop_whole passes them. On the waveforms of the make loop-whole run at typical with the
   re-centred ring (band 25, 870 ps start, schematic), the same comparison gives 45.0% with
   the ideal reference and 4.1% with the run's edges; the largest difference moved from
   101 ns (run 352 ps, model 743 ps) to 40 ns after enable. The loop bench at the other
   corners drives its settling run from an ideal pulse source, so its comparison is
   unchanged.

The first feedback edge after reset is short
   cmos_div gives a rising edge on the first div4_clk edge after reset (0.16 ns at typical,
   2.1 ns at slow) and the next one a whole count later. The alignment now aims at the second
   edge after reset.

Controls through 100 Ohm stalled the first time point
   At slow, en and preset fed through 100 Ohm stopped the warm-up and the settling run at 0.1 ps
   steps. Static controls in the loop bench come straight from their sources.

The settling run found no operating point at fast
   In CI the settling run at fast stopped at its first time point on the bias block's enable
   node, on the corner that the model bench fitted there. It now starts from an operating point
   solved in stages, as the whole deck does, and settles to 30.7 ps with the model 14.7% off
   (settling run alone at fast, schematic).

The stop time was written with six digits
   The slow ten-cycle run finished and its file was then refused, because the stop written with
   six digits fell short of the one the script asked for. Stops are written with nine digits.

The loop bench repeated the model bench's searches
   The loop bench re-ran the four band searches, the relock scenarios and the divider sweep,
   650 to 1525 s of CPU a corner that none of its rows read. It now measures the rate-3 band
   search and that band's table, with the divider checked at 2.8 GHz, and the pump, PFD,
   filter and counter; the other searches and scenarios stay in the model bench.

Gmin stepping failed on the whole deck
   The ten-cycle run's transient spent its first time point in gmin stepping, which fails on
   the whole transistor deck before source stepping finds the point. The transient sets
   option gminsteps=0 in its control block, and the staged operating point before it keeps
   gmin stepping for its first deck.

loop_whole's stop is sized from the model
   A 1.66 us stop left 1.2 us for a loop that settles in 0.39 us, for 166,037 points. The stop
   is 1.0 us, which leaves 0.54 us of settling, 1.17 times the model's 0.461 us for the
   bench's start and 1.38 times the loop's 0.390 us (make loop-whole at typical, extracted
   ring). That run gave 100,037 points, 1787 s of CPU, lock 31.95 ps, 17.140 mW and a model
   error of 13.14%, against 34.1 ps, 17.15 mW and 13.1% at the longer stop. If the loop has
   not settled by the hold, lock_typical fails.

The fit ran the PFD bench's whole sweep at two cycles an offset
   The model and loop benches take reset_ps and deadzone_ps from the PFD bench's sweep, 160 s
   of the fit at slow, and its counter delay from seven output periods of each modulus, 80 s
   beside it. Every PFD cycle ends in a reset, so one cycle an offset stands for itself: at
   slow, reset 243.9 ps both ways and dead zone 2.187 against 2.113 ps, for 67 against 132 s.
   The counter's mean delay over two periods came to 308.35 ps against 308.4 ps over seven,
   for 35 against about 85 s. Both benches now run so.

The settling run's 20 ps step
   The loop bench's settling run holds no transistor ring, yet stepped at 20 ps for 2.6 us at
   slow (133,104 points, 438 s), the longest part of the bench. The fitted ring's feedback
   edge lasts about 30 ps, and the deck's truncation-error control follows it at a 40 ps
   step: every phase error came within 5.3 ps of the 20 ps run and the last 20 cycles' error
   read 57.79 against 57.19 ps, for 68,273 points and 232 s.

Half of each oscillator level is its operating point
   At slow every level of a vco run starts from its own operating point, which the direct
   solve misses and source stepping finds in about 413 iterations: 5.8 s of a 13.5 s level
   on band 5 (deck of the vco bench run by hand). Tried and dropped: the direct solve from a
   nodeset of that level's own solution (564 iterations, as it still fell back to source
   stepping), gmin stepping (3259 iterations), fixed source steps of 5 and 10 (no solution),
   and a transient operating point in place of source stepping (time step too small). The
   operating point is left as it is, which is why the vco bench at slow stays above the
   24-minute budget (see the README's CI section).

CPU time moves with the machine's load
   The same decks took more CPU time in CI than alone, and more in one CI run than in
   another: loop_whole took 1787 s of CPU for 100,037 points alone, 2604 s in the
   clean-clone CI run of 5b5cc9f, 3100 s in that of 7e04c2b and 2388 s in that of c6c62bc,
   the same points each time. The whole of CI took 394.5 minutes of CPU in the run of
   7e04c2b and 314.8 in that of c6c62bc a few hours later, on nearly the same benches. It is
   not the benches crowding each other: eight copies of a 10 ns run of the whole transistor
   deck at once took 23 to 29 s of CPU each, against 30 s for one alone at the same hour.
   A bench's minutes are set at about twice its wall time inside CI, not alone.

The ring bench ran out its minutes in CI
   signoff/ring_vco.toml gave the ring bench 5 minutes from its 106 s alone at slow. Beside
   the other configuration's benches in the CI run of 5b5cc9f it had not finished at slow
   after 5 minutes and failed by its time-out, with typical at about 3 and fast at about 4
   minutes. Its minutes are 12.

The logic bench ran out its minutes in CI
   In the clean-clone CI run of 7e04c2b the logic bench had not finished after its 4 minutes
   (patience 3 did not apply to it), where it takes about 2 minutes with the machine quiet,
   so logic_bench and logic_cases gave no value and that sign-off failed. Its minutes are 8;
   it took 171 s of wall in the run of c6c62bc.

The faults stage is two model runs long
   signoff re-runs the filter fault's model bench at the three corners two at a time, so the
   faults stage takes two model runs back to back: 828 s in the clean-clone CI run of
   c6c62bc, where the model runs took 6.2 minutes of wall at typical and 7.6 at slow and at
   fast, typical and slow side by side and fast after typical. The stage meets its 13
   minutes only if a model run takes under about 6.5 minutes; the noise estimate took 201
   to 284 s of CPU of each, most of it one impulse-sensitivity run.

The crystal bench's second guess
   The steady motional current's secant search starts at 1.8 mA and then tries 0.8 times that,
   although the answer lay between 1.98 and 2.11 mA at every corner of the CI run of 7e04c2b,
   so one run a corner goes the wrong way. A second guess of 1.1 times was tried: typical
   found 2.029 mA in three runs instead of four, but at fast the run from 1.98 mA stopped on
   its time step at 2.63 us (node xosc.oeb). The search keeps 0.8 times.
loop_whole ran to a fixed stop
   loop_whole ran 1.66 µs at 10 ps steps whatever its start, 2786 s of CPU at typical, and set
   the length of the whole CI run. A first part of the run now measures the state at the first
   reference edge after enable, the model is started from it, and the run stops after the
   model's settling under 100 ps stretched by a quarter, plus the 20-cycle hold. On the
   extracted first ring at typical the run stopped at 1.219 µs after 121,978 time points and
   2157 s of CPU, with lock 33.61 ps, 17.14 mW and the model 13.1% off.

The filter fault ran the whole model bench
   The planted filter fault was judged by the peaking row of the model bench, so every fault
   run fitted every block, searched the bands and estimated the noise again at three corners
   (3989 s of CPU in one CI run). A linear bench at the preset state now takes the fault
   (own row preset_peaking): 1.32 dB at typical, 7.07 dB with the fault. It measures the pump,
   the filter and the preset band at every level, with the band beside the other two.

The loop bench repeated the band searches
   The loop bench ran the model's band search for every rate, though its settling run uses N =
   32 alone. It now runs that one search.

The settling run's ring left the model's band table between its points
   In the CI run of 12ea197 model_agreement_corners read 42.34% at slow. The settling run's
   ring followed a polynomial through the band's five table points, and the model follows
   the table in straight pieces. On the redrawn ring the tuning curve bends more between
   0.35 and 0.6 V, and at slow the two differed by up to 1.6% there (band 29): 0.18% over
   300 ns of acquisition is 0.5 ns of phase. Given the run's own curve, the model agreed
   within 12.1%. The comparison is of the loop (PFD, pump, filter and divider timing), so
   the settling run's ring now follows the table in the same straight pieces; the loop
   bench's settling run at slow then gave 12.08% (band 29, start 982 ps, settled at
   1.12 µs, 55.4 ps over the hold). What the table misses between its points is the
   table's, and model_agreement on the whole transistor loop at typical still sees it.

The whole loop stopped before its error was under 100 ps
   lock_typical read 109.4 ps in the CI run of 12ea197, and the same in make loop-whole at
   typical (extracted ring, 0.73 ns start): the model settled under 100 ps 0.60 µs after
   the first edge and the run stayed under it only from 0.83 µs after enable, 5.84% of the
   start apart. The transistor pump and PFD leave the feedback about 50 ps late and the
   model does not (model-lock-offset), so the run's error crosses 100 ps where the model's
   crosses 50 ps. Attempt 1: the stop took the model's settling to 45 ps (100 ps less a
   55 ps offset), and the crystal's phase moved from −86 to −76.2 degrees for a 1.6 ns late
   start, which in the model charges vctrl toward its lock value sooner (0.48 µs to 45 ps
   against 0.82 µs from 0.73 ns). The run (make loop-whole, typical, extracted ring, stop
   1.0685 µs, 2803 s of CPU) gave 138.7 ps: vctrl overshot to 0.622 V and fell back to
   0.613 V, and the tail as vctrl made up the preset band's 0.6% rose to 181 ps and stayed
   under 100 ps only 0.79 µs after the first edge, 1.65 times the model's settling. The
   margin on the model's settling is now 1.75, which puts the hold 0.84 µs after the first
   edge, where that run's error was 83 ps and falling; the stop grows to about 1.31 µs.

The whole loop's reference drifted while the loop settled
   A 1.31 µs stop made loop_whole alone about an hour of CI, so the stop went back to 1.0 µs
   (0.54 µs of settling before the hold). From the crystal's stated phase the run then read
   139.5 ps from a 1.98 ns start and 116.8 ps from 2.50 ns (make loop-whole, typical,
   extracted ring, −72 and −66 degrees). In both, the error fell to 20 to 100 ps within ten
   cycles and rose again to 120 to 150 ps. The reference edges drifted 1.95 ns later over the
   first 0.6 µs, as the amplifier's bias and detector settled, and the loop followed them. The
   model given the run's own reference edges settled in 0.60 to 0.70 µs, and given an ideal
   reference in 0.32 µs. Fix: the crystal path starts from the loop bench's 1 µs warm-up,
   restarted so that the first reference edge after enable leads the first feedback edge by
   1.9 ns, where the model settles fastest. The run then started at 1891 ps, stayed under
   100 ps from 0.348 µs after enable, and read 28.72 ps over the hold, 22.106 mW and 6.83%
   against the model, whose own settling was 0.320 µs (2594 s of CPU and 100,037 points).

The lock plot called an extracted run a schematic one
   doc/lock_plot.py looked for a marker line that layout/extracted.py never wrote, and its test
   wrote the plot's own constant, so the committed plot of an extracted run said "schematic
   ring". The marker is now the extraction writer's header, tested on the writer's output, and
   both plots name their run by bench, corner and commit.

Runs inside signoff were labelled schematic
   signoff writes each cell without its comments and under a header of its own ("ring_vco,
   extracted by the project"), so the extraction writer's header never reached a bench inside
   `signoff run`, and every run of the clean-clone CI run of 7de354d labelled its ring
   schematic. The label now also takes signoff's header, and the vco bench writes one, so the
   tuning curves name their run too. The labels of that run's folders were written again from
   their own cells.spice with the corrected reader before its plots were drawn.

The ten cycles solved the alignment run's operating point again
   The alignment run and the ten-cycle run hold the same transistor deck, and differ only in
   the reference path's state and vctrl, which their .ic lines hold. Each solved its own
   operating point in stages (guess, bias alone and the whole deck with gmin stepping), 41 s of
   the ten-cycle run at slow. The ten-cycle run now starts from the alignment run's .nodeset
   and its transient still finds its own point by source stepping, as before. With the loop
   bench's ten-cycle part run alone at slow (extracted ring, 840f154, on the corner that the
   loop bench wrote at slow on 31f38b0, with band 29, vctrl 0.5473 V, lock phase 47.44 ps),
   every figure agreed to six digits with and without the change (count_error 0,
   correction_sign 1, spur_dbc -67.0277 dB, start -51.1127 ps, end 44.2379 ps). The part took
   639 s of CPU and 10.7 minutes of wall against 732 s and 12.3 minutes. The same 23,161 points
   of the ten-cycle transient took 403 s against 463 s, which is the machine's load and not the
   change. At typical, where the staged solve takes about 7 s, the part (on the corner that the
   loop bench wrote at typical in the clean-clone CI run of 89af16c, with band 24, vctrl 0.6175
   V and lock phase 42.93 ps) gave every figure to six digits as before (spur_dbc -64.966 dB,
   start -50.6928 ps, end 44.5681 ps) in 616 s of CPU against 625 s.

The transistor deck's direct solve is kept
   At slow the alignment and ten-cycle runs find their operating point by source stepping after
   a direct solve of about 110 iterations that fails. Skipping the direct solve (option
   noopiter) cut those two operating points from 36 and 37 s to 22 and 28 s in the ten-cycle
   part alone at slow (the runs of the note above), and moved its figures by little (spur_dbc
   -67.0251 against -67.0277 dB, start -51.1264 against -51.1127 ps, count_error 0 and
   correction_sign 1 in both). At typical and at fast the direct solve finds the point of both
   runs (clean-clone CI runs of 7e04c2b, c6c62bc, 7de354d and 89af16c), and the option would
   have sent them to source stepping as well, so it was not taken.

A swept ring run stalled at 10 ps at one level after another
   Where a deck above 60 °C finds no operating point of its own (the drift bench's 125 °C table
   at typical and at fast), every level is a run of its own from a point swept up from 27 °C.
   At fast 20 of the 22 such runs stopped on their time step at 10 ps within 6 ns of a 12.7 ns
   run, and each ran again at 8 ps with its operating point solved a second time. At typical
   none stopped. A band's later swept levels now start at the step where an earlier level of it
   ended, and the drift bench's table carries that step from one round of bands to the next. It
   is taken between rounds only, so that a band's runs do not depend on which band beside it
   stalls first. The drift bench at fast (extracted ring, 840f154, run alone) then took 923 s
   of CPU and 9.3 minutes of wall against 1176 s and 11.7 minutes, with vctrl_low_v 0.5679 V
   and vctrl_high_v 0.6100 V in both runs. Of the lock voltages that it prints, only
   cold_to_hot rate 2 moved (0.5751 to 0.5760 V), because band 15 at 0.6 V had run at 10 ps
   before. At typical, where none stalled, the runs are unchanged. Starting every swept run at
   8 ps was tried first and dropped. It took 799 s at fast, but 876 s at typical against 739 s,
   with vctrl_high_v 0.6209 against 0.6200 V.

The direct solve of a swept point always failed
   Each swept ring run holds its nodes with .ic lines from the sweep's last point and finds its
   operating point by gmin stepping after a direct solve of 100 iterations. The direct solve
   failed at every swept level of the drift bench at typical and at fast. On band 1 at 0.35 V
   (fast, 125 °C, 8 ps) it took 7 s of a 27 s run, and without it the run gave 905.0691 MHz
   against 905.069 MHz. Swept runs now skip it (option noopiter), as the slow corner's band
   runs do. With the step change above in both runs, the drift bench alone at fast took 837 s
   of CPU and 8.6 minutes of wall against 923 s and 9.3 minutes, and at typical (one band
   process at a time) 649 s against 739 s, with every printed figure unchanged at both corners
   (vctrl_low_v 0.5679 and 0.5246 V, vctrl_high_v 0.6100 and 0.6200 V).

The crystal's second guess on the side of the growth
   The crystal bench's steady search takes its second run at 0.8 times the first start, which
   moves away from the answer wherever the first run's swing grows (typical, slow and fast in
   the clean-clone CI run of 7e04c2b). A second guess on the side where the swing is heading
   (1.8 mA / 0.8 = 2.25 mA) was meant to cut the fast corner's five runs of about 95 s each to
   about three. In the crystal bench alone at fast (840f154 with the change) that run stopped
   on its time step at 9.4 ns (board ESD diode xesd_ah) and the bench failed, so the search
   keeps 0.8 times. Like the 1.1 times tried before, it shows that a start current that the
   search has not run at every condition can stall, so a cut of this bench must keep the
   search's start currents.

Noise
-----

The kick transient found no operating point at slow
   On the redrawn ring the model bench at slow (125 °C) stopped on the noise estimate's kick
   transient of band 28, whose operating point failed at its first time point on a steering
   HBT (signoff sim, model, slow, commit 57c787d). The kick transient above 60 °C now starts
   from the 27 °C solution swept up in temperature, as the vco deck does; band 28 at slow
   then ran its 44,450 points.

The kick transient's 27 °C start failed at slow, and at fast the ring stood still
   In the CI run of 12ea197 the model bench gave no jitter at slow or fast. At slow the
   temperature sweep of band 29 failed at its first point, 27 °C, on a ring HBT: the sweep
   started from ngspice's own operating point, which its stepping does not find on this deck
   at slow. At fast and −40 °C the kick transient of band 19 ran, but its operating point had
   settled on the bias block's zero-current state: i_p sat at 2.576 V against 2.411 V with the
   tails on, the differential swing stayed under 4 mV, and the crossings of that noise read as
   skipped cycles. Fix: the ring deck's starting point is solved in stages at every corner,
   as the whole loop's is (bias as a stand-in, bias alone, then the whole deck), and a hot
   deck sweeps up in temperature from that 27 °C point; the first held bias point starts from
   it too, since from scratch it failed at fast. The estimate now fails with its own message
   when the ring swings less than 0.1 V before the first kick (0.36 V at typical). With these,
   the ring's noise estimate ran at fast (band 19, 1.612 GHz, 669 s) and at slow (band 29,
   1.628 GHz, 1716 s, of which about 24 minutes are the twelve held points, each .noise
   solving its operating point by gmin stepping at 125 °C), extracted ring, outside CI.

The free ring's point failed the held ring at typical and slow
   Started from the free ring's point, the first held bias point ran at fast (jitter 6.109 ps
   in the clean-clone CI run of f9f6d8d) but failed on a ring HBT at typical and slow, where
   from scratch it had run. The first held point is now solved from scratch, and again from
   the free ring's point only where that fails (tests/test_noise_hot.py); this has not been
   through a CI run.

Every held bias point solved its operating point from scratch
   The noise estimate holds the ring at 12 bias points and runs three .noise analyses at each,
   and every .noise solves its operating point again. On the redrawn ring that took 10 s at
   typical and 80 s or more at slow each time, so the held deck alone ran 16 minutes at
   typical and would have passed the model bench's time-out at slow in a CI run. Each bias
   point is now its own deck, which first solves and writes its operating point from its
   neighbour's voltages as .nodeset. The twelve points took 65 s at typical (noise estimate of
   band 24 on the extraction of 36de3d3, 678 s in all with the 7.5-minute kick transient).

The first held point failed from every start at 125 °C
   The model bench at slow stopped on ring_held_29_0, which failed from scratch and from the
   free ring's point after 10 minutes of stepping (model bench, slow, extracted ring, commit
   31f38b0). The first held point of a deck above 60 °C now starts from the held ring solved
   at 27 °C and swept up in temperature, as the free ring's start is. It then solved in 33 s.
   Each later .noise still spent about 29 s on its own operating point, because the direct
   solve and both gmin steppings fail on the held ring at 125 °C even from the point before,
   and source stepping alone then finds it. The held decks above 60 °C now go straight to
   source stepping, which cut one such solve from 28.7 to 7.8 s.

The method check ran 1000 cycles
   The noise method check took 2339 s of CPU at typical (397 s of kick transient, 1081 s for
   1000 cycles with the source and 867 s without). Its ratio compares the run with the
   sensitivity's phase for the run's own source, so the count of cycles bears on it only
   through sampling. Over 400-cycle parts of that run the ratio read 0.999 to 1.082, and
   1.051 over the whole (noise_check bench, typical, extracted ring, commit 31f38b0). The
   check now runs 400 cycles with the source and 250 without, where the floor read 9.2e-7 of
   the growth.

Early kicks read the start-up
   Kicks within 8 cycles of the start mixed the ring's start-up with the kick. The first kick
   now follows 30 settling cycles.

One sensitivity function for all four nodes left 15%
   The Q stage lags by 111 degrees, not 90, so the nodes' functions differ by up to 30%. Each
   node now gets its own fit, with a 2 to 3% residual.


Revised ring
------------

The first ring's tail mirrors set the jitter
   The estimate read 33 to 37 ps against 12 ps, over 99% from the ring. A .noise deck of the
   tail chain alone (benches/tail_noise.py, vctrl and the tails held) put the first ring's tail
   current difference at 1187 nV/√Hz at 100 kHz and 557 nV/√Hz at 1 MHz referred to vctrl at
   typical (1349 and 652 at slow), because the 4 µm by 1 µm mirror diodes' flicker noise was
   copied 1:8 into every tail. Fix: each tail is now a fixed source (15 or 16 units of a 4 µm
   by 1 µm hv NMOS with 0.45 V of rppd degeneration) whose gate is filtered by 500 kΩ and 20 pF
   (16 kHz), plus a steering part that is a unit copy of the fixed source steered by a current
   gain cell from vtoi. The tail chain then gave 96.8 and 43.2 nV/√Hz at typical, 98.2 and
   48.7 at slow and 99.7 and 40.1 at fast (schematic, e0dc469), so the 1 MHz row still missed
   by 8% at slow (attempt 1 of 3).

The tail chain's floor is the ring's gain cell and fixed tails
   At slow the tail chain's noise at 1 MHz is already white (47.5 nV/√Hz at 10 MHz). ngspice's
   per-device noise, which benches/tail_noise.py now prints by part, puts 34% of the output
   power in the gain cell's two diodes (collector shot noise and the base and emitter
   resistance of single Nx=1 instances), 24% in the fixed tails (rppd degeneration and the
   flicker noise of the 1 µm devices) and 22% in the four steering HBTs. The ring's devices
   alone give 41.5 nV/√Hz, so no vtoi within its power allowance meets 45 nV/√Hz with margin.
   vtoi's outputs now carry 1.5 times the pair current, which lowers the diodes' shot noise
   against the tuning current: 47.4 nV/√Hz at slow, 42.1 at typical and 39.0 at fast
   (attempt 2 of 3, schematic, c74644a). Fix (attempt 3): each diode and steering HBT is four
   Nx=1 instances on the same nodes, and vtoi's degeneration is back at 2 kΩ, because the
   2.3 kΩ below only made up for the single instances' ohmic excess. The tail noise at 1 MHz
   is 43.32, 38.81 and 36.51 nV/√Hz at slow, typical and fast (tail_noise bench, commit
   36de3d3, extracted ring), and κ of band 25 held at 0.428 /V on the schematic.

The gain cell gained more at a higher diode current
   Raising vtoi's outputs from 90 to 135 µA raised the tuning transconductance by 5 to 6%,
   because the ohmic base and emitter resistance of the single-instance diodes adds a linear
   term to their voltage, so the cell no longer divides by the ratio of currents alone. The
   pair's degeneration went from 2.0 to 2.3 kΩ, which holds κ of band 25 within 0.2% at
   typical (0.4064 to 0.4070 /V, schematic).

vtoi compressed at the low end of the window at slow
   At slow the tuning transconductance at vctrl = 0.35 V was 64% of its value at 0.6 V,
   against 92% at 0.85 V, because the control side of the pair kept only 0.19 V from source to
   drain above the long NMOS diodes. The diodes and outputs are now 1.5 times wider at the same
   currents, which leaves 0.28 V and gives 81%, for 0.3 nV/√Hz more noise at slow.

V_BG/R could not hold the ring over temperature
   A fixed tail current from V_BG/R left band 25 at 0.6 V drifting by more than the 6% that
   the control window leaves after a calibration miss, because the HBT core's delay falls with
   temperature at a fixed current. A pure PTAT current from the bandgap core (ib_tail, 50 µA
   at 27 °C) holds the ring within 0.50% at typical, 1.39% at slow and 0.90% at fast from −40
   to 125 °C (benches/ring_temperature.py, band 25 at 0.6 V, schematic), so the V_BG/R share
   was dropped. The tuning gain κ moves from 0.347 to 0.468 /V over the same range (−14% and
   +16% of its 27 °C value).

The steering pairs saturated at 125 °C
   With their bases fed from vddh the steering pairs' bases sat 0.3 V above their collectors
   (the tail nodes) at 125 °C, and the tuning gain fell. The input pair's bases now sit at the
   ring outputs' common level, taken through 50 kΩ rhigh from each output and filtered by
   0.5 pF, which keeps the steering bases within about 50 mV of the tail nodes at every corner.

The steering copy left saturation at slow and 125 °C
   The PMOS that mirrors the copy current into the steering sinks was too narrow, and its
   gate drop left the copy source under 0.5 V of drain at slow and 125 °C. The PMOS pair is
   now 24 µm by 1 µm with 0.1 V of rppd degeneration.

vtoi's reference carried the bias current's noise
   vtoi's reference voltage is made from ib through rppd, so ib's noise reached the tails as
   if it came on vctrl. vref is filtered by 1 MΩ rhigh and 5 pF (32 kHz).

The ring's frequency follows its tail nodes' capacitance
   Wider tail sources and switches put more capacitance on the tail nodes, which the ring's
   common-mode swing charges twice a cycle, and the ring slowed by several percent. The tail
   drains are kept as narrow as the first ring's 0.8 mA tails, and the degeneration and the
   enable switches sit below the source, away from the tail node.

The filter lost its charge at every enable
   Switching the tail gates (or the reference diode) with en discharged the 20 pF filter, which
   takes about 0.5 µs to charge from 50 µA, against the 160 ns before the first search window.
   The enable switches now open each tail leg below its degeneration resistor, and the
   reference diode runs whenever ib_tail runs, so the filter keeps its charge. The enable deck
   (benches/ring_enable.sp, slow, −40 °C) gives a tail current error of 2.00% when the first
   window opens, against 4.5%.

The drift bench measured every visited band across the window
   The drift bench's searches measured each band that they visit at the window's three levels,
   and each stored band at both rails, 1250 to 2360 s of CPU a corner. A search holds vctrl at
   vref with the pump off, so a visited band is now measured at vref alone, and a stored band
   across the window, with the rails measured only for a lock that falls outside it. At slow
   the bench then took 804 s of CPU and 8.2 minutes, and read 0.5143 to 0.6534 V as before
   (drift bench, slow, extracted ring, commit 31f38b0).

vtoi's filtered vref takes a charge from every step of vctrl
   A step of vctrl moves the source of vtoi's reference-side device (89 mV for 0.35 to 0.6 V),
   whose gate capacitance puts 6.4 mV on the filtered vref, which then returns with the
   filter's 5 µs. Measured on a vco deck that stepped vctrl through its levels in one
   transient, the ring read 0.3% low at 0.35 V, 0.6% at 0.6 V and 0.8% at 0.85 V against a run
   a level, at every corner, and the same deck with vref buffered from vref_raw agreed within
   0.03% at 0.6 V (bands 0, 16 and 31, extracted ring). In the loop, a 15 mV settling step of
   vctrl moves vref by about 0.4 mV, 0.015% of the frequency, and its 5 µs decay leaves a
   tracking error of about 0.5 ps for a 1.2 MHz natural frequency, so the filter stays as drawn. The vco bench keeps one operating
   point a level, because one transient a band cannot meet 0.1% against it; at vdd the
   control-side diode of vtoi also settles in about 24 ns, and the stepped run cost 3.5 to 3.9
   times the CPU at typical and fast.

The enable deck found no operating point at slow and −40 °C
   Source and gmin stepping both failed on the enable deck at its cold corner. The deck
   carries starting guesses written by benches/deck_start.py from a solved operating point,
   which must be taken again when a block's bias moves.

The merged tails ran the ring 4% fast at band 0
   With the revised tails in place the ring ran about 4% fast at band 0. The band unit was
   raised from 10.2 to 10.85 fF, which gives 0.785, 1.657 and 2.218 GHz on bands 0, 25 and 31
   at 0.6 V (typical, schematic). At 25 µA from the bias block's first ib_tail output each
   fixed tail ran at 0.38 mA, the swing fell to 160 mV and band 0 rose to 0.96 GHz, so the
   bias block's ib_tail output is 10 units, 50 µA.

One HBT instance a transistor set the I-to-Q spread
   The kit spreads each npn13G2 instance's area by about 10% whatever its Nx, so a larger Nx
   buys no matching. The clocks deck over 20 seeds with one device class mismatched at a time
   (make clocks-mismatch, schematic ring) split the first ring's I-to-Q lag spread of 3.25°
   (1σ) into 3.75° from the HBTs, 0.70° from the MOS devices and 1.52° from the resistors and
   capacitors. Each ring HBT is now four separate Nx=1 instances, the latch pairs carry 65 Ω
   of rppd emitter degeneration and the tails run at 0.8 mA. The HBT share fell to 1.10°, the
   MOS share to 0.12° and the passives' share to 0.80°, 1.44° in all (19 of 20 samples ran).

The load resistors set the passives' share
   Of the passives' 0.80°, most came from the 336 Ω load resistors. Loads of 8 µm by 10.08 µm
   rppd in place of the narrower ones cut the passives' share to 0.40° and the whole spread to
   1.24° (20 and 19 samples, schematic). The remaining spread is the HBTs' (1.10°), still above
   the plan's 0.7°, and quadrature is judged with the buffers in the clocks deck.

Crossings
---------

Blocks that stop working at the crossings of the ranges
   make crossings runs each block's shortest bench at slow and -40 °C, at fast and 125 °C with
   the low supply, and with rppd and cap_cmim at the opposite corner to the devices, one bench
   at a time in about 75 minutes. Of 40 runs, the filter and bias presets (31.5 mV and 25.4 mV
   at slow and cold, lv switches with 0.55 V of gate drive), the PFD reset pulse (289 ps at
   slow and cold, where rhigh's temperature coefficient adds to the gates' spread), the pump
   match (8.95% at fast and hot, where the NMOS reference cascode leaves saturation) and
   cml_to_cmos at slow and cold missed or stopped working. The crystal bench and band 31 of the
   ring bench stopped on the simulator at fast and hot. Mends were tried on copies (four times
   the preset switch widths gave 7.0 mV, 3 um by 2 um pump sink cells gave 3.29%) but are not
   in the circuits, so each case stays on signoff/pending.

   The blocks changed since were run again at the four crossings (python3 benches/crossings.py
   with --benches ring, pfd and cml_to_cmos). The ring and the PFD ran at commit 840f154, with
   the previous buffer on the ring's outputs. The revised extracted
   ring now runs at all four: band 0 at 0.35 V is 0.5925, 0.9197, 0.9255 and 0.5875 GHz and band 31
   at 0.85 V 1.994, 2.742, 2.515 and 2.112 GHz at slow and cold, fast and hot, slow with fast
   passives and fast with slow passives. At fast and hot it finds no operating point of its
   own at 125 °C and low supply, and its runs are swept up from 27 °C (690 s). The PFD with its
   hold gate gives the same reset pulse as before (289 ps at slow and cold, 157 ps at fast and
   hot, 215.4 and 203.3 ps with the passives crossed), so pfd-reset-crossings stays open.
   The rebuilt cml_to_cmos, as it is in circuits/ (one instance a device past the first
   inverter, the first restoring stage at 1.5 times), loses no edge at 1.6 GHz at any of the
   four and takes 383.7, 256.7, 367.3 and 233.5 ps in the same order, with duty in its own
   bench from 49.63 to 52.38% (the last at fast and hot, where the buffer bench's source is
   the typical ring swing). Its first cut, with four instances a device, had taken 397.2,
   260.9, 379.7 and 235.9 ps at commit 5bcc4cd.

Reference loss
--------------

A lost reference pumped vctrl to the rail
   The logic raised pump_off after N/2 + 2 div4_clk edges without a ref edge, but no input of
   the analog top level took it, and pfd_en belongs to the ref_logic domain, which has no clock
   while the reference is gone. With fb_clk still running the PFD kept dn asserted, and the pump
   took vctrl from 0.6 V to about 1 mV within 2 µs (597 mV at typical with the hold cut, which
   is the planted fault, pump_hold deck, schematic). A third series device in the reset gate was
   not used, because it would lengthen a reset pulse that is already 289 ps at slow and −40 °C.

   Fix: pump_off is a port of easel_strobe and enters the PFD as hold. An inverter on en and a
   NOR with hold make the reset gate's enable en AND NOT hold, so hold keeps both flip-flops in
   reset with no ref edge, and the reset gate and its rhigh delay are as before. The reset pulse
   is 199.1 ps at typical with and without the gate, and 243.8 against 243.9 ps at slow (pfd
   bench, schematic, commit e336054 against its parent b5fa345). The gate is part of the PFD
   rather than a kit standard cell at the top level, because each block is a hand-written
   subcircuit in circuits/ that its benches simulate, and a kit cell would need the
   standard-cell netlist in every deck that includes the top level.

   benches/pump_hold.sp runs the PFD, the pump at trim 7 (the largest current that a rate's
   trim register sets) on an 8 µA bias and the filter preset to 0.6 V. The reference stops
   after its edge at 65 ns, fb_clk runs on, and pump_off rises on div4_clk edge N/2 + 2, where
   the logic raises it. dn is asserted from the next fb_clk edge until pump_off, and vctrl dips
   across the filter resistor before it settles on the capacitor. The drift from the last ref
   edge to 2 µs later (signoff sim, schematic) is given below, with the part of it in the last
   microsecond, which is left to leakage once the PFD is held.

   =========  ==========  ==========  ======================
   Corner     N = 20      N = 32      Last µs, N = 20
   =========  ==========  ==========  ======================
   typical    −39.36 mV   −35.70 mV   +0.0004 mV
   slow       −34.43 mV   −31.48 mV   +0.063 mV
   fast       −47.00 mV   −42.49 mV   +0.0011 mV
   =========  ==========  ==========  ======================

   The deck was first run at trim 3, the reset value, with pump_off one edge later than the
   logic raises it (the latest that the logic bench admits). That gave −32.67, −29.06 and
   −38.42 mV at typical, slow and fast, and at trim 7 −53.0 mV at fast, over the row. The row
   is judged at the largest trim and at the logic's own edge, so fast at trim 7 leaves 3 mV of
   margin. The logic bench, whose model has an ideal pump current and stops the reference at a
   random phase, gives −39.9 and −35.4 mV at its typical case.
