# Bhanu

Bhanu is a raised-cosine-windowed integrating mixer for spectrum sensing, built
with sg13_lv devices of IHP SG13G2 on a 1.2 V rail shared with digital logic.
Each frame returns the in-phase short-time Fourier component of the RF input at
the LO frequency (0.05 to 2.5 GHz) as one held differential voltage on a
buffered IF port. The window (0.75 - 0.25 cos in transconductance) is applied
in the current domain: a thermometer DAC drives a filtering current mirror
whose output is the tail of a PMOS pair, the pair's drains fold into the
sources of an NMOS switching quad, and the quad's capacitive loads integrate
the product. The technique follows "A 1.55mW Mixed-Signal Integrating Mixer for
Direct Spectrum Estimation in 0.13 um CMOS" (sections III and IV), with the
fold made directly at the quad sources.

```
  rf_p,rf_n -> rf_term -> gm pair -> fold nodes -> quad -> out_p,out_n -> buffer -> if_p,if_n
                            ^ tail      ^ fold sinks   ^ lo_p,lo_n   ^ caps, reset
  clk,rst_n,sel -> sequencer -> drivers -> dac -> filter -> tail mirror
  ibias -> bias (DAC units, fold sinks, buffer, RF common mode)
```

## 1 Results

The table holds every row of the specification and the project's own rows.
The figures come from the last sign-off run of `.ci/run` on a clean clone
(`signoff run signoff/bhanu.toml`, 4 MHz window, sel 0, 2.4 GHz LO unless
the row names another), and each is the worst over the corners named. The
core (tail mirror, pair, fold, quad and reset) is drawn as one assembled and
routed cell, and every bench simulates its flattened extraction
(capacitance only), which holds the leaves and the wiring between them. The
DAC, filter, loads, buffer and drivers are simulated from their schematics.
This view is named "assembled core". While the blocks outside the core are
schematics, the sign-off reads every transistor and model row as "met on
the schematic", and the Result column gives its words. The model's rows use
the model of `model/`, whose parameters come from block runs of the same
corner on the same netlists, and its noise is an estimate from block .noise
runs. The logic rows come from the sequencer's RTL in Icarus and from the
OpenROAD flow. A row marked pending stands in `signoff/pending` with its
reason. The datasheet (`doc/datasheet.rst`) holds the same results with the
model's noise estimate, power, area and curves.

