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
   slow and 2.2 GHz. The n side is now a matched dummy load, so the buffer follows in_p alone and
   does not reject common-mode noise.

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
   The preset load (44 pF switched onto vref) leaves vref 10 to 64 mV off after 160 ns, against 10
   mV. The idle amplifier of the push-pull follower slews from its rail before it takes over. This
   is open and listed in signoff/pending.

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

Closing the loop
----------------

The loop was first closed with every block behavioural, then the blocks were swapped for
transistors one group at a time. The behavioural stand-ins are in
``benches/behavioural/blocks.spice``.

SWAP_NOTES
