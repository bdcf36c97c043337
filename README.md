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

The table holds every row of the specification. The figures come from the
sign-off run of `.ci/run` on a clean clone (`signoff run signoff/bhanu.toml`,
4 MHz window, sel 0, 2.4 GHz LO unless the row names another), and each is
the worst over the corners named. Every figure is from the schematic, because
no layout is drawn yet. A row marked pending stands in `signoff/pending` with
its reason.

| Row                       | Figure                                   | Limit             | Corner                | View      | Bench  | Result                      |
|---------------------------|------------------------------------------|-------------------|-----------------------|-----------|--------|-----------------------------|
| function_typical          | 37.3 mV (2.5 GHz LO)                     | >= 25 mV          | typical               | schematic | band   | met                         |
| function                  | 36.1 mV (fast_hot, 2.5 GHz LO)           | >= 25 mV          | every corner          | schematic | band   | met                         |
| gain                      | 37.2 mV (fast_hot)                       | >= 25 mV          | every corner          | schematic | tone   | met on the schematic        |
| rejection                 | 22.2 dB (slow_cold)                      | >= 19 dB          | every corner          | schematic | tone   | met                         |
| supply_rejection          | 1.4e-5 mV (slow_cold)                    | <= 3 mV           | every corner          | schematic | zero   | met                         |
| supply_rejection_mismatch | 0.025 mV (worst of 20 samples)           | <= 3 mV           | typical, 20 samples   | schematic | zero   | met                         |
| offset                    | 18.7 mV (mean plus 3 sigma)              | within 12 mV      | typical, 20 samples   | schematic | zero   | unmet, pending              |
| power                     | 0.451 mW                                 | <= 1.5 mW         | typical               | schematic | frame  | met                         |
| dynamic_range             | not measured                             | >= 44 dB          | every corner          | model     | model  | pending, model not built    |
| model_agreement           | not measured                             | within 10%        | every corner          | model     | tone   | pending, model not built    |
| dynamic_range_1mhz        | not measured                             | >= 50 dB          | every corner          | model     | model  | stretch, model not built    |
| compression               | -9.4 dBm (slow_cold)                     | >= -12 dBm        | every corner          | schematic | p1db   | stretch, met                |
| logic rows (5)            | not measured                             | see limits        | typical               | RTL, flow | logic  | pending, not built          |

The same run gave these figures at each corner.

| Figure (bench)                         | typical   | slow_cold | fast_hot  |
|----------------------------------------|-----------|-----------|-----------|
| On-frequency output, 50 MHz LO (band)  | 63.7 mV   | 64.3 mV   | 63.5 mV   |
| On-frequency output, 2.5 GHz LO (band) | 37.3 mV   | 39.6 mV   | 36.1 mV   |
| On-frequency output, 2.4 GHz LO (tone) | 38.3 mV   | 40.7 mV   | 37.2 mV   |
| Output 10 MHz off the LO (tone)        | 2.90 mV   | 3.16 mV   | 2.69 mV   |
| Rejection (tone)                       | 22.4 dB   | 22.2 dB   | 22.8 dB   |
| Input 1 dB compression (p1db)          | above -8 dBm | -9.4 dBm | above -8 dBm |
| Loads under VDD as the window opens    | 3.1 mV    | 3.9 mV    | 2.5 mV    |

The compression search stops at -8 dBm, so "above -8 dBm" means that the gain
had not fallen 1 dB there. The frame bench, which starts with a whole 40-cycle
reset, held -37.97 mV for the tone case of 45 degrees, where the tone bench's
short start gave -38.29 mV for the same case (0.8% apart).

## 2 Set-up

The tools come with the machine: ngspice 45, xschem, Icarus Verilog, Magic,
the IHP SG13G2 PDK under `PDK_ROOT`, and `signoff`, the project's sign-off
command. `make layout-plot` also needs the klayout Python module of
`$PYTHON_EXE`.
Only the last line `SIGNOFF PASS` of `signoff run` means signed off; `SIGNOFF
OPEN` and `SIGNOFF FAIL` do not. Python needs numpy and pytest.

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
| `make convergence` | tone and band benches at typical, again with step and reltol halved  |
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

## 3 CPU time

The whole `.ci/run` on a clean clone with an empty HOME took 113.8
CPU-minutes (user plus system, from `time bash .ci/run`) and 18.9 minutes of
wall time on a machine with 8 cores, against a budget of 150 CPU-minutes. A
CI machine with 2 cores needs about an hour of wall time for it. The
benches' share, summed from the CPU time of each ngspice case of the same run
(`cpu.txt` in each run folder), is listed below. One whole-frame transient at
a 2.4 GHz LO takes 53 to 64 s, and one at a 50 MHz LO about 9 s, because its
step bound is 100 ps.

| Bench                                        | Runs | Transients | CPU-minutes |
|----------------------------------------------|------|------------|-------------|
| zero (3 corners and 20 samples)              | 23   | 69         | 64.3        |
| tone                                         | 3    | 24         | 20.8        |
| band (2 LO frequencies)                      | 6    | 24         | 13.2        |
| p1db                                         | 3    | 9          | 7.8         |
| planted fault (band at typical)              | 2    | 8          | 4.2         |
| frame                                        | 1    | 1          | 2.5         |
| pytest, netlists and sequencer build         |      |            | about 1     |

## 4 Layout of the repository

| Folder   | Contents                                                              |
|----------|-----------------------------------------------------------------------|
| design   | xschem leaves, `core.spice` and `bhanu.spice` above them              |
| logic    | window sequencer, co-simulation wrapper, coefficient table and its generator |
| benches  | bench stimulus, the case runner, the measurements, the block runs and the leaf benches |
| layout   | Magic script of the core leaves, their corners, and the plot script   |
| signoff  | sign-off configurations (whole IP and each drawn leaf), the locked limits and the pending list |
| tests    | pytest tests, test inputs (cases) and planted faults (faults)         |
| doc      | design review, failure notes, bandwidth modes, crossings and the core plot |