| Row                                | Figure                               | Limit        | Corner                   | View                         | Bench           | Result                                     |
|------------------------------------|--------------------------------------|--------------|--------------------------|------------------------------|-----------------|--------------------------------------------|
| function_typical                   | 36.01 mV (2.5 GHz LO)                | >= 25 mV     | typical                  | assembled core               | band            | met on the schematic                       |
| function                           | 31.60 mV (fast_hot, 2.5 GHz LO)      | >= 25 mV     | every corner             | assembled core               | band            | met on the schematic                       |
| gain                               | 32.27 mV (fast_hot)                  | >= 25 mV     | every corner             | assembled core               | tone            | met on the schematic                       |
| rejection                          | 21.92 dB (slow_cold)                 | >= 19 dB     | every corner             | assembled core               | tone            | met on the schematic                       |
| supply_rejection                   | 7.2e-4 mV (fast_hot)                 | <= 3 mV      | every corner             | assembled core               | zero            | met on the schematic                       |
| supply_rejection_mismatch          | 0.147 mV (sample 20)                 | <= 3 mV      | typical, 20 samples      | assembled core               | zero            | met on the schematic                       |
| offset                             | 8.54 mV (mean plus 3 sigma)          | within 12 mV | typical, 20 samples      | assembled core               | zero            | met on the schematic                       |
| power                              | 0.448 mW                             | <= 1.5 mW    | typical                  | assembled core               | frame           | met on the schematic                       |
| dynamic_range                      | 66.70 dB (fast_hot)                  | >= 44 dB     | every corner             | model                        | model           | met on the schematic                       |
| model_agreement                    | -1.14% (fast_hot)                    | within 10%   | every corner             | model                        | tone            | met on the schematic                       |
| dynamic_range_1mhz                 | 72.02 dB (fast_hot)                  | >= 50 dB     | every corner             | model                        | model           | met on the schematic (stretch)             |
| compression                        | -9.52 dBm (slow_cold)                | >= -12 dBm   | every corner             | assembled core               | p1db            | met on the schematic (stretch)             |
| logic_bench                        | 0 failures                           | 0            | one run                  | RTL                          | logic           | met                                        |
| logic_reset                        | 0 unknown output bits                | 0            | one run                  | RTL                          | logic           | met                                        |
| logic_setup_slack                  | 1.329 ns (slow Liberty corner)       | >= 0 ns      | slow and fast, 5% derate | flow                         | flow            | met                                        |
| logic_hold_slack                   | 0.182 ns (fast Liberty corner)       | >= 0 ns      | slow and fast, 5% derate | flow                         | flow            | met                                        |
| logic_route                        | 0 violations                         | 0            | one run                  | flow                         | flow            | met                                        |
| modes_output (own)                 | 46.94 mV (fast_hot, 50 MHz LO)       | >= 25 mV     | every corner             | assembled core               | modes           | met on the schematic                       |
| modes_agreement (own)              | +0.56% (typical, 50 MHz LO)          | within 10%   | every corner             | assembled core               | modes           | met on the schematic                       |
| function_pre_layout (own)          | 30.75 mV (fast_hot, 2.5 GHz LO)      | >= 25 mV     | every corner             | core, pre_layout=1           | band_pre_layout | met on the schematic                       |
| supply_band_model (own)            | 0.132 mV (typical, at the LO)        | <= 3 mV      | every corner             | model                        | supply          | met on the schematic                       |
| supply_band_model_mismatch (own)   | 0.711 mV (sample 16, at the LO)      | <= 3 mV      | typical, 20 samples      | model                        | supply          | met on the schematic                       |
| supply_band_stretch (own)          | 0.711 mV (sample 16, at the LO)      | <= 0.3 mV    | typical, 20 samples      | model                        | supply          | missed on the schematic (stretch), pending |
| supply_lo (own)                    | 0.081 mV (typical)                   | <= 3 mV      | every corner             | assembled core               | supply_lo       | met on the schematic                       |
| supply_lo_mismatch (own)           | 0.334 mV (sample 3)                  | <= 3 mV      | typical, 3 samples       | assembled core               | supply_lo       | met on the schematic                       |
| supply_lo_agreement (own)          | +0.087 (slow_cold)                   | -1 to +1     | every corner             | model against assembled core | supply_lo       | met on the schematic                       |
| supply_lo_agreement_mismatch (own) | +0.330 (sample 2)                    | -1 to +1     | typical, 3 samples       | model against assembled core | supply_lo       | met on the schematic                       |

function_pre_layout stands in for a limit of the sign-off's extraction,
which gives every extracted device pre_layout=0 and so leaves out the
gate-to-contact capacitance that Magic does not extract either. It repeats
the band bench's 90 degree case at 2.5 GHz, the phase of its largest
output there, with the assembled core's devices at pre_layout=1, and
`signoff/pending` lists the item with a reason that starts with "tool:".

The supply rows carry the specification's 3 mV across the ripple band,
because a supply tone near the LO is mixed into the detection band where
the specification's 50 MHz tone is not. supply_band_model takes the
model's worst figure over ripple frequencies from 1 MHz to 2.6 GHz, and
supply_lo the transistors' with the tone 2 MHz under the LO, where the model
is checked against them in the same run (agreement: the model less the
transistors over the larger of 25% of theirs and 0.05 mV). Both add the
pair's n-well junction, which the kit's Magic deck does not extract
(`signoff/pending`, item nwell). The 0.3 mV stretch goal is missed on 5 of
the 20 samples and stands in the pending list with its attempts, which the
failure note on the supply tone near the LO records.

