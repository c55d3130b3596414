# easel-strobe

easel-strobe is the clock source of a DRAM interface PHY on IHP SG13G2. It is an integer-N
charge-pump PLL that makes quadrature CK at 1.0, 1.2, 1.4 and 1.6 GHz from a 50 MHz crystal. A
two-stage differential npn13G2 ring gives I and Q directly and is band-switched by cap_cmim loads.
Two CML dividers by 2 and a CMOS divider by 5 to 8 close the loop, so N runs from 20 to 32. The
ring tunes by a fixed fraction of its frequency, so Kvco/N and with it the planned 2.2 MHz
bandwidth are the same at every rate (the phase-domain model that will show this is not built
yet). The reference is an on-chip Pierce amplifier with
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
is a bench fixture in `benches/crystal.spice`.

## Results

Figures come from the schematic (junction areas and estimated wire loads, no extraction).
The block rows come from `signoff run signoff/easel_strobe.toml` (the spec
group) at the typical, slow and fast corners, and each entry gives the worst corner.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| range_low | at most 1.0 GHz | 0.861 GHz | fast | vco bench, schematic |
| range_high | at least 1.6 GHz | 1.979 GHz | slow | vco bench, schematic |
| band_overlap | at least 2% | 12.7% | slow | vco bench, schematic |
| xo_negative_resistance | at least 150 Ω | 174.8 Ω | slow, 125 °C | xo bench, schematic |
| xo_drive (stretch) | at most 100 µW | 65.9 µW | fast | xo bench, schematic |
| icp_r (own) | 72 mV ± 5% | 73.1 mV | slow, 125 °C | bias bench, schematic |
| filter_preset (own) | at most 10 mV | 7.5 mV | slow | loop_filter bench, schematic |
| vref_preset_high, vref_preset_low (own) | at most 10 mV | 40.7 mV and 35.2 mV | fast and typical | bias bench, schematic, unmet |
| pump_match (own, trims 0, 3, 7) | at most 5% | 3.8% | slow | charge_pump bench, schematic |
| pfd_reset (own) | 150 to 250 ps | 159 to 244 ps | fast and slow | pfd bench, schematic |
| divider_speed (own) | at least 2.8 GHz | 2.8 GHz | every corner | cml_div2 bench, schematic |
| counter_count, counter_switch (own) | 0 cycles | 0 | every corner | cmos_div bench, schematic |
| shifter_delay (own) | at most 2 ns | 1.32 ns | slow | level_up bench, schematic |
| lock_typical | at most 100 ps | 59.7 ps | typical | loop_whole bench, schematic |
| power | at most 25 mW | 16.3 mW | typical | loop_whole bench, schematic |

The tuning curves of every band at the three corners are in `doc/tuning_curves.png`, which
`doc/plots.py` draws from the vco bench's tables of a sign-off run.

Every other row of the specification is open and listed, with its reason, in `signoff/pending`.

The loop_whole bench runs the whole transistor deck at 1.6 GHz (N = 32) inside `signoff run`
at the typical corner. It starts from the IP's own preset in band 20 (1.581 GHz at vref in the
whole deck), releases the preset and enables the PFD after two reference cycles, and sets the
phase error at enable (1.05 ns, feedback late) through the crystal's initial conditions. The
error fell under 100 ps 1.01 µs after enable, and the largest error over the last 20 reference
cycles was 59.7 ps. The run is 1.66 µs at 10 ps steps and took 2626 s of CPU for 166,040 time
points and 619,160 iterations (`signoff sim signoff/easel_strobe.toml loop_whole --corner
typical`). That is well past the plan's 20 minutes, because the deck costs 16 to 17 ms a time
point and the loop needs over 1 µs to settle from this start. In the `.ci/run` of a clean clone
the same bench took 2882 s of CPU (619,156 iterations, same figures), and the whole CI run took
3001 s of wall time, most of it this bench. Its minutes are set to 100
(6000 s), so the bench still fits on a machine twice as slow.

## Setting up and running

The sign-off command `signoff` must be on the PATH, with ngspice and the IHP SG13G2 PDK under
`$PDK_ROOT`. Only a final line `SIGNOFF PASS` from `signoff run` means signed off. A line
`SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`, which is
printed with every test run.

On a fresh machine these two commands install the Python packages and do everything:

| Command | What it does |
|---|---|
| `make signoff` | runs `signoff run` on each configuration in `signoff/` (the main job) |
| `make test` | runs the pytest tests, prints `signoff/pending` and runs the sign-off |

While designing, one bench at one corner is run with, for example,
`make vco CORNER=slow` or `signoff sim signoff/easel_strobe.toml vco --corner typical`.
`make loop-behavioural` closes the loop with the behavioural stand-ins of
`benches/behavioural/blocks.spice`, which exist only to bring the loop up.

## Layout of the repository

| Path | Content |
|---|---|
| `circuits/` | one subcircuit a block, and the top level |
| `benches/` | bench scripts and decks, the crystal fixture, measurement code |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
