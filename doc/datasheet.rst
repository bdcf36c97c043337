.. --------------------------------------------------------------------------
.. datasheet.rst   Bhanu windowed integrating mixer
.. --------------------------------------------------------------------------

Bhanu: raised-cosine-windowed integrating mixer
===============================================

1 Description
-------------

Bhanu returns the in-phase short-time Fourier component of a differential RF
input at the LO frequency (0.05 to 2.5 GHz) as one held differential voltage
per window, on IHP SG13G2 with sg13_lv devices and a 1.2 V supply that may
be shared with digital logic. The window (0.75 - 0.25 cos) is applied to the
transconductance of a folded PMOS pair. A 31-unit thermometer DAC, stepped
through a coefficient table by the window sequencer, drives a filtering
current mirror whose output is the pair's tail. The pair's drains fold into
the sources of an NMOS switching quad, whose capacitive loads integrate the
product of the RF current and the LO. PMOS switches return both loads to VDD
between windows, and NMOS source followers drive the IF port.

::

  rf_p,rf_n -> rf_term -> gm pair -> fold nodes -> quad -> out_p,out_n -> buffer -> if_p,if_n
                            ^ tail      ^ fold sinks   ^ lo_p,lo_n   ^ caps, reset
  clk,rst_n,sel -> sequencer -> drivers -> dac -> filter -> tail mirror
  ibias -> bias (DAC units, fold sinks, buffer, RF common mode)

The technique follows the folded integrating mixer of "A 1.55mW Mixed-Signal
Integrating Mixer for Direct Spectrum Estimation in 0.13 um CMOS" (sections
III and IV), with the fold made directly at the quad's sources.

Every figure below names its run and its view. The views are:

- assembled core: the tail mirror, pair, fold sinks, quad and reset switches
  placed and routed as one drawn cell (section 7), whose flattened
  extraction by Magic (capacitance only) holds the five leaves and the
  wiring between them, with the DAC, filter, loads, buffer, bias,
  termination and drivers from their schematics. The sign-off reads a row on
  this view as met on the schematic, because the blocks outside the core are
  not drawn, and the tables below use its words.
- model: the Python model of section 5, whose parameters come from block
  runs of the same corner on the same netlists.
- RTL and flow: the sequencer in Icarus, and routed by the OpenROAD flow.

The sign-off run is ``signoff run signoff/bhanu.toml`` in the last CI run of
``.ci/run`` on a clean clone, named "CI" below. Its CPU time is recorded in
the README.

2 Pins
------

The IP has the following pins.

=========== ========= ================================================================
Pin         Direction Description
=========== ========= ================================================================
VDD, VSS    supply    1.08 to 1.32 V, may be shared with digital logic
rf_p, rf_n  input     RF, 50 ohm differential rppd termination on chip, common mode set
                      inside
lo_p, lo_n  input     LO square wave, 0.05 to 2.5 GHz, 0 V and 0.9 V, 40 ps edges, 50 ohm
                      source
clk         input     window clock, 32 times the detection bandwidth, 0 V to VDD
rst_n       input     frame control, low for 40 cycles (reset), high for 40 (window and
                      hold), changes on the falling clk edge
sel1, sel0  input     number of 50 pF loads per side minus one, read during reset
ibias       input     10 uA sunk into the IP
if_p, if_n  output    held differential output, for 2 pF per side
=========== ========= ================================================================

3 Frame timing and bandwidth modes
----------------------------------

Each frame has a 32-cycle window, an 8-cycle hold with the tail off and a
40-cycle reset. While rst_n is low the loads are held at VDD, the counter is
cleared, sel is registered and the DAC holds the table's first code with the
tail on. After rst_n rises the DAC steps through the 32 codes, one a cycle,
and the held value is read in the hold. The window clock sets the detection
bandwidth and sel sets the loads to match, so the gain is the same in every
mode.

The four modes are listed below.

=== ========= ========= ======= ======== ======== ==============
sel Bandwidth clk       Window  Hold     Reset    Loads per side
=== ========= ========= ======= ======== ======== ==============
0   4 MHz     128 MHz   250 ns  62.5 ns  312.5 ns 50 pF
1   2 MHz     64 MHz    500 ns  125 ns   625 ns   100 pF
2   1.333 MHz 42.67 MHz 750 ns  187.5 ns 937.5 ns 150 pF
3   1 MHz     32 MHz    1 us    250 ns   1.25 us  200 pF
=== ========= ========= ======= ======== ======== ==============