The assembled core has its own configuration (`signoff/core.toml`: DRC with
the kit's KLayout deck, LVS with Magic and Netgen, a placement fault, and
one row). Its bench reads the RF current that reaches the quad's outputs at
2.5 GHz and the window's peak, as extracted and with the devices at
pre_layout=1, against a copy of the pair that follows the core's own tail
and fold nodes.

| Row     | Figure over the corners            | Limit     | Area      | Result |
|---------|------------------------------------|-----------|-----------|--------|
| core_gm | 0.513 to 0.668 mS (eta 0.566 to 0.642; 0.531 to 0.603 at pre_layout=1) | >= 0.45 mS | 6,197 um2 | met |

Each drawn leaf also has its own configuration in `signoff/` (DRC with the
kit's KLayout deck, LVS with Magic and Netgen, and one row on the leaf's
extracted netlist at the three corners), and each passed in the same run.
The leaf figures below come from `signoff run signoff/LEAF.toml` on the same
sources, and the areas from the CI run.

| Leaf        | Row               | Figure over the corners | Limit           | Area      |
|-------------|-------------------|-------------------------|-----------------|-----------|
| tail_mirror | tail_current      | 134.3 to 138.9 uA       | 130 to 146 uA   | 1207 um2  |
| gm          | pair_gm           | 0.977 to 1.206 mS       | >= 0.93 mS      | 248 um2   |
| fold        | sink_current      | 108.8 to 119.3 uA       | 98 to 126 uA    | 1101 um2  |
| quad        | switch_vgs        | 0.282 to 0.444 V        | 0.25 to 0.65 V  | 309 um2   |
| reset       | switch_resistance | 39.3 to 65.9 ohm        | <= 80 ohm       | 279 um2   |

The same run gave these figures at each corner.

| Figure (bench, view)                                   | typical   | slow_cold | fast_hot  |
|--------------------------------------------------------|-----------|-----------|-----------|
| On-frequency output, 50 MHz LO (band, assembled core)  | 65.0 mV   | 66.0 mV   | 64.2 mV   |
| On-frequency output, 2.5 GHz LO (band, assembled core) | 36.0 mV   | 39.9 mV   | 31.6 mV   |
| Same at pre_layout=1, 90 degrees (band_pre_layout)     | 35.2 mV   | 38.8 mV   | 30.7 mV   |
| On-frequency output, 2.4 GHz LO (tone, assembled core) | 36.4 mV   | 40.3 mV   | 32.3 mV   |
| Output 10 MHz off the LO (tone, assembled core)        | 2.83 mV   | 3.23 mV   | 2.40 mV   |
| Rejection (tone, assembled core)                       | 22.2 dB   | 21.9 dB   | 22.6 dB   |
| Input 1 dB compression (p1db, assembled core)          | -7.7 dBm  | -9.5 dBm  | -6.5 dBm  |
| Loads under VDD as the window opens (zero, assembled core) | 3.0 mV | 3.7 mV  | 2.5 mV    |
| Supply figure, 50 MHz ripple (zero, assembled core)    | 6.3e-4 mV | 6.0e-4 mV | 7.2e-4 mV |
| Supply figure, 2 MHz under the LO (supply_lo, assembled core) | 0.081 mV | 0.076 mV | 0.078 mV |
| Model's supply figure at the LO (supply, model)        | 0.132 mV  | 0.126 mV  | 0.126 mV  |
| Model's on-frequency output (tone, model)              | 36.16 mV  | 39.97 mV  | 31.90 mV  |
| Dynamic range, 4 MHz (model)                           | 67.63 dB  | 67.90 dB  | 66.70 dB  |
| Noise estimate at the IF port (model)                  | 53.7 uV   | 46.8 uV   | 61.4 uV   |
| Core's RF current at 2.5 GHz (core, assembled core)    | 0.606 mS  | 0.668 mS  | 0.513 mS  |

