easel-strobe
============

easel-strobe is the clock source of a DRAM interface PHY on IHP SG13G2. It is an integer-N
charge-pump PLL that makes quadrature CK at 1.0, 1.2, 1.4 and 1.6 GHz from a 50 MHz crystal, for
DDR-class command and write-strobe timing. The controller can change the rate in service, and
the loop relocks from a stored band without a new calibration.

The reference is an on-chip Pierce amplifier with an external 50 MHz fundamental crystal. A
static PFD, a cascoded charge pump and a second-order filter of rppd and cap_cmim drive a V-to-I
converter, which tunes a two-stage differential npn13G2 ring. The two ring stages give I and Q
directly, and 32 bands of switched cap_cmim loads cover process, passive and layout spread. Two
HBT CML dividers by 2 and a transistor-level CMOS divider by 5 to 8 close the loop, so N runs
from 20 to 32. Four CML-to-CMOS buffers make the CK outputs. A bandgap and constant-gm bias feeds
every analog block, and level shifters carry the 1.2 V controls into the 2.5 V blocks.

The ring tunes by a fixed fraction of its frequency, f = f_band·(1 + κ·(Vctrl − 0.6 V)) with κ
near 0.43 /V at typical. Kvco/N = κ·fref is then about 20 MHz/V at every rate, and the loop keeps
its bandwidth when N changes. κ is a ratio of like parts, because the ring's tail current is
V_BG/R and the V-to-I gain is 1/R of the same rppd.

The control logic runs from the reference. At start-up it qualifies the crystal, searches a band
for each of the four rates by counting the divider output against the reference, and closes the
loop at the selected rate. It also flags lock, loss of lock and loss of reference, and holds the
standby state.

The IP is not signed off. One binding row (quadrature) is measured and unmet (see
`Unmet rows and open items`_).

Block diagram
-------------

::

    crystal -- xtal_osc -- ref_loop --+            +-- i_p/i_n -- cml_to_cmos x2 -- ck0, ck180
     50 MHz     | ref_logic          pfd - charge_pump - loop_filter - vtoi - ring_vco --+
                +-- logic            ^ fb                                ^ band  +-- q_p/q_n -- cml_to_cmos x2 -- ck90, ck270
                                     |                                   |               |
                                cmos_div /5..8 -- cml_to_cmos -- cml_div2 -- cml_div2 ---+
                                     +-- fb_clk to logic

    bias (bandgap V_BG/R and constant gm) feeds every analog block
    level_up carries 1.2 V controls into the 2.5 V blocks

The first CML divider loads the I stage. An identical divider, running but unused, loads the Q
stage so that both stages see the same capacitance. The second divider's output is buffered to
CMOS (div4_clk), which feeds cmos_div and the logic's reference-loss monitor.

Pins
----

The analog top level is the subcircuit ``easel_strobe`` in ``circuits/easel_strobe.spice``. The
control logic is the module ``easel_logic`` in ``rtl/easel_logic.sv``. They are connected pin to
pin as the last column of the first table gives.

.. list-table:: Analog top level (easel_strobe)
   :header-rows: 1
   :widths: 22 10 8 60

   * - Pin
     - Direction
     - Level
     - Function
   * - xin, xout
     - analog
     - vddh
     - Crystal pins, each on a bond pad with ESD diodes.
   * - ck0, ck90, ck180, ck270
     - out
     - vdd
     - Quadrature CK, 1.2 V CMOS.
   * - fb_clk
     - out
     - vdd
     - Feedback divider output, to the PFD and to the logic's fb_clk.
   * - div4_clk
     - out
     - vdd
     - Ring frequency divided by 4 (250 to 400 MHz in lock), to the logic's div4_clk.
   * - ref_logic
     - out
     - vdd
     - Reference for the logic, held low until the crystal's swing is large enough.
   * - xo_en
     - in
     - vdd
     - Crystal amplifier enable. Tied high, because standby keeps the crystal running.
   * - xo_oe
     - in
     - vdd
     - Enables ref_loop, the PFD's reference. From the logic's xo_oe.
   * - bias_en
     - in
     - vdd
     - Bias enable. Tied high, since the logic has no output for it.
   * - pll_en
     - in
     - vdd
     - Enables the ring, vtoi, the CML dividers and the buffers. From the logic's pll_en.
   * - pfd_en
     - in
     - vdd
     - PFD enable. From the logic's pfd_en.
   * - pump_off
     - in
     - vdd
     - Holds both PFD flip-flops in reset without a ref edge, ahead of the reset gate, so the
       pump stops on a loss of reference. From the logic's pump_off.
   * - preset
     - in
     - vdd
     - Ties the filter's R-C junction and vctrl to vref (0.6 V). From the logic's preset.
   * - div_rst
     - in
     - vdd
     - cmos_div reset. From the logic's div_rst.
   * - sel1, sel0
     - in
     - vdd
     - cmos_div modulus, n/4 − 5. From the logic's sel.
   * - band4 to band0
     - in
     - vdd
     - Ring band. From the logic's band.
   * - trim2 to trim0
     - in
     - vdd
     - Pump current, Icp = 8 µA·(4 + trim). From the logic's trim.
   * - vddh, vdd, vss
     - supply
     -
     - 2.5 V, 1.2 V and ground.