4 Results
---------

The rows of the specification are held at the three sign-off corners
(typical: tt, 1.2 V, 27 C; slow_cold: ss with wcs passives, 1.08 V, -20 C;
fast_hot: ff with bcs passives, 1.32 V, 85 C), at a 2.4 GHz LO, sel 0 and a
4 MHz window unless the row names another. On-frequency figures take the
largest output of four RF phases 45 degrees apart, and the off-frequency
figure the largest of four start phases. The results are listed below, each
the worst over the corners named. The last column gives the sign-off's own
words.

===================================== ==================================== =============== ============ ================== =====================
Row                                   Figure                               Limit           Corners      View               Result
===================================== ==================================== =============== ============ ================== =====================
function_typical (band)               36.01 mV at 2.5 GHz                  at least 25 mV  typical      assembled core     met on the schematic
function (band, 0.05 and 2.5 GHz)     31.60 mV (fast_hot, 2.5 GHz)         at least 25 mV  every        assembled core     met on the schematic
gain (tone)                           32.27 mV (fast_hot)                  at least 25 mV  every        assembled core     met on the schematic
rejection (tone, 10 MHz off)          21.92 dB (slow_cold)                 at least 19 dB  every        assembled core     met on the schematic
supply_rejection (zero)               7.2e-4 mV (fast_hot)                 at most 3 mV    every        assembled core     met on the schematic
supply_rejection_mismatch (zero)      0.147 mV (sample 20)                 at most 3 mV    typical      assembled core     met on the schematic
offset (zero)                         8.54 mV (mean plus 3 sigma)          within 12 mV    typical      assembled core     met on the schematic
dynamic_range (model)                 66.70 dB (fast_hot)                  at least 44 dB  every        model              met on the schematic
power (frame)                         0.448 mW                             at most 1.5 mW  typical      assembled core     met on the schematic
model_agreement (tone)                -1.14% (fast_hot)                    within 10%      every        model              met on the schematic
dynamic_range_1mhz (model, stretch)   72.02 dB (fast_hot)                  at least 50 dB  every        model              met on the schematic
compression (p1db, stretch)           -9.52 dBm (slow_cold)                at least -12    every        assembled core     met on the schematic
logic_bench                           0 failures                           0               one          RTL                met
logic_reset                           0 unknown output bits                0               one          RTL                met
logic_setup_slack                     1.329 ns (slow Liberty corner)       at least 0      slow, fast   flow               met
logic_hold_slack                      0.182 ns (fast Liberty corner)       at least 0      slow, fast   flow               met
logic_route                           0 violations                         0               one          flow               met
modes_output (own row)                46.94 mV (fast_hot, 50 MHz)          at least 25 mV  every        assembled core     met on the schematic
modes_agreement (own row)             +0.56% (typical, 50 MHz)             within 10%      every        assembled core     met on the schematic
function_pre_layout (own row)         30.75 mV (fast_hot, 2.5 GHz)         at least 25 mV  every        core, pre_layout=1 met on the schematic
===================================== ==================================== =============== ============ ================== =====================

Every figure comes from the CI sign-off run; the supply band's own rows are
in section 4.1. The offset's 3 sigma limits about the mean are -8.28 and
+8.54 mV over the 20 samples. function_pre_layout is the project's stand-in
for a limit of the sign-off's extraction, which gives every extracted device
pre_layout=0 and so drops the gate-to-contact capacitance that Magic does
not extract either: it repeats the band bench's 90 degree case, where that
bench's output is largest at 2.5 GHz, with the assembled core's devices at
pre_layout=1, and the pending list carries the item. The planted faults of
the same CI run were each caught: the reset switches' gate drawn onto the
hold line (function_pre_layout), the quad's gate tracks both drawn onto lo_p
(dynamic_range), a 31-cycle window in the sequencer and one coefficient
edited by hand (logic_bench), a pair dummy on the input in the drawn pair
(LVS), and two quad units swapped or a quad dummy moved (placement check).
The same run gave these figures at each corner.