The compression search of the p1db bench steps on by 4 dB past -12 dBm
until the gain has fallen 1 dB, so every corner has a transistor figure.
The frame bench, which starts with a whole 40-cycle reset and holds for the
frame's 8 cycles, held -36.35 mV for the tone case of 45 degrees, where the
tone bench's short start and 2-cycle hold gave -36.43 mV for the same case
(0.2% apart).

## 2 Set-up

The tools come with the machine: ngspice 45, xschem, Icarus Verilog, Magic,
OpenROAD and Yosys with the OpenROAD flow scripts under `FLOW_HOME`, the IHP
SG13G2 PDK under `PDK_ROOT`, and `signoff`, the project's sign-off command.
`make layout-plot` also needs the klayout Python module of `$PYTHON_EXE`.
Only the last line `SIGNOFF PASS` of `signoff run` means signed off; `SIGNOFF
OPEN` and `SIGNOFF FAIL` do not. Python needs numpy, scipy and pytest, and
`make datasheet` needs matplotlib.

The main job, the on-frequency and off-frequency tone at the typical corner:

```
make bench BENCH=tone CORNER=typical
```

The tests, then sign-off of every configuration in `signoff/` (this is what
`.ci/run` runs):

```
make ci
```

Other targets run design checks outside CI, and their results are recorded
in the design review.

| Target             | Runs                                                                 |
|--------------------|----------------------------------------------------------------------|
| `make convergence` | tone and band benches at typical, and the zero bench over its 20 samples, again with step and reltol halved |
| `make table`       | gm against tail code at typical, then the coefficient table          |
| `make review-op`   | operating points of the core at the window's edge and peak codes     |
| `make review-ac`   | share of the pair's RF current reaching the quad, follower gain      |
| `make review-filter` | corner of the tail filter at every sel                             |
| `make review-window` | pair gm over one window at every corner against the ideal window   |
| `make offset-budget` | offset over the 20 seeds with the mismatch of one block at a time  |
| `make mim-area`    | MIM area of the whole IP against the kit's recommended total         |
| `make layout`      | the five core leaves and the assembled core drawn by `layout/core.tcl` (also part of `make all`) |
| `make layout-plot` | the assembled core as `doc/core_layout.png`                          |
| `make placement`   | centroids, mirrored order and end dummies of every matched group of the drawn leaves, the reset switches included (also run by pytest) |
| `make coupling`    | wiring capacitance of the assembled core's fold nodes, outputs and LO lines, each mirrored pair and the nets that follow VDD into xp against xn with their bound, into `doc/records` (`make coupling-check`, which CI runs, checks the bound alone) |
| `make near-lo-seeds` | the zero bench's cases with a 30 mV supply tone 2 MHz under the LO over the offset row's 20 seeds at typical, and once at fast_hot_low, into `doc/records` |
| `make supply-paths` | the mixed quad current per volt of VDD ripple at 50 MHz and 2.398 GHz, with the mismatch of every block and of one block at a time, into `doc/records` |
| `make supply-band` | the model's supply figure from 1 MHz to 2.6 GHz over 20 samples and the corners, with the transistor cases 2 MHz under the LO, into `doc/records` |
| `make modes-ghz`   | sel 0 and sel 3 at a 2.4 GHz LO, typical                             |
| `make crossings`   | the shortest benches at the four crossing corners                    |
| `make spectra`     | the model's response against RF offset and output against LO frequency at every corner, into `doc/records` |
| `make lo-sweep`    | on-frequency output against LO frequency on transistors at typical, into `doc/records` |
| `make ripple-sweep` | supply-ripple figure against ripple frequency on transistors at typical, into `doc/records` |
| `make datasheet`   | the datasheet's plots from `doc/records` and the drawn core          |
| `make flow`        | the sequencer through the OpenROAD flow into `build/flow`            |
| `make logic-bench` | the sequencer's self-checking bench and reset test                   |