.. list-table:: Control logic (easel_logic)
   :header-rows: 1
   :widths: 16 8 8 14 54

   * - Pin
     - Direction
     - Width
     - Clock
     - Function
   * - ref_logic
     - in
     - 1
     -
     - Clock of the logic, 50 MHz.
   * - fb_clk
     - in
     - 1
     -
     - Divider output, counted in its own domain.
   * - div4_clk
     - in
     - 1
     -
     - Clock of the reference-loss monitor.
   * - rst_n
     - in
     - 1
     - async
     - Reset, active low.
   * - address
     - in
     - 4
     - ref_logic
     - Register address.
   * - write_data
     - in
     - 6
     - ref_logic
     - Write data.
   * - write
     - in
     - 1
     - ref_logic
     - Write strobe, taken on the rising edge.
   * - read
     - in
     - 1
     - ref_logic
     - Read strobe. read_data is valid after that rising edge.
   * - read_data
     - out
     - 6
     - ref_logic
     - Registered read data.
   * - band, sel, trim
     - out
     - 5, 2, 3
     - ref_logic
     - Band, modulus select and pump trim of the running rate.
   * - div_rst
     - out
     - 1
     - ref_logic
     - High during the first crystal qualification and in standby.
   * - preset
     - out
     - 1
     - ref_logic
     - High during the band search and for 8 cycles before the loop closes.
   * - pfd_en
     - out
     - 1
     - ref_logic
     - High only while the loop is closed.
   * - pll_en
     - out
     - 1
     - ref_logic
     - Low during the first crystal qualification and in standby.
   * - xo_oe
     - out
     - 1
     - ref_logic
     - Low during every crystal qualification and in standby.
   * - pump_off, ref_lost
     - out
     - 1 each
     - div4_clk
     - Reference lost. Both are driven straight from the monitor's flop, because the ref
       domain has no clock while the reference is gone.
   * - status
     - out
     - 6
     - ref_logic
     - The status register's bits. Bit 3 (locked) is also cleared by the monitor without a
       clock.

The first bus access must come three reference cycles after reset is released.

Registers
---------

The bus is a synchronous write and read port in the ref_logic domain.

.. list-table::
   :header-rows: 1
   :widths: 9 14 22 12 12 31

   * - Address
     - Name
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0
     - rate
     - 1:0
     - 0
     - read, write
     - Running rate. Every write loads that rate's n, band and trim.
   * - 1
     - control
     - 0 standby, 1 calibrate
     - 0
     - read, write
     - calibrate reads 1 until the band search starts.
   * - 2
     - status
     - 0 xtal_ready, 1 cal_done, 2 cal_fail, 3 locked, 4 lock_lost, 5 ref_lost
     - 0
     - read
     - A read clears lock_lost and ref_lost on the edge that captures them. cal_fail is the
       OR of the fail register.
   * - 3
     - fail
     - 3:0
     - 0
     - read
     - One bit a rate, set when its best band misses 64 counts by more than 4.
   * - 4 to 7
     - n0 to n3
     - 5:2
     - 20, 24, 28, 32
     - read, write
     - Divide ratio. Bits 1:0 read 0, and n must be 20, 24, 28 or 32.
   * - 8 to 11
     - band0 to band3
     - 4:0
     - 16
     - read, write
     - Written by the band search or the bus. A bus write clears that rate's fail bit.
   * - 12 to 15
     - trim0 to trim3
     - 2:0
     - 3
     - read, write
     - Pump trim.

A write to the running rate's n, band or trim is a load, as a rate write is. A load clears
locked without setting lock_lost.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vddh (crystal amplifier, ring, CML dividers, vtoi, bias)
     - 2.375
     - 2.5
     - 2.625
     - V
   * - vdd (PFD, pump, filter, CMOS divider, buffer outputs, logic)
     - 1.14
     - 1.2
     - 1.26
     - V
   * - Temperature
     - −40
     -
     - 125
     - °C
   * - Crystal frequency (fundamental)
     -
     - 50
     -
     - MHz
   * - Crystal series resistance (ESR)
     -
     - 30
     - 50
     - Ω
   * - Crystal shunt capacitance Cp
     -
     - 1.5
     - 2
     - pF
   * - Crystal load capacitance CL
     -
     - 6
     -
     - pF
   * - Crystal drive level
     -
     -
     - 100
     - µW
   * - CK frequency (four rates)
     - 1.0
     -
     - 1.6
     - GHz
   * - Load on each CK output
     -
     - 100
     -
     - fF

