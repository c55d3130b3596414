# easel-strobe

easel-strobe is the clock source of a DRAM interface PHY on IHP SG13G2. It is an integer-N
charge-pump PLL that makes quadrature CK at 1.0, 1.2, 1.4 and 1.6 GHz from a 50 MHz crystal. A
two-stage differential npn13G2 ring gives I and Q directly and is band-switched by cap_cmim loads.
Two CML dividers by 2 and a CMOS divider by 5 to 8 close the loop, so N runs from 20 to 32. The
ring tunes by a fixed fraction of its frequency, so Kvco/N and with it the planned 2.2 MHz
bandwidth are the same at every rate. The reference is an on-chip Pierce amplifier with
two weak feedback devices, a deliberately low-gm first inverter, a widened second stage, an
amplitude regulator and break-before-make output drivers.

```
 crystal ── xtal_osc ── ref_loop ─┐           ┌─ i_p/i_n ── cml_to_cmos x2 ── ck0, ck180
  50 MHz     │ ref_logic         pfd ─ charge_pump ─ loop_filter ─ vtoi ─ ring_vco ─┤
             └── logic           ▲ fb                               ▲ band  └─ q_p/q_n ── cml_to_cmos x2 ── ck90, ck270
                                 │                                  │              │
                            cmos_div /5..8 ── cml_to_cmos ── cml_div2 ── cml_div2 ─┘
 bias (bandgap V_BG/R and constant gm) feeds every analog block; level_up carries 1.2 V controls into the 2.5 V blocks
```

Every block is a hand-written SPICE subcircuit in `circuits/`, one block a file, and
`circuits/easel_strobe.spice` only instantiates them. The crystal, with its pads and ESD diodes,
is a bench fixture in `benches/crystal.spice`. The control logic is synthesisable
SystemVerilog in `rtl/` (top module `easel_logic`), and the phase-domain model is Python in
`model/`. The datasheet is `doc/datasheet.rst`.

## Control logic

The logic runs from ref_logic (50 MHz), counts fb_clk in its own domain and watches for a lost
reference in the div4_clk domain. After reset it qualifies the crystal for 1024 reference
cycles, searches a band for each of the four rates (a binary search over the five band bits
with 64-cycle windows, then the neighbour on the other side of 64 counts, the nearer kept),
loads the current rate and closes the loop. Lock windows open and close on the falling edge of
ref_logic, and locked rises after two windows of exactly 64 fb_clk edges. A reference that is
silent for N/2 div4_clk edges raises ref_lost, and pump_off holds the PFD's flip-flops in
reset without the reference clock, so the pump stops. Every signal that enters another domain passes a two-flop synchroniser. The first bus
access must come three cycles after reset.

| Port | Direction | Width | Clock | Function |
|---|---|---|---|---|
| ref_logic | in | 1 | | reference clock of the logic, 50 MHz |
| fb_clk | in | 1 | | divider output, counted |
| div4_clk | in | 1 | | ÷4 output, clock of the reference-loss monitor |
| rst_n | in | 1 | async | reset, active low |
| address | in | 4 | ref_logic | register address |
| write_data | in | 6 | ref_logic | write data |
| write | in | 1 | ref_logic | write strobe, taken on the rising edge |
| read | in | 1 | ref_logic | read strobe; read_data is valid after that rising edge |
| read_data | out | 6 | ref_logic | registered read data |
| band | out | 5 | ref_logic | ring band |
| sel | out | 2 | ref_logic | cmos_div modulus select, n/4 − 5 |
| trim | out | 3 | ref_logic | pump trim |
| div_rst | out | 1 | ref_logic | divider reset, high during cold qualification and standby |
| preset | out | 1 | ref_logic | filter preset to vref |
| pfd_en | out | 1 | ref_logic | PFD enable, high only while the loop is closed |
| pump_off | out | 1 | div4_clk | pump off at once on a loss of reference |
| pll_en | out | 1 | ref_logic | ring, vtoi, dividers and pump enable, low during cold qualification and standby |
| xo_oe | out | 1 | ref_logic | ref_loop enable of xtal_osc, low during qualification and standby |
| ref_lost | out | 1 | div4_clk | reference lost |
| status | out | 6 | ref_logic | the status register's bits; bit 3 (locked) is also cleared by the monitor without a clock |