## 3 CPU time

The whole `.ci/run` on a clean clone with an empty HOME took 128.8
CPU-minutes (user plus system, 7630 s and 96 s, from `/usr/bin/time -v bash
.ci/run`) and 19.1 minutes of wall time on a machine with 8 cores, within
the budget of 150 CPU-minutes that a CI machine with 2 cores and 120 minutes
needs. The benches' share of that run, summed from the CPU time of each
ngspice case and block run (`cpu.txt` in each run folder), is listed below.
One whole-frame transient at a 2.4 GHz LO took about 50 s at the tone cases'
20 ps step bound, a zero case about 36 s at its 30 ps bound, and one at a
50 MHz LO about 10 s.

| Bench                                           | Runs | Transients | CPU-minutes |
|-------------------------------------------------|------|------------|-------------|
| zero (3 corners and 20 samples)                 | 23   | 69         | 41.6        |
| tone (transients only)                          | 3    | 24         | 20.1        |
| band (2 LO frequencies)                         | 6    | 24         | 12.5        |
| supply_lo (3 corners and 3 samples), cases      | 6    | 18         | 8.5         |
| supply_lo, the model's check                    | 6    |            | 1.9         |
| supply (3 corners and 20 samples), block runs   | 23   |            | 7.4         |
| p1db                                            | 3    | 11         | 9.1         |
| modes                                           | 3    | 12         | 4.4         |
| band_pre_layout (2.5 GHz, one phase)            | 3    | 3          | 2.5         |
| frame                                           | 1    | 1          | 2.6         |
| the planted faults' cases (reset_on_hold)       | 3    | 3          | 2.6         |
| the rest (below)                                |      |            | 15.6        |

The rest is not timed one by one in the CI run. It holds the model's block
runs in the tone bench (3 corners), the model bench (3 corners) and the
planted model fault (the model bench again at 3 corners), each about a
minute and a half of CPU a corner in runs by hand; the OpenROAD flow (about
1.8 CPU-minutes in runs by hand); the logic bench and its two planted faults
(seconds); the core's and the five leaves' configurations; pytest, with its
Magic runs of the placement check; the coupling check; and the netlists,
layout and sequencer build.

The savings came before the new cases: the pre_layout stand-in runs one
phase instead of four (about 7 CPU-minutes), the near-LO cases run at the
zero bench's step bound (about 5), and the reset fault is aimed at the
one-phase row (about 1.5). Two runs just before, of the same circuit and
benches (the first with the stand-in at 45 degrees, the second differing
from this one only in documentation), gave the same figures in 143.5 and
136.9 CPU-minutes (21.2 and 20.2 minutes of wall time). The CPU time of the
same work moves with this machine's load by 10% or more (see the failure
note on the extracted core's run time), so the margin is counted from the
slowest run: 143.5 CPU-minutes leave 4% of the 150 in hand.

## 4 Layout of the repository

| Folder   | Contents                                                              |
|----------|-----------------------------------------------------------------------|
| design   | xschem leaves, `core.spice` and `bhanu.spice` above them              |
| logic    | window sequencer, co-simulation wrapper, coefficient table and its generator, testbenches (`logic/tb`) |
| model    | the error-and-noise model with its supply path, its block-run decks and its sweeps |
| flow     | the sequencer's OpenROAD flow script, configuration and constraints   |
| benches  | bench stimulus, the case runner, the measurements, the helpers shared with the model and flow, the n-well and pre_layout stand-ins, the block runs and the leaf benches |
| layout   | Magic script of the core leaves and the assembled core, their corners, the placement check, the coupling record and the plot script |
| signoff  | sign-off configurations (whole IP, assembled core and each drawn leaf), the locked limits and the pending list |
| tests    | pytest tests, test inputs (cases) and planted faults (faults)         |
| doc      | datasheet and its plots, recorded sweeps (`doc/records`), design review, failure notes, bandwidth modes and crossings |