The crystal fixture (``benches/crystal.spice``) follows the limits of the data sheet "2.0 x 1.6
mm size MHz range crystal unit FA-128" (Epson, features list), which allows 60 Ω from 26 to
54 MHz, so the 50 Ω part is a selected one. Its motional capacitance of 3 fF is assumed, because
no data sheet found gives it for this class of crystal. Each crystal pin carries a 0.15 pF pad,
1.0 pF of package and trace, and 1.0 pF from pin to pin.

The corners are:

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 14 36

   * - Corner
     - MOS
     - vdd (V)
     - vddh (V)
     - Temperature
     - Resistors, capacitors, HBT
   * - typical
     - tt
     - 1.2
     - 2.5
     - 27 °C
     - typical
   * - slow
     - ss
     - 1.14
     - 2.375
     - 125 °C
     - worst case
   * - fast
     - ff
     - 1.26
     - 2.625
     - −40 °C
     - best case

The crystal amplifier's negative resistance is also judged at slow and −40 °C.

Frequency plan
--------------

.. list-table::
   :header-rows: 1
   :widths: 12 16 10 20 10 32

   * - Rate
     - CK (GHz)
     - N
     - CMOS modulus
     - sel
     - After ÷4 (MHz)
   * - 0
     - 1.0
     - 20
     - 5
     - 00
     - 250
   * - 1
     - 1.2
     - 24
     - 6
     - 01
     - 300
   * - 2
     - 1.4
     - 28
     - 7
     - 10
     - 350
   * - 3
     - 1.6
     - 32
     - 8
     - 11
     - 400

The band search at start-up chooses each rate's band on the part itself. At typical, 1.6 GHz
lies nearest band 24, which runs at 1.5861 GHz at vctrl = 0.6 V (loop_whole bench, typical,
clean-clone CI run of 22d96d1, extracted ring); the bands that the other rates and corners
find are not given here. At every corner the slowest band reaches 0.8806 GHz or lower and the
fastest 1.881 GHz or higher across the control window, and adjacent bands overlap by at least
11.42% (rows range_low, range_high and band_overlap in `Results`_, vco bench, extracted ring).
A new sel takes effect at the divider's terminal count, so no short or long cycle reaches the
PFD.

Loop
----

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Quantity
     - Design value
   * - Pump current Icp at trim 3
     - 56 µA
   * - Filter resistor R (rppd)
     - 9.0 kΩ
   * - Filter capacitor C (cap_cmim)
     - 44 pF
   * - Ripple capacitor C2 (cap_cmim)
     - 1.5 pF
   * - PFD reset pulse
     - 150 to 250 ps
   * - Closed-loop bandwidth
     - 2.2 MHz
   * - Phase margin
     - 68°

Over rates and corners the model fitted to the block benches gives a closed-loop bandwidth of
1.914 to 2.418 MHz and at most 1.706 dB of peaking, Icp·R is 73.1 mV at its worst (slow), and
the PFD reset pulse is 159 to 244 ps (rows bandwidth, peaking, icp_r and pfd_reset in
`Results`_). No row reports the phase margin; the peaking row stands for it.

R is set by the critical-damping rule R = 2·sqrt(N/(Kvco·Icp·C)), with Kvco in Hz/V, which is
equation (4) of section I of "Using the gate capacitance of a MOS transistor as the loop-filter
capacitance, and its effect on the quality of PLL frequency-synthesizer IP blocks" (Baikov,
Garmash, Dubinsky). Because Kvco/N is fixed by κ, R holds for every rate. The pump current and R
both come from V_BG over an rppd replica of R, so Icp·R holds within ±5% (72 mV) over the
corners and the damping with it. The preset switches tie the junction of R and C to vref, not
only vctrl, so C reaches 0.6 V within 8 reference cycles.

