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
silent for N/2 div4_clk edges raises ref_lost, which turns the pump off without the reference
clock. Every signal that enters another domain passes a two-flop synchroniser. The first bus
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
in a band below the lower capacitor bank. The cell is 282.4 µm by 210.5 µm.

`make layout` writes `build/gds/ring_vco.gds`, extracts it with `signoff extract` and writes `build/extracted/own/ring_vco.spice` through
`layout/extracted.py`: Magic's netlist with the parallel MOS fingers merged into one device
each and selft=0 on the HBTs, as in the schematic, with every wiring capacitor kept. Every
bench that uses the ring simulates that netlist, inside and outside `signoff run`.
`signoff/ring_vco.toml` signs the ring off as an analog block of its own: DRC, LVS,
capacitance-only extraction, the ring_top row on the ring bench (the extracted ring with its
real next stages, vtoi and bias from `circuits/`), and a planted layout fault.

The fixed capacitors (75 fF) and the band unit (11.22 fF) were set on the extraction, which adds
about 52 fF to each output and 33 to 55 fF to each tail node (see `doc/design_notes.rst`).
The plan view is in `doc/ring_vco_layout.png`, which `python3 doc/layout_plot.py build/gds/ring_vco.gds doc/ring_vco_layout.png` draws.

## Results

Every figure below comes from the clean-clone `.ci/run` of commit c6c62bc (`signoff run
signoff/easel_strobe.toml` and `signoff run signoff/ring_vco.toml` side by side, 8 cores),
unless its row says otherwise, and gives the worst of the typical, slow and fast corners.
Every bench that holds the ring simulates its extraction (the project's netlist from Magic's,
see above); the other blocks are schematics with junction areas and estimated wire loads.
Model figures come from the phase-domain model fitted at that corner to block benches of the
same run.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| range_low | at most 1.0 GHz | 0.777 GHz | fast | vco bench, extracted ring |
| range_high | at least 1.6 GHz | 2.032 GHz | slow | vco bench, extracted ring |
| band_overlap | at least 2% | 12.6% | slow | vco bench, extracted ring |
| xo_negative_resistance | at least 150 Ω | 174.8 Ω | slow, 125 °C | xo bench, schematic |
| xo_drive (stretch) | at most 100 µW | 65.9 µW | fast | xo bench, schematic |
| bandwidth | 1.5 to 3.0 MHz | 2.27 to 2.62 MHz | slow and fast | model |
| peaking | at most 2 dB | 1.50 dB | fast | model |
| relock | at most 3 µs | 1.52 µs | slow | model, event-driven |
| calibration | at most 4 counts | 1 count | typical | model, band search on the corner's table |
| cold_lock (stretch) | at most 40 µs | 36.4 µs | slow | model, event-driven |
| jitter | at most 12 ps | 37.2 ps, unmet | slow | model, estimate from device noise |
| quadrature | at most 4 deg, 20 mismatch samples | 11.17 deg, unmet (0.54 deg without mismatch) | typical, sample 4 | clocks deck, extracted ring |
| duty (stretch) | 47 to 53% | 51.7% (49.0 to 52.2% under mismatch) | slow | clocks deck, extracted ring |
| ring_top (ring_vco) | at least 1.6 GHz | 2.032 GHz | slow | ring bench of signoff/ring_vco.toml, extracted ring |
| lock_typical | at most 100 ps | 31.95 ps | typical | loop_whole bench, extracted ring |
| power | at most 25 mW | 17.14 mW | typical | loop_whole bench, extracted ring |
| model_agreement | at most 20% | 13.22% | typical | loop_whole bench against the model |
| lock_settle | at most 100 ps | 57.8 ps | slow | loop bench settling run (ring and dividers behavioural, fitted at the corner) |
| lock_count | 0 cycles | 0 | every corner | loop bench, ten cycles on transistors |
| lock_sign | correction opposes the offset | yes | every corner | loop bench, ten cycles on transistors |
| reference_spur | at most −35 dBc | −58.0 dBc | fast | loop bench, ten cycles on transistors |
| model_agreement_corners | at most 20% | 13.45% | typical | loop bench settling run against the model |
| logic_bench, logic_cases | no failure, at least 8 cases | 0 failures in 18 cases | | logic bench, cocotb on Icarus |
| logic_reset, logic_reset_checked | no unknown output | 0 of 29 | | reset test, Icarus |
| flow_routing, flow_setup, flow_hold | no violation, no negative slack | 0 violations, +0.144 ns setup, +0.104 ns hold | setup at slow, hold at fast Liberty | flow bench, OpenROAD flow on the control logic |
| icp_r (own) | 72 mV ± 5% | 73.1 mV | slow | bias bench, schematic |
| vref_preset_high, vref_preset_low (own) | at most 10 mV | 2.5 and 2.9 mV | slow | bias bench, schematic |
| filter_preset (own) | at most 10 mV | 7.5 mV | slow | loop_filter bench, schematic |
| pump_match (own, trims 0, 3, 7) | at most 5% | 3.8% | slow | charge_pump bench, schematic |
| pfd_reset (own) | 150 to 250 ps | 159 to 244 ps | fast and slow | pfd bench, schematic |
| divider_speed (own) | at least 4.25 GHz | 16.05 GHz | slow | cml_div2 bench, schematic |
| divider_count (own) | 0 cycles | 0 | every corner | vco bench, the real divider at every point |
| counter_count, counter_switch (own) | 0 cycles | 0 | every corner | cmos_div bench, schematic |
| shifter_delay (own) | at most 2 ns | 1.32 ns | slow | level_up bench, schematic |