========================================== ========== ========== ==========
Figure (bench, view)                       typical    slow_cold  fast_hot
========================================== ========== ========== ==========
Output, 50 MHz LO (band, assembled core)   65.0 mV    66.0 mV    64.2 mV
Output, 2.5 GHz LO (band, assembled core)  36.0 mV    39.9 mV    31.6 mV
Same at pre_layout=1 (band_pre_layout)     35.2 mV    38.8 mV    30.7 mV
Output, 2.4 GHz LO (tone, assembled core)  36.4 mV    40.3 mV    32.3 mV
Output 10 MHz off (tone, assembled core)   2.83 mV    3.23 mV    2.40 mV
Rejection (tone, assembled core)           22.2 dB    21.9 dB    22.6 dB
Compression input (p1db, assembled core)   -7.7 dBm   -9.5 dBm   -6.5 dBm
Supply figure, 50 MHz (zero, assembled)    6.3e-4 mV  6.0e-4 mV  7.2e-4 mV
Dynamic range, 4 MHz (model)               67.63 dB   67.90 dB   66.70 dB
Dynamic range, 1 MHz (model)               72.99 dB   73.26 dB   72.02 dB
========================================== ========== ========== ==========

4.1 Supply tone across the ripple band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The specification's supply rows use a 50 MHz tone, which the LO carries far
out of the detection band. A tone within a few MHz of the LO is mixed into
the band instead, so the project's rows below carry the specification's
3 mV over the ripple band: the model from 1 MHz to 2.6 GHz (supply bench),
and the transistors with the tone 2 MHz under the LO, where the model is
also checked (supply_lo bench). Both add the pair's n-well junction, which
the kit's extraction leaves out (pending list, item nwell). The figures come
from the CI sign-off run.

==================================== ==================================== ============ ===================== =============================
Row (bench)                          Figure                               Limit        Corners               View
==================================== ==================================== ============ ===================== =============================
supply_band_model (supply)           0.132 mV (typical, at the LO)        at most 3 mV every                 model
supply_band_model_mismatch (supply)  0.711 mV (sample 16, at the LO)      at most 3 mV typical, 20 samples   model
supply_band_stretch (supply)         0.711 mV, 5 of 20 samples over       0.3 mV       typical, 20 samples   model, stretch, unmet
supply_lo (supply_lo)                0.082 mV (typical)                   at most 3 mV every                 assembled core
supply_lo_mismatch (supply_lo)       0.338 mV (sample 3)                  at most 3 mV typical, 3 samples    assembled core
supply_lo_agreement (supply_lo)      +0.080 (slow_cold)                   -1 to +1     every                 model against assembled core
supply_lo_agreement_mismatch         +0.238 (sample 2)                    -1 to +1     typical, 3 samples    model against assembled core
==================================== ==================================== ============ ===================== =============================

The agreement figure is the model less the transistors over the larger of
25% of the transistors' figure and 0.05 mV. Over the offset row's 20 seeds
at typical, ``make near-lo-seeds`` gives 0.176 mV mean, 0.111 mV sigma and
0.448 mV at worst on transistors 2 MHz under the LO, and the model's figure
there (``make supply-band``) stays within 0.38 of that bound on every seed.
One case at fast_hot_low, the pair's thinnest margin, gave 0.085 mV. The
goal of 0.3 mV at every frequency is missed on 5 of the 20 samples in the
model, by the pair's output conductance (see the failure note on the supply
tone near the LO). The transistor sweep of section 9 (typical, no n-well
estimate) reads 1.2e-3 mV or less from 1 MHz to 2 GHz and 0.144 mV at the
LO itself.

5 Model
-------

5.1 Equations
~~~~~~~~~~~~~

The model (``model/``) computes the held IF voltage as the leaky integral of
the window's quad current on the load capacitance:

  v = a_sf / C  Re{ sum_k c(code_k) A e^(j phi) integral over cycle k of
  e^(j 2 pi df t) e^(-(T_end - t)/tau) dt } + V_os

where c(code) is the complex quad current per volt of RF amplitude at the
tail code of cycle k, A the source's open-circuit amplitude, phi the RF
phase, df the tone's offset from the LO, tau = C / g_leak the loads' leak
time constant, a_sf the follower gain and V_os the follower's offset. The
block runs of each corner give:

================= ==================================================================
Parameter         Block run
================= ==================================================================
gm(code)          pair gm at all 32 codes, .ac with the quad and loads in place, on the
                  drawn leaves wired with ammeters in the pair's drains
c(code)           mean differential quad current over 20 LO periods for RF phases of 0
                  and 90 degrees, LO switching, loads pinned, on the assembled core,
                  at the window's edge code,
                  the code a quarter in and the peak code; other codes take the share
                  c/gm interpolated in gm
g_leak            the same run with no RF and the loads split by 40 mV
C                 load capacitance per side from .ac, differential drive, at each sel
a_sf, V_os        follower at the end-of-window level
transfer law      pair current against a DC differential input at every table code, and
                  the quad's common-mode current