xtal_osc en is tied on at the top level, because standby keeps the crystal running.

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0 | rate | 1:0 | 0 | read, write | current rate; every write is a load |
| 1 | control | 0 standby, 1 calibrate | 0 | read, write | calibrate reads 1 until the search starts |
| 2 | status | 0 xtal_ready, 1 cal_done, 2 cal_fail, 3 locked, 4 lock_lost, 5 ref_lost | 0 | read | a read clears bits 4 and 5 on the same edge that captures them |
| 3 | fail | 3:0 | 0 | read | one bit a rate, set when its best band misses 64 by more than 4 counts |
| 4 to 7 | n0 to n3 | 5:2 | 20, 24, 28, 32 | read, write | divide ratio; bits 1:0 read 0, and n must be 20, 24, 28 or 32 |
| 8 to 11 | band0 to band3 | 4:0 | 16 | read, write | written by the search or the bus; a bus write clears that rate's fail bit |
| 12 to 15 | trim0 to trim3 | 2:0 | 3 | read, write | pump trim |

status bit 2 (cal_fail) is the OR of the fail register. A read of status clears lock_lost and
ref_lost.

## Model

The phase-domain model in `model/` takes every parameter from block benches that
`benches/model.py` runs at the same corner: the band table from the vco bench on the ring's real
loads, the pump currents at every trim and its leakage, the PFD reset pulse and dead zone, R, C
and C2 fitted to the loop filter's simulated impedance, and the divider's delay and limit. Its
linear part gives bandwidth, peaking and phase margin at each rate. Its event-driven part runs on
absolute time, integrates the ring's phase between PFD, pump, filter and divider events, and gives
relock, the band search, cold lock and the response to a stated start. The same event-driven
part is the analog side of the logic bench (cocotb on Icarus). Jitter is an estimate from device
noise: the ring's impulse sensitivity from small charge kicks in one transient, and .noise of
each block at its bias point, shaped by the model's transfer functions
(`doc/phase_noise.png`).

## Drawn ring

ring_vco is the one block drawn so far. `layout/ring_vco.py` is a short KLayout script that
places the kit's PCells and the npn13G2 cells of `sg13g2_pr.gds` and draws its own wires, taking
every size and the number of HBT instances from `circuits/ring_vco.spice`. The Q stage mirrors
the I stage, and each differential pair is a checkerboard of four separate Nx=1 instances a
transistor, mirrored left to right. Each latch transistor's emitters run on a strap of their
own to its 65 Ω resistor. All four outputs carry the same capacitor bank (one cell placed with
mirroring). The tail section is drawn in rows beside the core, with the input pairs' tails and
the gain cell on the right and the cross pairs' tails on the left, and every device of the I
half has its twin at the mirror position in the Q half. The gain cell's steering pairs are
interleaved ABBA ABBA in their row, and its level diodes form one common-centroid group across
the I and Q halves. The tail filter (xrf, and 20 pF of
thick-oxide gate capacitance under three MIMs), the level capacitor and the band inverters sit
in a band below the lower capacitor bank, with a substrate tie along both sides of its row of
gate capacitors. The cell is 282.4 µm by 211.3 µm.

`make layout` writes `build/gds/ring_vco.gds`, extracts it with `signoff extract` and writes `build/extracted/own/ring_vco.spice` through
`layout/extracted.py`: Magic's netlist with the parallel MOS fingers merged into one device
each and selft=0 on the HBTs, as in the schematic, with every wiring capacitor kept. Every
bench that uses the ring simulates that netlist, inside and outside `signoff run`.
`signoff/ring_vco.toml` signs the ring off as an analog block of its own: DRC, LVS,
capacitance-only extraction, the ring_top row on the ring bench (the extracted ring with its
real next stages, vtoi and bias from `circuits/`), and a planted layout fault.

The fixed capacitors (75 fF) and the band unit (11.22 fF) were set on the extraction, which adds
about 52 fF to each output and 33 to 55 fF to each tail node (see `doc/design_notes.rst`).
The plan view is in `doc/ring_vco_layout.png`, which `python3 doc/layout_plot.py build/gds/ring_vco.gds doc/ring_vco_layout.png` draws
(drawn from the layout of commit f81fad7).

## Results

