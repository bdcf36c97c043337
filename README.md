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
core (tail mirror, pair, fold, quad and reset) is simulated from its
extracted layout (capacitance only), and the DAC, filter, loads, buffer and
drivers from their schematics; this is the view named "extracted core".
While the blocks outside the core are schematics, the sign-off prints every
transistor row as "met on the schematic". The model's rows use the model of
`model/`, whose parameters come from block runs of the same corner on the
same netlists, and its noise is an estimate from block .noise runs. The
logic rows come from the sequencer's RTL in Icarus and from the OpenROAD
flow. A row marked pending stands in `signoff/pending` with its reason. The
datasheet (`doc/datasheet.rst`) holds the same results with the model's
noise estimate, power, area and curves.

| Row                       | Figure                                   | Limit             | Corner                | View           | Bench  | Result                      |
|---------------------------|------------------------------------------|-------------------|-----------------------|----------------|--------|-----------------------------|
| function_typical          | 36.73 mV (2.5 GHz LO)                    | >= 25 mV          | typical               | extracted core | band   | met                         |
| function                  | 32.56 mV (fast_hot, 2.5 GHz LO)          | >= 25 mV          | every corner          | extracted core | band   | met                         |
| gain                      | 33.52 mV (fast_hot)                      | >= 25 mV          | every corner          | extracted core | tone   | met                         |
| rejection                 | 21.88 dB (slow_cold)                     | >= 19 dB          | every corner          | extracted core | tone   | met                         |
| supply_rejection          | 7.3e-4 mV (slow_cold)                    | <= 3 mV           | every corner          | extracted core | zero   | met                         |
| supply_rejection_mismatch | 0.140 mV (worst of 20 samples)           | <= 3 mV           | typical, 20 samples   | extracted core | zero   | met                         |
| offset                    | 9.44 mV (mean plus 3 sigma)              | within 12 mV      | typical, 20 samples   | extracted core | zero   | met                         |
| power                     | 0.448 mW                                 | <= 1.5 mW         | typical               | extracted core | frame  | met                         |
| dynamic_range             | 66.91 dB (fast_hot)                      | >= 44 dB          | every corner          | model          | model  | met                         |
| model_agreement           | -1.12% (fast_hot)                        | within 10%        | every corner          | model          | tone   | met                         |
| dynamic_range_1mhz        | 72.25 dB (fast_hot)                      | >= 50 dB          | every corner          | model          | model  | stretch, met                |
| compression               | -9.58 dBm (slow_cold)                    | >= -12 dBm        | every corner          | extracted core | p1db   | stretch, met                |
| logic_bench               | 0 failures                               | 0                 | one run               | RTL            | logic  | met                         |
| logic_reset               | 0 unknown output bits                    | 0                 | one run               | RTL            | logic  | met                         |
| logic_setup_slack         | 1.329 ns (slow Liberty corner)           | >= 0 ns           | slow and fast, 5% derate | flow        | flow   | met                         |
| logic_hold_slack          | 0.182 ns (fast Liberty corner)           | >= 0 ns           | slow and fast, 5% derate | flow        | flow   | met                         |
| logic_route               | 0 violations                             | 0                 | one run               | flow           | flow   | met                         |
| modes_output (own)        | 46.88 mV (fast_hot, 50 MHz LO)           | >= 25 mV          | every corner          | extracted core | modes  | met                         |
| modes_agreement (own)     | +0.53% (typical, 50 MHz LO)              | within 10%        | every corner          | extracted core | modes  | met                         |

Each drawn leaf also has its own configuration in `signoff/` (DRC with the
kit's KLayout deck, LVS with Magic and Netgen, and one row on the leaf's
extracted netlist at the three corners), and each passed in the same run.
The leaf figures below come from `signoff run signoff/LEAF.toml` on the same
sources, and the areas from the CI run.

| Leaf        | Row               | Figure over the corners | Limit           | Area      |
|-------------|-------------------|-------------------------|-----------------|-----------|
| tail_mirror | tail_current      | 134.3 to 138.9 uA       | 130 to 146 uA   | 1207 um2  |
| gm          | pair_gm           | 0.977 to 1.206 mS       | >= 0.93 mS      | 223 um2   |
| fold        | sink_current      | 108.8 to 119.3 uA       | 98 to 126 uA    | 1101 um2  |
| quad        | switch_vgs        | 0.282 to 0.444 V        | 0.25 to 0.65 V  | 309 um2   |
| reset       | switch_resistance | 39.3 to 65.9 ohm        | <= 80 ohm       | 279 um2   |

The same run gave these figures at each corner.