For context, the same paper reports a 130 nm processor PLL family with Ic = 3 µA, C = 75 pF,
Cd = 15 pF and Rd = 54 kΩ, locking in about 25 µs, whose area fell fourfold when MOS gate
capacitance replaced metal capacitors (section IV). easel-strobe keeps the filter in cap_cmim
(1.5 fF/µm²), which costs about 30,300 µm² for C and C2 but has no gate leakage. The pump
leaks 0.009 to 0.43 nA (pump fit of the model bench, clean-clone CI run of 30b0bc8 of the
first drawn ring; the pump's schematic has not changed since), so the static offset
ψ = I_leak/I of section III.B is negligible against 56 µA.

Results
-------

Unless a row says otherwise, every figure in the tables of this section comes from the
clean-clone CI run of commit 22d96d1 (``signoff run`` on ``signoff/easel_strobe.toml`` and
``signoff/ring_vco.toml``), with the revised ring (split tails, four HBT instances a
transistor) and the rebuilt CK buffers, and is the worst of the typical, slow and fast
corners. Every bench that holds the ring simulates its extracted layout. The other blocks are
schematics with junction areas and estimated wire loads. Model figures come from the
phase-domain model fitted at each corner to the block benches of the same run. The sign-off tables of that run label every analog figure
"schematic", because the configuration is of kind models and the benches load the extracted
ring themselves.

.. list-table::
   :header-rows: 1
   :widths: 20 16 22 12 30

   * - Row
     - Limit
     - Figure
     - Worst corner
     - Source
   * - range_low
     - at most 1.0 GHz
     - 0.8806 GHz
     - fast
     - vco bench, extracted ring
   * - range_high
     - at least 1.6 GHz
     - 1.881 GHz
     - slow
     - vco bench, extracted ring
   * - band_overlap
     - at least 2%
     - 11.42%
     - slow
     - vco bench, extracted ring
   * - xo_negative_resistance
     - at least 150 Ω
     - 174.8 Ω
     - slow, 125 °C
     - xo bench, schematic
   * - xo_drive (stretch)
     - at most 100 µW
     - 65.88 µW
     - fast
     - xo bench, schematic
   * - bandwidth
     - 1.5 to 3.0 MHz
     - 1.914 to 2.418 MHz
     - slow
     - model
   * - peaking
     - at most 2 dB
     - 1.706 dB
     - fast
     - model
   * - relock
     - at most 3 µs
     - 1.54 µs
     - slow
     - model, event-driven
   * - calibration
     - at most 4 counts
     - 1 count
     - slow and fast
     - model, band search on the corner's table
   * - cold_lock (stretch)
     - at most 40 µs
     - 36.3 µs
     - slow
     - model, event-driven
   * - jitter
     - at most 12 ps
     - 6.206 ps (5.453 at slow, 6.134 at typical)
     - fast
     - model, estimate from device noise
   * - quadrature
     - at most 4 °, 20 mismatch samples
     - 5.889 °, unmet (1.010 to 5.889, 8 of 20 over)
     - typical, sample 18
     - clocks deck, extracted ring
   * - duty (stretch)
     - 47 to 53%
     - 51.47% (50.21% at slow, 50.59% at typical)
     - fast
     - clocks deck, extracted ring
   * - ring_top (ring_vco)
     - at least 1.6 GHz
     - met, SIGNOFF PASS
     - every corner
     - ring bench of signoff/ring_vco.toml, extracted ring
   * - lock_typical
     - at most 100 ps
     - 71.04 ps
     - typical
     - loop_whole bench, extracted ring
   * - power
     - at most 23.8 mW
     - 22.717 mW
     - typical
     - loop_whole bench, analog top level, extracted ring
   * - logic_power
     - at most 1.2 mW
     - not built (1.82 mW with the slow Liberty, 2.76 mW with the fast one)
     - typical Liberty
     - flow bench, OpenROAD flow on the control logic; no typical-Liberty run
   * - model_agreement
     - at most 20%
     - 7.22%
     - typical
     - loop_whole bench against the model
   * - lock_settle
     - at most 100 ps
     - 47.79 ps
     - slow
     - loop bench settling run (ring and dividers behavioural, fitted at the corner)
   * - lock_count
     - 0 cycles
     - 0
     - every corner
     - loop bench, ten cycles on transistors
   * - lock_sign
     - correction opposes the offset
     - yes
     - every corner
     - loop bench, ten cycles on transistors
   * - reference_spur
     - at most −35 dBc
     - −64.35 dBc
     - fast
     - loop bench, ten cycles on transistors
   * - model_agreement_corners
     - at most 20%
     - 11.73% (7.917% at best)
     - slow
     - loop bench settling run against the model
   * - logic_bench, logic_cases
     - no failure, at least 8 cases
     - 0 failures in 18 cases
     -
     - logic bench, cocotb on Icarus
   * - logic_reset, logic_reset_checked
     - no unknown output
     - 0 of 29
     -
     - reset test, Icarus
   * - flow_routing, flow_setup, flow_hold
     - no violation, no negative slack
     - 0 violations, +0.1442 ns setup, +0.1044 ns hold
     - setup at slow, hold at fast Liberty
     - flow bench, OpenROAD flow on the control logic
   * - pump_match (trims 0, 3, 7)
     - at most 5%
     - 3.77%
     - slow
     - charge_pump bench, schematic

The project's own rows, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 30

   * - Row
     - Limit
     - Figure
     - Worst corner
     - Source
   * - tail_noise_100k
     - at most 150 nV/√Hz
     - 96.78 nV/√Hz
     - fast
     - tail_noise bench, .noise of the ring's tail chain with vtoi and bias, extracted ring
   * - tail_noise_1m
     - at most 45 nV/√Hz
     - 43.32 nV/√Hz (36.51 at fast)
     - slow
     - tail_noise bench, extracted ring
   * - ring_enable
     - at most 4.5%
     - 1.99%
     - slow, −40 °C
     - ring_enable deck, extracted ring
   * - noise_method, noise_method_floor
     - ratio 0.8 to 1.25, floor at most 0.05
     - 1.089, floor 1.0e-6
     - typical
     - noise_check bench, 400 cycles with a seeded white current into i_p, extracted ring
   * - drift_vctrl_low, drift_vctrl_high
     - 0.35 to 0.85 V
     - 0.5247 to 0.6694 V
     - slow
     - drift bench, band search at one temperature end and lock at the other, both ways, extracted ring
   * - preset_peaking
     - at most 2 dB
     - 1.483 dB
     - fast
     - linear bench, the model's linear loop at loop_whole's preset state
   * - icp_r
     - 72 mV ± 5%
     - 73.1 mV
     - slow
     - bias bench, schematic
   * - vref_preset_high, vref_preset_low
     - at most 10 mV
     - 2.5 and 2.9 mV
     - slow
     - bias bench, schematic
   * - filter_preset
     - at most 10 mV
     - 7.46 mV
     - slow
     - loop_filter bench, schematic
   * - pump_match (trims 0, 3, 7)
     - at most 5%
     - 3.77%
     - slow
     - charge_pump bench, schematic
   * - pfd_reset
     - 150 to 250 ps
     - 159 to 244 ps
     - fast and slow
     - pfd bench, schematic
   * - divider_speed
     - at least 4.25 GHz
     - 16.05 GHz
     - slow
     - cml_div2 bench, schematic
   * - divider_count
     - 0 cycles
     - 0
     - every corner
     - vco bench, the real divider at every point
   * - counter_count, counter_switch
     - 0 cycles
     - 0
     - every corner
     - cmos_div bench, schematic
   * - shifter_delay
     - at most 2 ns
     - 1.32 ns
     - slow
     - level_up bench, schematic
   * - pump_hold
     - at most 50 mV
     - 47.00 mV
     - fast
     - pump_hold deck (PFD, pump at trim 7 and filter, reference stopped, pump_off on the
       logic's edge), schematic
   * - buffer_edges, buffer_edges_cold, buffer_edges_hot
     - 0 edges lost at 1.6 GHz
     - 0
     - every corner, and slow at −40 and 125 °C
     - buffer bench (the ring's swing through its load resistance into 100 fF), schematic
   * - buffer_delay (stretch)
     - at most 625 ps
     - 383.9 ps
     - slow (383.7 ps at −40 °C)
     - buffer bench, schematic

Power is taken over the last 20 reference cycles of the loop_whole run, at 1.6 GHz in lock, from
both supplies of the analog top level, which the power row holds to 23.8 mW. It leaves out the
logic, which the logic_power row holds to 1.2 mW with the typical Liberty; the two rows make
the specification's 25 mW. The OpenROAD flow puts the logic at 1.82 mW with the slow Liberty
and 2.76 mW with the fast one, in lock at 1.6 GHz (ref_logic and fb_clk at 50 MHz, div4_clk at
400 MHz, input activity 0.1). With the logic's slow-Liberty figure the IP takes 24.54 mW, and
with its fast-Liberty figure 25.48 mW. The logic has not been run with the typical Liberty, so
logic_power has no figure yet and stands in ``signoff/pending``. Power in standby has not been
simulated.

In the loop_whole run of the CI run of 22d96d1 the ring ran at 1.5861 GHz during the preset in
band 24, 0.87% under 1.6 GHz. The crystal path started from its warm-up with the first reference
edge after enable 1.9 ns ahead of the first feedback edge, and the error fell under 100 ps
0.508 µs after enable and stayed within 71.04 ps over the last 20 reference cycles.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 22 40 18 20

   * - Event
     - Sequence
     - Time
     - Source
   * - Crystal start-up
     - Growth from thermal noise to the regulated swing.
     - 0.57 to 0.68 ms
     - computed from −R (see `Start-up time`_)
   * - Crystal qualification
     - ref_logic starts when the swing passes about half its regulated value, then the
       sequencer counts 1024 reference cycles and sets xtal_ready.
     - 20.5 µs
     - logic
   * - Band search
     - Four rates, six windows each (five binary steps and the neighbour across 64 counts), each
       window 8 settling and 64 counting cycles, preset held and pump off.
     - 34.6 µs
     - logic
   * - Cold lock from xtal_ready
     - The four searches, 8 cycles of preset, then lock to within 100 ps.
     - at most 36.3 µs
     - model, row cold_lock (`Results`_)
   * - locked
     - Rises after two 64-cycle windows with exactly 64 fb_clk edges, after 8 settling cycles.
     - 2.7 µs at the earliest
     - logic
   * - Rate change
     - A write of rate loads the stored n and band and keeps vctrl.
     - at most 1.54 µs to 100 ps, to an adjacent rate
     - model, row relock (`Results`_)
   * - Rate change with preset
     - As above, with 8 cycles of preset first (for comparison).
     - 0.52 to 1.86 µs to 100 ps
     - model, clean-clone CI run of 30b0bc8 of the first drawn ring
   * - Wake from standby
     - 8 cycles of preset, then the loop closes on the stored band.
     - 160 ns and relock
     - logic
   * - Reference loss
     - N/2 div4_clk edges (2 reference periods in lock) with no reference edge raise ref_lost
       and clear locked. pump_off holds the PFD reset, and vctrl drifts by at most 47.0 mV
       over the next 2 µs (trim 7, fast).
     - 40 ns and two div4_clk cycles
     - logic; pump_hold deck, schematic
   * - Reference return
     - The crystal is qualified again for 1024 cycles, then the loop relocks as after a wake.
     - 20.5 µs and relock
     - logic

Lock windows open and close on the falling edge of ref_logic, half a period away from the
coinciding rising edges of ref and fb_clk, because a window bounded by rising edges would count
63, 64 or 65 at random. A rate whose best band misses 64 counts by more than 4 sets its fail bit
and cal_fail and is never closed. The loop stays open (parked) at such a rate until a band is
written over the bus or the search is run again.

The relock after a wake is not modelled with the ring starting from standby. The preset relock
above is the nearest figure. The reference-loss monitor is armed only while the loop is closed,
and its threshold of N/2 edges holds with the ring up to 1.8 times its nominal frequency.

Standby turns the ring, dividers and pump off and holds ref_loop low. The crystal keeps running,
and ref_logic, the registers and the band codes are kept.

Crystal oscillator
------------------

xtal_osc is carried from the oscillator block of Fig. 3 and the staggered output buffer of
Figs. 5 and 6 of "Design features of high-frequency CMOS ICs for crystal-stabilized oscillators"
(Verbitsky, Virozub, Voshchinkin, Zolotarevsky, Samotovka, Samotovka). Two weak MOS feedback
devices bias the first inverter. The first inverter has a deliberately low gm to limit the
crystal's drive, and a widened second inverter restores the gain. Each output driver staggers
its PMOS and NMOS gates so that they never conduct together, and disable acts from the input
stage on.

.. list-table:: Port changes from the published IC
   :header-rows: 1
   :widths: 16 26 30 28

   * - Item
     - Published IC
     - xtal_osc
     - Reason
   * - Supply
     - One supply, 3 V at least.
     - The amplifier and the amplitude detector run on vddh (2.5 V). The second inverter,
       gating and drivers run on vdd (1.2 V).
     - The kit's thick-oxide devices take the crystal's bias and swing. The outputs feed the
       1.2 V PFD and logic with no level shifter.
   * - Frequency
     - 1.0 to 75 MHz.
     - 50 MHz only.
     - The frequency plan rests on one reference. The pin capacitors and the first inverter's
       gm are sized for it.
   * - Load capacitance
     - External capacitors Cg and Cd on the crystal pins (Fig. 1). F_OUT is specified into
       15 pF.
     - 8.4 pF of cap_cmim on each pin, about 10 pF with pad, board and amplifier, for a crystal
       with CL near 6 pF. ref_loop drives the PFD input and ref_logic the logic's clock tree,
       loaded in the xo bench with one inverter and 20 fF or 100 fF of wire.
     - No part beside the crystal is placed on the board, and both outputs stay on chip.
   * - Drive limit
     - The first inverter's low W/L alone.
     - The low-gm first inverter and an amplitude regulator. A peak detector on xin throttles
       the inverter's current source and holds xin near 0.4 V peak.
     - The gm needed for three times the maximum ESR at slow, with C0 included, would
       otherwise swing xin to the rails and dissipate several hundred µW in the crystal.
   * - Bias point
     - Mid-supply.
     - Near 1.6 V, because the first inverter's NMOS source stands on its current source.
     - The swing of about 0.4 V peak stays clear of both rails.
   * - Second inverter
     - Widened, driven from the first inverter's output.
     - Widened, ac-coupled from xin and self-biased on vdd.
     - xout clips on vddh, and the stage translates to 1.2 V.
   * - Disable
     - IN low stops the oscillation from the input stage and puts F_OUT in a third state.
     - en low stops the amplifier from the input stage (xin parked low). oe low holds ref_loop
       low while ref_logic runs. en is tied on in the IP.
     - Standby keeps the crystal running and gates only the loop's reference, so the logic
       keeps its clock. An on-chip output needs a defined level rather than a third state.
   * - Outputs
     - One, F_OUT.
     - Two, ref_loop (gated by oe) and ref_logic (gated by amplitude-good).
     - ref_logic starts only once the swing is large enough, so no runt pulse reaches the
       sequencer.

The amplifier was sized with the whole expression for the negative resistance,
−R = gm·C1·C2/((gm·C0)² + ω²·(C1·C2 + C0·(C1 + C2))²), where C0 is the crystal's Cp plus the
pin-to-pin stray. The shortcut gm/(ω²·C1·C2) leaves out C0 and overstates −R by half.

The published figures below are typed in from the table "Parameters of the high-frequency CMOS
ICs" of the same paper (column "Developed products"). They are given as context and are not
limits of this design.

.. list-table:: Comparison with the published IC
   :header-rows: 1
   :widths: 22 24 54

   * - Parameter
     - Published IC
     - xtal_osc (xo bench, schematic, clean-clone CI run of 30b0bc8; xtal_osc and the xo
       bench's measurements have not changed since)
   * - Dynamic current
     - at most 0.42 mA/MHz
     - 0.0036 to 0.0050 mA/MHz. This is the whole supply current in steady oscillation (0.18
       to 0.25 mA from both supplies) divided by 50 MHz, mostly the regulated bias of the
       first inverter. The published figure includes charging 15 pF at 3 V, so the two are not
       the same quantity.
   * - Frequency range
     - 1.0 to 75 MHz at 15 pF
     - 50 MHz only.
   * - Symmetry at mid-supply
     - 49 to 51%
     - 49.7 to 52.3% on ref_logic. No row limits it, because the PFD and the lock windows use
       one edge each.
   * - Disable time
     - at most 100 ns (15 pF, 10 kΩ)
     - ref_loop is at 0 V from 2 ns after oe falls at every corner, which is when the bench
       starts to look. The level shifter before oe adds up to 1.32 ns.
   * - Enable time
     - at most 100 ns (15 pF, 10 kΩ)
     - Not measured.

With en low the amplifier draws 0.031 µA or less. In steady oscillation the crystal's motional
current is 1.80 to 2.11 mA peak and xin swings 0.38 to 0.46 V peak.

Start-up time
~~~~~~~~~~~~~

The swing grows by one e-fold in 2·Ls/(Rn − Rs), where Rn is the magnitude of the negative
resistance. With Ls = 3.38 mH (3 fF at 50 MHz), a typical
Rs of 30 Ω and Rn of 174.8 Ω (slow, 125 °C, xo bench, clean-clone CI run of 22d96d1) to
202.3 Ω (typical, the same bench in that of 30b0bc8),
an e-fold takes 39 to 47 µs. From the motional branch's thermal current, sqrt(kT/Ls) or about
1 nA, to the steady 2 mA peak is 14.5 e-folds, so start-up takes 0.57 to 0.68 ms. A crystal at
the 50 Ω maximum ESR at slow takes 54 µs an e-fold and 0.79 ms. The −R figures are small-signal
values at the operating point, and the regulator lowers the gain as the swing nears its final
value, so the last e-fold is slower.

The long start-up run (make xo-startup, typical, schematic) starts the crystal at 30% of its
steady swing (0.60 mA of a 2.04 mA steady peak). Its swing grew at 29.7 /ms over 2 to 12 µs (an
e-fold of 33.7 µs), ref_logic gave its first edge at 18.8 µs and 709 edges without a runt, and the
run stopped on its time step at 33.0 µs with the swing at 1.33 mA, so no single run reaches 90% of
the final swing. A start from 65% at half the time step ran 25 µs without a stall and grew from
1.30 to 1.67 mA. The noise-level run (make xo-startup-noise) simulated 150 µs from 1 nA and grew at
31.7 /ms (an e-fold of 31.5 µs), which agrees with the 31.4 µs that −R gives at the typical board
(245 Ω), and from that rate 1 nA takes 419 to 448 µs to reach 30% of the swing. Start-up from
noise at typical is therefore about 0.5 ms, joined from these part runs and the computed growth.
The e-fold figures above are for the slow and worst-case boards.

Benches that need the reference start the crystal at its steady amplitude from stated initial
conditions (the motional current's phase and magnitude), so they do not spend a millisecond on
start-up.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Part
     - Area (µm²)
     - Basis
   * - ring_vco
     - 59,657
     - Drawn, DRC and LVS clean (signoff run of signoff/ring_vco.toml in the clean-clone CI run
       of ccc965e). The revised ring is 282.4 µm by 211.3 µm with its tail section, its
       20 pF tail filter and the substrate tie under its gate capacitors; the first drawn ring
       was 10,955 µm².
   * - xtal_osc
     - 41,456
     - Capacitors and resistors of the schematic, of which 26,912 µm² is the 40 pF bypass of
       the first inverter's source and 11,250 µm² the two pin capacitors.
   * - loop_filter
     - 30,440
     - Capacitors and resistor of the schematic.
   * - bias
     - 7,724
     - Capacitors and resistors of the schematic.
   * - cml_to_cmos ×5, cml_div2 ×3, charge_pump, vtoi
     - 4,079
     - Capacitors and resistors of the schematics.
   * - easel_logic
     - 23,732
     - Standard-cell area after routing in the OpenROAD flow (1,339 cells without fillers, core
       54,232 µm²), flow bench of the clean-clone CI run of 7de3788.

The undrawn blocks' figures count their capacitors and resistors as drawn devices (w·l) and
leave out transistors, wiring and spacing. The whole IP therefore needs more than the
167,000 µm² that the table sums to. The top level's wire loads were estimated for a 300 µm by
200 µm floorplan, which is smaller than the capacitors alone, so they may be low.

The ring's DRC ran without antenna rules and without density rules. The kit's deck judges
LU.b (N+Activ in PWell within 20 µm of a substrate tie) shape by shape; ``layout/latchup.py``
judges every part of each shape, and ``tests/test_latchup.py`` finds no part of the ring's
N+Activ out of reach (layout of commit f81fad7).

Figures
-------

.. figure:: tuning_curves.png

   Tuning curves of every band at the three corners (vco bench tables of the clean-clone CI run of 22d96d1, extracted
   ring). The grey band is the CK range. Drawn by ``doc/plots.py``.

.. figure:: phase_noise.png

   Output phase noise by source at the worst corner (fast, 1.6 GHz), an estimate from device
   noise by the model bench of the clean-clone CI run of 22d96d1. Drawn by ``python3 -m model.jitter --plot``.

.. figure:: lock_transient.png

   Lock of the whole transistor loop at 1.6 GHz from the IP's own preset in band 24, with the
   extracted ring (loop_whole bench, typical, clean-clone CI run of 22d96d1). Phase error of fb_clk against ref at each
   reference edge, and vctrl. Drawn by ``python3 doc/lock_plot.py`` from the run folder.

.. figure:: ring_vco_layout.png

   Plan view of the drawn ring (``layout/ring_vco.py``), drawn by ``doc/layout_plot.py`` from
   ``build/gds/ring_vco.gds`` of commit f81fad7.

Unmet rows and open items
-------------------------

One binding row is measured and unmet. It is printed with its best figure and stays listed in
``signoff/pending`` until it is met or three recorded attempts show it out of reach. jitter,
unmet on the first drawn ring (37.2 ps at slow), is met on the revised ring at 5.453 to
6.206 ps.

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - Row
     - Best figure
     - Reason
   * - quadrature
     - 5.889° in the worst of 20 mismatch samples at typical, 8 of 20 over 4°, 0.28° without
       mismatch (clocks deck, extracted revised ring, rebuilt CK buffers, clean-clone CI run
       of 22d96d1)
     - Attempt 3 of 3. The ring's own I-to-Q lag spreads 1.2° (1σ). Each CK buffer's delay
       spreads 3.2 to 5.1 ps against the 1.2 ps that 4° needs: 2.5 to 3.0 ps from its MOS
       devices, which follow its tail current from the bias block's ib_buf output, and 1.6 to
       2.3 ps from its HBTs (make clocks-mismatch, one device class at a time, 20 seeds,
       commit 810d51d). Attempt 1 (single-ended buffers) gave 10.68° and attempt 2
       (differential input stage with resistor tails) 8.694°. The analysis of the three is in
       the design notes.

The following are known and not yet closed. Each stands in ``signoff/pending``.

- logic_power has no figure: the flow bench gives the logic's power with the slow Liberty
  (1.82 mW) and the fast one (2.76 mW), both over the row's 1.2 mW, and not with the typical
  Liberty, where the row is judged.
- cml_to_cmos reads in_p − in_n through a degenerated pair with constant tail currents, so
  supply ripple reaches the pair's collector whole. 20 mV peak at 50 MHz on vddh moves the ck0
  edge by 17.92 ps at typical, 19.07 ps at slow and 13.24 ps at fast, with no edge lost (ripple
  deck, signoff sim at each corner, commit 810d51d, extracted ring, not part of
  ``signoff run``).
- The transistor loop locks with fb 30 to 54 ps late where the model gives about 3 ps. Pump
  switching is not in the model, and the pump's dummy follower reads up to 28 mV low at 0.85 V
  at slow. The reference spur is 23 dB under its row, so the follower was not trimmed.
- κ spreads from −26% to +11% of typical against the planned −15% to +25%. Bandwidth, peaking
  and calibration hold at every corner.
- At the crossings of the ranges (make crossings, schematic blocks, extracted ring) the filter
  and bias presets miss by up to 31.5 mV at slow and −40 °C, the PFD reset pulse is 289 ps
  there, the pump mismatch is 8.95% at fast, 125 °C and low supply, and the crystal bench
  stops on the simulator at fast, 125 °C and low supply. No row yet calibrates at one temperature and supply extreme and
  locks at the other.
- No single start-up run of the crystal reaches 90% of its final swing (see `Start-up time`_).
- The amplitude-good gate on ref_logic is exercised only by the start-up run, whose growing
  swing gave ref_logic's first edge at 18.8 µs and no runt.
- Jitter leaves out PFD edge noise, the CML dividers and the crystal amplifier's own noise.
- The crystal's motional capacitance (3 fF) and the model's preset resistances are assumed, not
  measured. No maker's data sheet found gives C1 for a 50 MHz fundamental SMD crystal, and
  start-up time scales as 1/C1.
- The top level's wire loads assume a 300 µm by 200 µm floorplan, which may be small.

HBT self-heating is left out of every run (selft=0). The ring alone with self-heating at slow and
125 °C (make ring-selfheat, extraction) moved by at most +0.06%, so the range margins need not
carry it.