Every figure below comes from the clean-clone `.ci/run` of commit 22d96d1 (`signoff run
signoff/easel_strobe.toml` and `signoff run signoff/ring_vco.toml` side by side, 8 cores),
unless its row says otherwise, and gives the worst of the typical, slow and fast corners.
Every bench that holds the ring simulates its extraction (the project's netlist from Magic's,
see above); the other blocks are schematics with junction areas and estimated wire loads.
Model figures come from the phase-domain model fitted at that corner to block benches of the
same run.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| range_low | at most 1.0 GHz | 0.8806 GHz | fast | vco bench, extracted ring |
| range_high | at least 1.6 GHz | 1.881 GHz | slow | vco bench, extracted ring |
| band_overlap | at least 2% | 11.42% | slow | vco bench, extracted ring |
| xo_negative_resistance | at least 150 Ω | 174.8 Ω | slow, 125 °C | xo bench, schematic |
| xo_drive (stretch) | at most 100 µW | 65.88 µW | fast | xo bench, schematic |
| bandwidth | 1.5 to 3.0 MHz | 1.914 to 2.418 MHz | slow | model |
| peaking | at most 2 dB | 1.706 dB | fast | model |
| relock | at most 3 µs | 1.54 µs | slow | model, event-driven |
| calibration | at most 4 counts | 1 count | slow and fast | model, band search on the corner's table |
| cold_lock (stretch) | at most 40 µs | 36.3 µs | slow | model, event-driven |
| jitter | at most 12 ps | 6.206 ps (5.453 at slow, 6.134 at typical) | fast | model, estimate from device noise |
| quadrature | at most 4 deg, 20 mismatch samples | 5.889 deg, unmet (1.010 to 5.889, 8 of 20 over) | typical, sample 18 | clocks deck, extracted ring |
| duty (stretch) | 47 to 53% | 51.47% (50.21% at slow, 50.59% at typical) | fast | clocks deck, extracted ring |
| ring_top (ring_vco) | at least 1.6 GHz | met, SIGNOFF PASS | every corner | ring bench of signoff/ring_vco.toml, extracted ring |
| lock_typical | at most 100 ps | 71.04 ps | typical | loop_whole bench, extracted ring |
| power | at most 23.8 mW | 22.717 mW | typical | loop_whole bench, analog top level, extracted ring |
| logic_power | at most 1.2 mW | not built (1.82 mW with the slow Liberty, 2.76 mW with the fast one) | typical Liberty | flow bench, OpenROAD flow on the control logic; no typical-Liberty run |
| model_agreement | at most 20% | 7.22% | typical | loop_whole bench against the model |
| lock_settle | at most 100 ps | 47.79 ps | slow | loop bench settling run (ring and dividers behavioural, fitted at the corner) |
| lock_count | 0 cycles | 0 | every corner | loop bench, ten cycles on transistors |
| lock_sign | correction opposes the offset | yes | every corner | loop bench, ten cycles on transistors |
| reference_spur | at most −35 dBc | −64.35 dBc | fast | loop bench, ten cycles on transistors |
| model_agreement_corners | at most 20% | 11.73% (7.917% at best) | slow | loop bench settling run against the model |
| logic_bench, logic_cases | no failure, at least 8 cases | 0 failures in 18 cases | | logic bench, cocotb on Icarus |
| logic_reset, logic_reset_checked | no unknown output | 0 of 29 | | reset test, Icarus |
| flow_routing, flow_setup, flow_hold | no violation, no negative slack | 0 violations, +0.1442 ns setup, +0.1044 ns hold | setup at slow, hold at fast Liberty | flow bench, OpenROAD flow on the control logic |
| tail_noise_100k (own) | at most 150 nV/√Hz | 96.78 nV/√Hz | fast | tail_noise bench, .noise of the ring's tail chain with vtoi and bias, extracted ring |
| tail_noise_1m (own) | at most 45 nV/√Hz | 43.32 nV/√Hz (36.51 at fast) | slow | tail_noise bench, extracted ring |
| ring_enable (own) | at most 4.5% | 1.99% | slow, −40 °C | ring_enable deck, extracted ring |
| noise_method, noise_method_floor (own) | ratio 0.8 to 1.25, floor at most 0.05 | 1.089, floor 1.0e-6 | typical | noise_check bench, 400 cycles with a seeded white current into i_p, extracted ring |
| drift_vctrl_low, drift_vctrl_high (own) | 0.35 to 0.85 V | 0.5247 to 0.6694 V | slow | drift bench, band search at one temperature end and lock at the other, both ways, extracted ring |
| preset_peaking (own) | at most 2 dB | 1.483 dB | fast | linear bench, the model's linear loop at loop_whole's preset state |
| icp_r (own) | 72 mV ± 5% | 73.1 mV | slow | bias bench, schematic |
| vref_preset_high, vref_preset_low (own) | at most 10 mV | 2.5 and 2.9 mV | slow | bias bench, schematic |
| filter_preset (own) | at most 10 mV | 7.46 mV | slow | loop_filter bench, schematic |
| pump_match (own, trims 0, 3, 7) | at most 5% | 3.77% | slow | charge_pump bench, schematic |
| pfd_reset (own) | 150 to 250 ps | 159 to 244 ps | fast and slow | pfd bench, schematic |
| divider_speed (own) | at least 4.25 GHz | 16.05 GHz | slow | cml_div2 bench, schematic |
| divider_count (own) | 0 cycles | 0 | every corner | vco bench, the real divider at every point |
| counter_count, counter_switch (own) | 0 cycles | 0 | every corner | cmos_div bench, schematic |
| shifter_delay (own) | at most 2 ns | 1.32 ns | slow | level_up bench, schematic |
| buffer_edges, buffer_edges_cold, buffer_edges_hot (own) | 0 edges lost at 1.6 GHz | 0 | every corner, and slow at −40 and 125 °C | buffer bench, the ring's swing through its load resistance into 100 fF, schematic |
| buffer_delay (own, stretch) | at most 625 ps | 383.9 ps | slow (383.7 ps at −40 °C) | buffer bench, schematic |
| pump_hold (own) | at most 50 mV | 47.00 mV | fast | pump_hold deck, PFD, pump at trim 7 and filter with the reference stopped and pump_off on the logic's edge, schematic |