Two rows are measured and unmet, and listed with their best figures in `signoff/pending`.
Over 99% of jitter is the ring's, mostly flicker noise of its tail mirrors. quadrature meets
4 deg without mismatch but not under it, because the four CK buffers' delays spread by 8 ps
sigma in the deck and the ring's own mismatch adds to it. The four planted faults
(`tests/faults/`) are each caught by the same run: a filter resistor a quarter long by the
peaking row, the pump's up gates swapped by pump_match, a lock window on the rising edge of
ref_logic by the logic bench's skew sweep, and band 0's switch drains left off their capacitors
in the ring's layout by LVS.

The drawn ring passes DRC (without antenna and density rules), LVS and its capacitance-only
extraction, and covers 10,955 µm² (from `signoff run signoff/ring_vco.toml`), which signs it
off (SIGNOFF PASS). The largest step between adjacent bands is 5.77% at typical, 5.30% at slow
and 6.08% at fast. With a 20 mV ripple at 50 MHz on vddh the ck0 edge moves by 46.8 ps at
typical, 56.7 ps at slow and 29.8 ps at fast, with no edge lost (`signoff sim
signoff/easel_strobe.toml ripple` at each corner, buffers before the last band re-sizing, not
part of `signoff run`).

The control logic goes through the stock OpenROAD flow in the flow bench in about 3 minutes on
two threads: 1,339 cells, 23,732 µm² of standard cells, and 1.82 mW with the slow Liberty and
2.76 mW with the fast one in lock at 1.6 GHz. That replaces the plan's 0.5 mW for the logic, and
the IP with its logic stays under the 25 mW row. The datasheet gives the rest of the area.

The tuning curves of every band at the three corners are in `doc/tuning_curves.png`, which
`doc/plots.py` draws from the vco bench's tables of that run, and the phase noise by source at
the worst corner is in `doc/phase_noise.png`, which `python3 -m model.jitter --plot` draws
from the model bench's run folder. The lock transient of loop_whole is in
`doc/lock_transient.png`, which `python3 doc/lock_plot.py RUN_FOLDER doc/lock_transient.png`
draws from a loop_whole run folder (loop.txt, loop.sp and command.log).