| Figure (bench)                         | typical   | slow_cold | fast_hot  |
|----------------------------------------|-----------|-----------|-----------|
| On-frequency output, 50 MHz LO (band)  | 65.1 mV   | 66.0 mV   | 64.3 mV   |
| On-frequency output, 2.5 GHz LO (band) | 36.7 mV   | 40.7 mV   | 32.6 mV   |
| On-frequency output, 2.4 GHz LO (tone) | 37.8 mV   | 41.0 mV   | 33.5 mV   |
| Output 10 MHz off the LO (tone)        | 2.93 mV   | 3.30 mV   | 2.49 mV   |
| Rejection (tone)                       | 22.2 dB   | 21.9 dB   | 22.6 dB   |
| Input 1 dB compression (p1db)          | above -8 dBm | -9.6 dBm | above -8 dBm |
| Loads under VDD as the window opens    | 3.0 mV    | 3.7 mV    | 2.5 mV    |
| Model's on-frequency output (tone)     | 37.53 mV  | 40.67 mV  | 33.15 mV  |
| Dynamic range, 4 MHz (model)           | 67.83 dB  | 67.94 dB  | 66.91 dB  |
| Noise estimate at the IF port (model)  | 54.4 uV   | 47.4 uV   | 62.2 uV   |

The compression search stops at -8 dBm, so "above -8 dBm" means that the gain
had not fallen 1 dB there. The frame bench, which starts with a whole 40-cycle
reset and holds for the frame's 8 cycles, held -37.73 mV for the tone case of
45 degrees, where the tone bench's short start and 2-cycle hold gave
-37.82 mV for the same case (0.2% apart).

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
| `make layout`      | the five core leaves drawn by `layout/core.tcl` (also part of `make all`) |
| `make layout-plot` | the drawn core as `doc/core_layout.png`                              |
| `make modes-ghz`   | sel 0 and sel 3 at a 2.4 GHz LO, typical                             |
| `make crossings`   | the shortest benches at the four crossing corners                    |
| `make spectra`     | the model's response against RF offset and output against LO frequency at every corner, into `doc/records` |
| `make lo-sweep`    | on-frequency output against LO frequency on transistors at typical, into `doc/records` |
| `make ripple-sweep` | supply-ripple figure against ripple frequency on transistors at typical, into `doc/records` |
| `make datasheet`   | the datasheet's plots from `doc/records` and the drawn core          |
| `make flow`        | the sequencer through the OpenROAD flow into `build/flow`            |
| `make logic-bench` | the sequencer's self-checking bench and reset test                   |

## 3 CPU time

The whole `.ci/run` on a clean clone with an empty HOME took 101.3
CPU-minutes (user plus system, 6005 s and 72 s, from `/usr/bin/time -v bash
.ci/run`) and 16.1 minutes of wall time on a machine with 8 cores, within
the budget of 150 CPU-minutes that a CI machine with 2 cores and 120 minutes
needs. The benches' share of that run, summed from the CPU time of each
ngspice case (`cpu.txt` in each run folder), is listed below. One
whole-frame transient at a 2.4 GHz LO took about 48 s at the tone cases'
20 ps step bound, a zero case about 34 s at its 30 ps bound, and one at a
50 MHz LO about 10 s.

| Bench                                        | Runs | Transients | CPU-minutes |
|----------------------------------------------|------|------------|-------------|
| zero (3 corners and 20 samples)              | 23   | 69         | 40.4        |
| tone (transients only)                       | 3    | 24         | 19.6        |
| band (2 LO frequencies)                      | 6    | 24         | 11.3        |
| band, the planted fault's 2 runs at typical  | 2    | 8          | 3.7         |
| p1db                                         | 3    | 9          | 7.5         |
| modes                                        | 3    | 12         | 4.6         |
| frame                                        | 1    | 1          | 2.7         |
| the rest (below)                             |      |            | 11.5        |

The rest is not timed one by one in the CI run. It holds the model's block
runs in the tone bench (3 corners), the model bench (3 corners) and the
planted model fault (the model bench again at 3 corners), each about a
minute and a half of CPU a corner in runs by hand; the OpenROAD flow (about
1.8 CPU-minutes in runs by hand); the logic bench and its planted fault
(seconds); the five leaf configurations; pytest; and the netlists, layout
and sequencer build.

A run of the same sources before the last documentation changes took 100.4
CPU-minutes with the same figures. The last CI run before the model, logic
and flow benches were added took 90.6 CPU-minutes for the same transient benches. The CPU time of the
same work moves with this machine's load by up to 10% (see the failure note
on the extracted core's run time).

## 4 Layout of the repository

| Folder   | Contents                                                              |
|----------|-----------------------------------------------------------------------|
| design   | xschem leaves, `core.spice` and `bhanu.spice` above them              |
| logic    | window sequencer, co-simulation wrapper, coefficient table and its generator, testbenches (`logic/tb`) |
| model    | the error-and-noise model, its block-run decks and its sweeps         |
| flow     | the sequencer's OpenROAD flow script, configuration and constraints   |
| benches  | bench stimulus, the case runner, the measurements, the block runs and the leaf benches |
| layout   | Magic script of the core leaves, their corners, and the plot script   |
| signoff  | sign-off configurations (whole IP and each drawn leaf), the locked limits and the pending list |
| tests    | pytest tests, test inputs (cases) and planted faults (faults)         |
| doc      | datasheet and its plots, recorded sweeps (`doc/records`), design review, failure notes, bandwidth modes and crossings |