One binding row is measured and unmet, and listed with its best figure in `signoff/pending`:
quadrature meets 4 deg without mismatch (0.28 deg) but not under it, because each CK buffer's
delay spreads 3.2 to 5.1 ps (1σ) in the deck, mostly from its MOS devices and tail current,
and the ring's own I-to-Q lag 1.2 deg (design notes). The jitter estimate is 5.453 to 6.206 ps,
97 to 98% of it from the ring, whose split tails now keep their noise referred to vctrl
under 45 nV/√Hz at 1 MHz. The five planted faults (`tests/faults/`) are each caught by the same
run: a filter resistor a quarter long by preset_peaking (the linear loop at loop_whole's preset
state), the pump's up gates swapped by pump_match, the PFD's hold input cut from pump_off by
pump_hold, a lock window on the rising edge of ref_logic by the logic bench's skew sweep, and
band 0's switch drains left off their capacitors in the ring's layout by LVS.

The drawn ring passes DRC (without antenna and density rules), LVS and its capacitance-only
extraction, and covers 59,657 µm² (from `signoff run signoff/ring_vco.toml`), which signs it
off (SIGNOFF PASS, clean-clone CI run of ccc965e). The kit's deck judges LU.b (N+Activ
in PWell within 20 µm of a substrate tie) shape by shape and passes a shape that touches the
tie region anywhere; `layout/latchup.py` judges every part of each shape. On the layout of
ccc965e it finds none of the ring's 102 N+Activ shapes in PWell with a part out of reach, and
`tests/test_latchup.py` judges the built ring so in every test run. The largest step between adjacent bands is 5.30, 5.12 and 5.27% at typical, slow and
fast. The ripple deck (20 mV peak at 50 MHz on vddh, which feeds the ring, its bias and the CK
buffers) moves ck0's edge by 17.92 ps at typical, 19.07 ps at slow and 13.24 ps at fast, with
no edge lost (`signoff sim signoff/easel_strobe.toml ripple --corner C --samples 0`, extracted
ring, run outside `signoff run`, which runs no bench that no row reads); the buffer's constant
tail current lets the ripple reach its pair's collector whole (row buffer-common-mode in
`signoff/pending`).

The control logic goes through the stock OpenROAD flow in the flow bench on two threads:
1,339 cells and 1.82 mW with the slow Liberty and 2.76 mW with the fast one in lock at
1.6 GHz (flow bench, in 312 s), and 23,732 µm² of standard cells (flow bench, clean-clone CI run
of c6c62bc; the logic has not changed since). That replaces the plan's 0.5 mW for the logic.
With the logic's slow-Liberty figure the IP takes 24.54 mW, and with its fast-Liberty figure
25.48 mW. The logic has not been run with the typical Liberty, where the logic_power row holds
it to 1.2 mW beside the power row's 23.8 mW for the analog top level, so logic_power is listed
in `signoff/pending` as not built. The datasheet gives the rest of the area.