noise             .noise of the core (current at the loads) and of the buffer
================= ==================================================================

5.2 Agreement
~~~~~~~~~~~~~

The tone bench runs the model's block runs beside its transients and prints
the model's on-frequency output against the transistors' (model_agreement,
limit within 10%).

The figures of the CI run are below (largest output over the four RF
phases, 2.4 GHz LO).

=========== ================== ============= ==========
Corner      Tone, assembled    Model         Error
=========== ================== ============= ==========
typical     36.43 mV           36.16 mV      -0.74%
slow_cold   40.25 mV           39.97 mV      -0.71%
fast_hot    32.27 mV           31.90 mV      -1.14%
=========== ================== ============= ==========

``make convergence CONVERGENCE_BENCHES=model`` ran the model bench at
typical with the conversion runs' step and reltol halved: the largest change
of any figure was 0.022%. Over the LO range the model stays within 3% of the
transistor points at typical (section 9). The model's rejection of a tone
10 MHz off the LO (``make spectra``) is 22.30, 21.99 and 22.66 dB at
typical, slow_cold and fast_hot, against 22.2, 21.9 and 22.6 dB in the tone
bench.

5.3 Supply path
~~~~~~~~~~~~~~~

The model's held output for a ripple a cos(2 pi f t + phi) on VDD is the
magnitude of one complex sum, because every term is linear in the same
ripple phasor:

  v(f) = a | a_sf / C sum_k [ s_lo(code_k) w_k(f - f_lo) + s_0(code_k) w_k(f) ] + h(f) r(f) |

where s_lo(code) is the mean differential load current per volt of ripple
at the LO frequency with the LO switching, s_0(code) the same for a static
step of VDD, w_k the cycle weights of the held output of section 5.1, h(f)
the differential IF voltage per volt of ripple in the hold state and r(f)
the averaging of the one-cycle read-out. The block runs are built from a
copy of the bench's own netlist with the sequencer's XSPICE devices
replaced by static lines into the drivers, because the kit draws mismatch
per device in the netlist's order; the fold-node split at the start, printed
by the cases and by the model, shows that both draw the same sample. The
window runs take 50 steps a LO period, within 1% of their halved run.

================= ==================================================================
Term              Block run
================= ==================================================================
s_lo(code)        4 settling and 3 averaged LO periods, ripple at the LO at phases 0
                  and 90 degrees less no ripple, loads pinned, at three tail codes
s_0(code)         the same with VDD stepped, no LO-frequency ripple
h(f)              .ac of the hold state, tail and sinks off, loads held
================= ==================================================================

5.4 Noise estimate and dynamic range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every noise figure here is an estimate from block .noise runs.
The core's differential current noise at the loads is taken at the window's
edge, quarter and peak codes with lo_p high. A square-wave LO folds each odd
harmonic n of the LO to baseband with weight 8/(pi n)^2, and the folded
density is integrated over the window with the leak. The buffer's output
noise is averaged over the one-cycle read-out, and the reset switches leave
kT/C on each load. The termination's rppd resistors were checked to make
noise in the same run (the gate noise must match 25 ohm within 15%).

The dynamic range runs from the model's 1 dB compression input down to the
input whose output equals the rms noise. The compression comes from the
large-signal law: the pair's DC transfer curve at each code, switched by the
LO, with each side of the quad unable to carry less than zero current.

The estimates of the CI run's model bench are below (rms at the IF port).

================================ ========== ========== ==========
Figure (model, estimate)         typical    slow_cold  fast_hot
================================ ========== ========== ==========
Window noise, 4 MHz              34.0 uV    29.2 uV    38.8 uV
Buffer noise, 4 MHz              40.1 uV    35.3 uV    45.9 uV
Reset kT/C, 4 MHz                10.9 uV    9.6 uV     12.6 uV
Total noise, 4 MHz               53.7 uV    46.8 uV    61.4 uV
Noise floor (input), 4 MHz       -76.6 dBm  -78.6 dBm  -74.3 dBm
1 dB compression input           -8.9 dBm   -10.7 dBm  -7.6 dBm
Dynamic range, 4 MHz             67.6 dB    67.9 dB    66.7 dB
Total noise, 1 MHz               29.6 uV    25.8 uV    33.9 uV
Noise floor (input), 1 MHz       -81.9 dBm  -84.0 dBm  -79.6 dBm
Dynamic range, 1 MHz             73.0 dB    73.3 dB    72.0 dB
================================ ========== ========== ==========