The loop_whole bench runs the whole transistor deck at 1.6 GHz (N = 32) inside `signoff run`
at the typical corner. It starts from the IP's own preset in band 25, the band that the typical
table gives for 1.6 GHz at 0.6 V, releases the preset and enables the PFD after two reference
cycles, and sets the phase error at enable through the crystal's initial conditions, which put
the feedback 786 ps early, so the pump starts downward as the re-sized band 25 (0.7% fast)
needs. In the clean-clone CI run of c6c62bc (extracted ring) the error fell under 100 ps
0.390 µs after enable, the largest error over the last 20 reference cycles was 31.95 ps, and
the model, whose own settling from the same start takes 0.461 µs, agreed within 13.22%. The
model is started from the run's own state at enable and driven by the run's own reference
edges, and model_agreement is the largest difference between the two phase errors over the
run, in percent of the starting error. The stop is 1.0 µs at 10 ps steps, which leaves
0.54 µs of settling, 1.17 times the model's settling, before the 20-cycle hold: 100,037 time
points for 2290 s of transient CPU (2388 s for the bench) in that run. If the loop has not
settled by the hold, lock_typical fails. The bench's minutes (80) are its only limit on the
wall clock.

## CI

The clean-clone `.ci/run` of commit c6c62bc, in a fresh folder with an empty HOME on this
machine's 8 cores, passed (SIGNOFF OPEN for `signoff/easel_strobe.toml`, whose open rows are
all in `signoff/pending`, and SIGNOFF PASS for `signoff/ring_vco.toml`) and printed 3186 s
(53.1 minutes) of wall and 18,887 s (314.8 minutes) of CPU. The project's budget is 55 minutes
of wall and 300 of CPU, with an aim of 45 minutes: the wall is met and the CPU is not, by 5%
(row ci-cpu in `signoff/pending`). The wall is the setup (installs and the ring's layout, under
a minute, with the tests beside the sign-off), the spec stage (2349 s, set by loop_whole, the
first run to start, which ended at minute 39) and the faults stage (828 s, two runs of the
model bench back to back under the filter fault; see `doc/design_notes.rst`). The same
measurement moves with the machine's load: the run of 7e04c2b a few hours earlier, on nearly
the same benches, took 68.0 minutes of wall and 394.5 of CPU.

CPU of each bench in seconds in that run (cpu_s as printed by the bench, or ngspice's analysis
time for a deck), against the project's budget a corner (7 minutes for every bench that the
budget does not name):

| Bench | Typical | Slow | Fast | Budget a corner |
|---|---|---|---|---|
| loop_whole | 2388 | | | 2040 |
| loop | 1174 | 1424 | 1305 | 1320 |
| vco | 895 | 1699 | 992 | 720, 1440 at slow |
| model | 523 | 741 | 627 | 720 |
| xo | 318 | 293, 101 at −40 °C, 305 at 125 °C | 457 | 420 |
| clocks (three corners, and 20 samples at typical) | 41, and 991 for the 20 samples together | 42 | 62 | 420 a run |
| counter | 230 | 216 | 231 | 420 |
| divider | 164 | 113 | 245 | 420 |
| ring (signoff/ring_vco.toml) | 96 | 205 | 110 | 420 |
| pfd | 80 | 81 | 79 | 420 |
| pump | 28 | 28 | 27 | 420 |
| bias (three temperatures a corner) | 12 to 13 | 12 to 14 | 12 to 14 | 420 |
| filter, shifter | 2 | 2 | 2 | 420 |
| flow | 282 | | | 420 |
| logic, reset | 160, 0.25 | | | 420 |

The faults stage's three model runs under the
filter fault took 505, 658 and 606 s at typical, slow and fast. Over their budgets are
loop_whole, the loop bench at slow, the vco bench at every corner, the model bench at slow, the
crystal bench at fast and the faults stage (828 s against 780). Half of each vco level at slow is its operating point,
which the direct solve misses and source stepping finds in about 413 iterations; what was
tried there, and the other cuts, are in `doc/design_notes.rst`.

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

`.ci/run` calls `make test` and prints its wall time. The last complete clean-clone run, of
f9f6d8d with the redrawn ring, took 5902 s on 8 cores, against CI's limit of 120 minutes and an
aim of under the hour; the CI run of 12ea197 took 6557 s. It did not pass: the model bench
failed at typical and slow on the noise estimate's first held bias point, which the tree after
it solves from scratch first (not yet run through CI). Its length is set by loop_whole (one
process, about 3600 s of CPU with its 1.31 µs stop), which starts only after the vco, xo and
clocks benches because signoff starts benches in the order of the rows that name them, and by
the model, loop, vco and drift benches at three corners. Bringing it under the hour is not done.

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