The tuning curves of every band at the three corners are in `doc/tuning_curves.png`, which
`doc/plots.py` draws from the vco bench's tables of that run, and the phase noise by source at
the worst corner is in `doc/phase_noise.png`, which `python3 -m model.jitter --plot` draws
from the model bench's run folder. The lock transient of loop_whole is in
`doc/lock_transient.png`, which `python3 doc/lock_plot.py RUN_FOLDER doc/lock_transient.png`
draws from a loop_whole run folder (loop.txt, loop.sp and run.json).

The loop_whole bench runs the whole transistor deck at 1.6 GHz (N = 32) inside `signoff run`
at the typical corner. It starts from the IP's own preset in band 24, the band that the typical
table gives for 1.6 GHz at 0.6 V (0.87% slow in this run, 1.5861 GHz), releases the preset and
enables the PFD after two reference cycles. The crystal path starts from the state of a 1 µs
warm-up of the crystal and xtal_osc alone, restarted so that the first reference edge after
enable leads the first feedback edge by 1.9 ns, and the pump starts upward as the slow band
needs. In the CI run the error fell under 100 ps 0.508 µs after enable, the largest error
over the last 20 reference cycles was 71.04 ps, and the model, whose own settling from the
same start takes 0.500 µs, agreed within 7.22%. The error was still falling through the hold,
from 71.0 to 39.2 ps, towards the transistor loop's offset of 30 to 54 ps (row
model-lock-offset): with the rebuilt CK buffers on the ring, band 24 runs 0.26% slower than
with the previous ones (1.5902 GHz in the run of bbbea1a, where the error fell under 100 ps
after 0.348 µs and lock_typical was 28.71 ps), so the frequency error at enable adds to the
starting phase error for longer. The model is started from the run's own state at enable
and driven by the run's own reference edges, and model_agreement is the largest difference
between the two phase errors over the run, in percent of the starting error. The stop is
1.0 µs at 10 ps steps, which leaves 0.54 µs of settling before the 20-cycle hold:
100,037 time points for 2273 s of CPU in that run. If the loop has not settled by the
hold, lock_typical fails. The bench's minutes (100) are its only limit on the wall clock.

## CI