The input powers are the available power of the 50 ohm source. The p1db
bench now searches on until the gain has fallen 1 dB at every corner, so the
model's compression input compares with the transistors' corner by corner:
-8.9 against -7.7 dBm at typical, -10.7 against -9.5 dBm at slow_cold and
-7.6 against -6.5 dBm at fast_hot. The model's law is the more cautious by
1.1 to 1.2 dB at every corner, so the dynamic range rests on the lower end.
At 1 MHz the window is
four times longer on four times the load, which halves the window's noise
and the reset noise, and the buffer noise falls because the read-out cycle
is four times longer.

6 Power
-------

The supply power over one whole 80-cycle frame at a 50% reset duty (frame
bench on the assembled core, typical, 2.4 GHz LO, -20 dBm tone at 45
degrees, CI run) is
0.448 mW, against the specification's 1.5 mW. It holds the DAC, the tail
and sink feed, the fold sinks, the buffer, the bias and the 36 driver
inverters on VDD. The sequencer's own power is listed apart in section 8.

7 Area
------

The core is drawn by ``layout/core.tcl`` as five leaves and one assembled
cell that places them about the pair's axis and routes them. From the top
edge down it holds the reset switches, the tail mirror, the fold sinks
turned over so that their series switches face the pair, the pair, and the
quad turned over so that its LO tracks face the bottom edge. The fold nodes
run in metal4, xp on the left and xn on the right as mirror images, from
the fold's switch row through the pair to the quad. The outputs leave the
quad on the side away from its LO tracks, the LO lines enter at the bottom
edge, and every port ends at the cell's edge. A p+ ring on VSS surrounds
the cell, and each leaf has its own substrate or well ring. The fold nodes
are kept short at the cost of the tail, which runs from the mirror past the
fold to the pair (about 57 um a side; the tail net has 42 fF of extracted wiring
capacitance in all, the leaves' own wiring included). The tail
carries common mode only, next to the mirror's drain capacitance, and the
feed (45 fF) is a bias line.

The tail follows VDD by design, so every coupling from it into one fold node
must match the one into the other. In the pair each xp and xn strip has one
tail strip and one strip of the other fold node beside it, the tail track
lies nearest the row, and a second tail track under xn gives xn the
neighbour that the first gives xp.

The extraction of the assembled core (``make coupling``) gives the wiring
capacitance of the matched nets below. The outputs balance by totals inside
the quad and reset leaves, where out_p and out_n lie on different tracks.

================================== ============ =============================================
Figure                             Value        Meaning
================================== ============ =============================================
xp, xn to every other net          18.72 fF,    0.39 fF apart; 2 fF more on xp moved the
                                   19.11 fF     quiet output by 0.0017 mV
xp to xn                           2.10 fF      common to both sides
tail to xp, to xn                  4.66 fF,     the tail follows VDD; 0.03 fF apart
                                   4.70 fF
nets following VDD into xp, xn     13.29 fF,    0.09 fF apart, bound 0.15 fF: a 30 mV supply
                                   13.20 fF     tone near the LO gives about 0.08 mV
xp to out_p, xn to out_n           4.67 fF,     balanced by totals with the pair below
                                   4.11 fF
xp to out_n, xn to out_p           3.31 fF,
                                   3.82 fF
out_p, out_n to every other net    42.42 fF,    0.05 fF apart on 50 pF loads, under 1 uV
                                   42.47 fF
out_p to out_n                     14.38 fF     common to both sides
lo_p to xp, to xn                  0.629 fF,    LO charge into xp less that into xn: 0.0077
                                   0.622 fF     fF, 0.09 mV at 11.9 mV per fF (0.2 fF more
lo_n to xp, to xn                  0.610 fF,    from lo_p to xp moved the output from 0.09 to
                                   0.610 fF     2.48 mV)
================================== ============ =============================================

The areas below come from the drawn cells (CI run of each configuration),
from the flow, and from ``make mim-area``, which sums the cap_cmim area of
the netlist.

========================================== ============== ==================================
Part                                       Area           Source
========================================== ============== ==================================
tail mirror (drawn)                        1,207 um2      leaf layout
pair (drawn)                               248 um2        leaf layout
fold sinks (drawn)                         1,101 um2      leaf layout
quad (drawn)                               309 um2        leaf layout
reset switches (drawn)                     279 um2        leaf layout
five core leaves                           3,144 um2      sum of the leaves
assembled core (drawn)                     6,197 um2      core layout, 52.8 x 117.2 um
sequencer core                             9,435 um2      flow (3,059 um2 of cells)
MIM of the whole IP                        275,328 um2    make mim-area
whole IP, estimate                         about 0.29 mm2 MIM, core and sequencer, no routing
========================================== ============== ==================================

The MIM total is 1.575 times the kit's recommended total per chip of
174,800 um2 (rule MIM.gR). The specification's four 50 pF loads per side
take 270,000 um2 of it (48 devices of 75 x 75 um, rule MIM.g). The whole
IP is not drawn, so its area is an estimate that leaves out the DAC, filter,
bias, buffer and drivers' devices and all routing.

8 Window sequencer
------------------

The sequencer is SystemVerilog (``logic/``): a 5-bit counter, a hold flag,
the generated coefficient table and a binary-to-thermometer encoder. A
self-checking testbench in Icarus runs it against a reference model through
every sel, a reset inside the window and the hold, a sel change outside
reset (which must not be taken) and a stopped clock, and a reset test starts
it from unknown and random register values. The flow script (``flow/``)
takes it through the kit's OpenROAD flow at 128 MHz with the slow and fast
Liberty corners and a 5% derate.

The sequencer's figures are below.

==================================== ========================== ==========
Figure                               Value                      Source
==================================== ========================== ==========
Self-checking bench                  0 failures                 CI run
Reset test, unknown output bits      0 (Icarus X start and 32   CI run
                                     random starts)
Setup slack, 128 MHz, 5% derate      1.329 ns (slow corner)     CI run
Hold slack, 5% derate                0.182 ns (fast corner)     CI run
Detailed-routing violations          0                          CI run
Standard cells                       235 (24 flip-flops)        flow
Power at 128 MHz, vectorless         0.186 to 0.279 mW          flow, slow and fast
==================================== ========================== ==========

The flow's power is OpenSTA's estimate with its default switching activity.

9 Curves
--------

The curves are made by ``make datasheet`` from the records in
``doc/records``, which ``make spectra``, ``make lo-sweep``, ``make
ripple-sweep`` and ``make supply-band`` write.

.. figure:: output_lo.png

   Output for a -20 dBm on-frequency tone against LO frequency: transistor
   points at typical (``make lo-sweep``, assembled core) and the model at
   each corner (``make spectra``).

.. figure:: response_offset.png

   Response against the RF tone's offset from a 2.4 GHz LO, largest of four
   start phases, model at each corner against the ideal window
   (``make spectra``).

.. figure:: gm_window.png

   Pair gm over the window's 32 cycles, from each corner's gm against tail
   code (block run of ``make spectra``, drawn leaves) and the coefficient
   table, against the ideal 0.75 - 0.25 cos.

.. figure:: supply_ripple.png

   Output change for a 30 mV peak supply ripple against its frequency, up
   to the 2.4 GHz LO, no RF input, transistors at typical without the
   n-well estimate (``make ripple-sweep``, assembled core).

.. figure:: supply_band.png

   Output change for a 30 mV peak supply ripple: the model over 20 samples
   at typical and nominal at each corner from 1 MHz to 2.6 GHz (left) and
   within 5 MHz of the LO (right), with the transistor cases 2 MHz under
   the LO at each corner and on the first 3 samples (``make supply-band``,
   assembled core with the n-well estimate).

.. figure:: core_layout.png

   The assembled core, with the leaves named on the right (``make
   layout-plot``).

10 Not measured
---------------

The following were not measured.

- The whole IP is not drawn. Only the core is laid out and extracted, with
  the wiring between its leaves. The DAC, filter, loads, buffer, bias,
  termination and drivers are schematics, and the wiring between them and
  the core is not drawn.
- The sign-off's extraction gives the extracted devices pre_layout=0, which
  leaves out their gate-to-contact capacitance. Only the band bench at
  2.5 GHz (function_pre_layout) and the core's own bench are also run at
  pre_layout=1.
- The crossing corners (ss with bcs passives, ff at 1.08 V and the others)
  run outside CI, on the core's schematic (``make crossings``).
- Noise in a transient: every noise figure is an estimate from .noise.
- The transistor sweeps of supply ripple and LO frequency ran at typical
  only. Across the ripple band at the corners and samples only the model
  ran, with transistor cases 2 MHz under the LO.
- The pair's n-well junction is an estimate from the kit's diode model,
  added to the supply benches and records only; every other bench runs
  without it.
- Mismatch was run at typical over 20 samples only.