The clean-clone `.ci/run` of commit 22d96d1, in a fresh folder with an empty HOME on this
machine's 8 cores, passed (SIGNOFF OPEN for `signoff/easel_strobe.toml`, whose one failing row,
quadrature, is in `signoff/pending`, and SIGNOFF PASS for `signoff/ring_vco.toml`) and printed
2943 s (49.0 minutes) of wall and 22,008 s (366.8 minutes) of CPU. The wall is the setup
(installs and the ring's layout, with the tests beside the sign-off), the spec stage (2783 s,
set by loop_whole, which starts first and took 46.3 minutes) and the faults stage (154 s).
The project's budget is 55 minutes of wall and 300 of CPU, with an aim of 45 minutes, so the
wall is met and the CPU is not (row ci-cpu in `signoff/pending`). The benches that hold the
revised ring set the CPU: the vco bench at three corners, the model and loop benches at three
corners, loop_whole and the drift bench. A deck above 60 °C is solved at its own temperature
first and swept up from 27 °C only where that fails, which halved the vco bench at slow (4303
to 2147 s), and the loop bench's ten cycles start from its alignment run's operating point.
The rebuilt CK buffers, with one instance a device past the first inverter, cost about what the
previous ones did; with every CMOS device as four instances they had taken the same CI to 76.1
minutes of wall and 550.6 of CPU (commit 5bcc4cd). A busier machine gave 87 minutes of wall
and 623 minutes of CPU for an earlier tree, where the ring bench at slow ran past its 20
minutes. The clean-clone `.ci/run` of 3719078, whose circuits and benches are those of 22d96d1
and which gave the same figures (71.04 ps over loop_whole's 100,037 points), passed with the
same two verdicts and printed 4616 s (76.9 minutes) of wall and 33,679 s (561.3 minutes) of CPU:
loop_whole took 3575 s and the vco bench 2072, 3392 and 2228 s, about 1.6 times the CPU for
the same work, so the 76.1 minutes of 5bcc4cd cannot be laid on its four instances alone.
The clean-clone `.ci/run` of ccc965e, with the ring's added substrate tie and the same
figures again (area aside, 59,657 µm²), passed with the same verdicts and printed 3904 s
(65.1 minutes) of wall and 27,375 s (456.3 minutes) of CPU: loop_whole took 2995 s and the vco
bench 1429, 2397 and 1549 s.
What was tried to shorten the benches is in `doc/design_notes.rst`.

CPU of each bench in seconds in the run of 22d96d1 (cpu_s as printed by the bench, or ngspice's
analysis time for a deck):

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| loop_whole | 2273 | | |
| vco | 1097 | 2119 | 1212 |
| loop | 976 | 1220 | 1163 |
| model | 726 | 1125 | 865 |
| drift | 700 | 421 | 828 |
| noise_check | 959 | | |
| clocks (three corners, and 20 samples at typical) | 61, and 1133 for the 20 samples together | 66 | 94 |
| xo | 273 | 255 | 371 |
| ring (signoff/ring_vco.toml) | 103 | 242 | 115 |
| counter | 227 | 218 | 231 |
| divider | 132 | 96 | 219 |
| linear | 40 | 105 | 47 |
| pfd | 63 | 64 | 64 |
| pump_hold (two runs a corner) | 88 | 85 | 80 |
| ring_enable | | 199 at −40 °C | |
| bias (three temperatures a corner) | 7 | 7 | 7 |
| pump | 25 | 23 | 24 |
| buffer | 2 | 6, with −40 °C | 2 |
| flow | 253 | | |
| logic | 133 | | |

tail_noise prints no CPU figure; each of its .noise runs takes under 30 s.

## Setting up and running

The sign-off command `signoff` must be on the PATH, with ngspice, Icarus Verilog (iverilog
and vvp), Verilator and Yosys, the IHP SG13G2 PDK under `$PDK_ROOT`, and the OpenROAD flow under `$FLOW_HOME` with
openroad and KLayout. The Python packages,
cocotb among them, come from PyPI through `requirements.txt`. Only a final line `SIGNOFF PASS` from `signoff run` means signed off. A line
`SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`, which is
printed with every test run.

On a fresh machine these two commands install the Python packages and do everything:

| Command | What it does |
|---|---|
| `make signoff` | draws and extracts the ring, then runs `signoff run` on each configuration in `signoff/`, side by side (the main job) |
| `make test` | prints `signoff/pending`, runs the pytest tests beside the sign-off, and prints the tests' output and then the sign-off's |

`.ci/run` calls `make test` and prints its wall and CPU time.

While designing, one bench at one corner is run with, for example,
`make vco CORNER=slow` or `signoff sim signoff/easel_strobe.toml vco --corner typical`.
Runs outside `signoff` simulate the ring's extraction, unless `SCHEMATIC=ring_vco` is set,
which takes `circuits/ring_vco.spice` while the ring is changed ahead of its layout.
`make loop-behavioural` closes the loop with the behavioural stand-ins of
`benches/behavioural/blocks.spice`, which exist only to bring the loop up.
`make logic-skew` runs the logic bench's skew sweep alone, and `make flow` runs the control
logic through the OpenROAD flow alone (`flow/run.sh`, into `build/flow`).

Longer runs are make targets outside CI, whose results are recorded in `doc/design_notes.rst`
and `signoff/pending`, failures included: `make crossings` (each block's shortest bench at the
crossings of the ranges, about 75 minutes, summary in `build/crossings.txt`), `make xo-startup`
and `make xo-startup-noise` (the crystal's start-up from 30% of its swing and from noise level),
`make ring-selfheat` (the ring with HBT self-heating at slow and 125 °C), `make clocks-mismatch`
(the clocks deck over 20 seeds with one device class mismatched at a time, summary in
`build/clocks-mismatch.txt`) and `python3 benches/ring_temperature.py` (band 25 at 0.6 V at −40, 27 and 125 °C at each
process corner).

## Layout of the repository

| Path | Content |
|---|---|
| `circuits/` | one subcircuit a block, and the top level |
| `benches/` | bench scripts and decks, the crystal fixture, measurement code |
| `rtl/` | control logic, one module a file |
| `flow/` | the OpenROAD flow script for the control logic, its configuration, SDC and report reader |
| `model/` | phase-domain model: parameters, linear loop, event-driven loop, band search, jitter |
| `layout/` | the ring's layout script and the netlist writer for its extraction |
| `tests/` | pytest tests of the measurement code and the model, stated cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the IP and the drawn ring), the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, plots and their scripts |
