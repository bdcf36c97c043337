.. --------------------------------------------------------------------------
.. design_review.rst   faults found in the plan and the first circuit
.. --------------------------------------------------------------------------

Design review
=============

1 Findings
----------

The plan was checked against the requirements before design work, by working
concrete cases through it (R1 to R5). The first whole circuit was then re-run
from a clean clone and probed with single runs of its own decks (R6 to R11),
the drawn core was checked against its extraction (R12 to R16), and the
built specification was checked against its records and against a supply
tone near the LO (R17 to R29).
The table below lists each fault with its failing case, its severity, the fix
and the test or run that covers it.

==== ============================================ ============== ============================================ ============================================
ID   Failing case                                 Severity       Fix                                          Covered by
==== ============================================ ============== ============================================ ============================================
R1   ss, 1.08 V, -20 C: a fixed rf_cm leaves the  rejection,     rf_cm from a diode replica of one pair       ``make review-op``: operating points at the
     tail 0.05 to 0.10 V, so the tail falls to    gain and       device hung from VDD through an rppd;        peak and edge codes at typical, slow_cold
     85 to 100 uA and the window flattens         model at       LO high level 0.9 V; output floor            with VDD at 1.05 V, fast_hot, and fast_hot
                                                  slow_cold      max(0.75 V, X + 0.12 V); tail mirror         with VDD at 1.08 V; the tone bench at
                                                                 sized for saturation (120/0.5 um)            slow_cold
R2   fast_hot: follower gain, termination,        gain and       budget written at the IF port; 150 uA peak   ``make review-ac``: share of the pair's
     temperature and a 40 to 60 fF fold node      function at    tail; sink switches in series with the       current reaching the quad at 2.4 and
     bring the output to 26 to 33 mV              fast_hot       fold node; fold node under 40 fF             2.5 GHz, and follower gain, at typical and
                                                                                                              fast_hot; band and tone benches at fast_hot
R3   150 to 160 whole-frame transients at 90 s    CI time        model compared inside the tone bench;        time of one whole-frame transient and of
     exceed the 30 minute CI aim                                 compression from three transients; planted   the whole CI run
                                                                 faults aimed at short benches
R4   psr_mv of 0.005 to 0.06 mV against a 3 mV    breaks both    the zero bench lists psr_mv in as_printed    known-answer test of the supply figure;
     limit reads as a missing unit prefix         supply rows                                                 sign-off of both supply rows
R5   eight 50 pF loads take 270,000 um2 of MIM,   margin         the datasheet states the MIM total against   ``make mim-area``, which sums the
     1.54 times the kit's recommended total       (kit advice)   rule MIM.gR with its cause                   netlist's cap_cmim area
     (rule MIM.gR)
R6   gear with a 50 ps step read the held output  every figure   trap, reltol 2e-3, 20 ps maximum step (a     ``make convergence``: tone and band benches
     12% low (22.18 against 25.1 mV, band bench,  about 12% low  fiftieth of the LO period below 1 GHz, at    at typical against the same with step and
     typical, 2.5 GHz)                                           most 100 ps); 1.5 times that bound in the    reltol halved, within 1%; the zero bench
                                                                 zero bench, which has no RF tone; trtol 7    over its 20 samples, on its rows'
                                                                 kept in a deck with XSPICE devices           statistics
                                                                 (``xtrtol``)
R7   the operating point leaves the reset         gain and       the case deck holds the driver outputs in    ``start_mv`` printed by every bench, and
     switches off, so a 5-cycle reset lifted the  offset at      their reset state and the loads at VDD at    the held output of the frame bench (full
     loads only to 0.84 V at slow_cold            slow_cold      the operating point; the frame bench runs a  40-cycle reset) against the tone bench's
                                                                 full 40-cycle reset                          case of the same phase
R8   with R6 and R7 the output is 38.9 mV at      margin to      gain figures re-measured with R6 and R7;     band and tone benches at every corner;
     2.5 GHz at every corner, margin that can     spend          part of the margin spent on a larger quad    ``make review-op`` and ``make review-ac``
     be traded for offset                                        (R9), at least 31 mV kept on the             at every corner for the gain budget
                                                                 schematic
R9   20 samples at 2.4 GHz give about 16 mV at    breaks         quad 32/0.3 um (4 fingers of 8 um),          ``make offset-budget`` (20 seeds, quiet
     3 sigma against 12 mV; the quad's mismatch   offset         followers 40/0.5 um, chosen from runs of     case, mismatch per block); the offset
     sets it at every LO edge                                    the quad's share against the gain at         row's 20-sample run, extracted
                                                                 fast_hot
R10  about 190 CPU-minutes of transients per CI   CI on a        LO and clock with tanh edges and no          CPU time of the whole CI run, recorded in
     run, where a CI machine can have 2 cores     2-core         breakpoints; no zero-input case in the band  the README with a line per bench
     and 120 minutes                              machine        and tone benches; a short start; the step
                                                                 bound relaxed at a 50 MHz LO; reltol 2e-3;
                                                                 trtol 7 and a 30 ps bound in the zero bench
                                                                 (R6)
R11  rejection 19.94 dB at slow_cold against      rejection      coefficient table from the typical block     tone bench at every corner; ``make
     19 dB with a synthetic table                 margin         run of gm against code; DAC base resized so  review-window``: gm over one window at
                                                                 no entry clips; filter corner 5.6 to 6.5     each corner against the ideal window
                                                                 times each bandwidth
R12  the core drawn as five leaves with no cell   gain and       an assembled core cell that places the       the core's own configuration (DRC, LVS and a
     that holds them, so the fold nodes, tail,    offset margins leaves about the pair's axis and routes      row on its RF current at 2.5 GHz); every row
     feed, LO lines and outputs are ideal wires;                 them, xp and xn as mirror images and the LO  of the top configuration on its extraction;
     about 0.21 fF of LO-to-fold-node imbalance                  lines on the far side of the quad; it        the wiring capacitance record (``make
     would use the offset row's margin                           replaces the five leaves in every bench      coupling``)
R13  the extraction gives every MOS pre_layout=0  gain margin    the sign-off's extraction cannot be changed: function_pre_layout (band bench, 2.5 GHz,
     and Magic does not return the gate-to-                      a pending row starting with 'tool:', and a   every corner, pre_layout=1); the core's
     contact capacitance, so eta and the gain                    project row standing in                      bench prints eta with both settings
     read about 7% high
R14  the quad drawn as M1 M1 M2 M2 or the pair as no check on    a placement check on Magic's extraction of   ``layout/placement.py`` in pytest, and the
     A A B B leaves every figure and LVS          placement      each matched group: equal centroids and      planted fault quad_finger_swap in the core's
     unchanged                                                   mirrored order                               configuration
R15  the fold's series switches sit in triode for records        switches kept at 2/0.13 um and called series ``make crossings`` (crossings record,
     the whole window but were called cascodes;                  switches; crossing bench prints the pair's   section 6), tests of the new figures
     the pair's thinnest margin is at the                        margin at the window's opening and end and
     window's opening at ff, 1.08 V, 85 C, where                 runs two ripple cases at every crossing
     no ripple case ran; size comments off                       corner; comments mended
R16  a supply tone near the LO mixes into the     datasheet      the datasheet's curve of output against      ``make ripple-sweep`` on the assembled core
     window's band                                               ripple frequency runs to the 2.4 GHz LO
R17  the logic bench's reference model read the   logic check    the reference model takes its codes from the logic bench; planted fault
     RTL's own table, so an entry edited by hand                 generator run on the committed gm record     table_entry_edited; tests of two symmetric
     passed                                                                                                   edits
R18  the reset test checked from the third reset  logic check    every output checked at every edge from the  reset test; test case logic_capen_reset_en
     edge, so capen loaded under reset_en passed                 first, in every trial
R19  the compression search stopped at -8 dBm, so records        the search steps on by 4 dB to 0 dBm until   p1db bench at every corner; tests of the
     typical and fast_hot had no transistor                      the gain has fallen 1 dB                     search
     figure
R20  make mim-area failed on a clean clone;       records        the recipe names each leaf once;             ``make mim-area`` in pytest; the model's
     dynamic_range and output_noise had no                       known-answer tests of both functions         tests
     known-answer test
R21  the placement check dropped dummies and      no check on    end dummies judged, mirrored about the row's ``layout/placement.py`` in pytest; planted
     skipped the reset switches                   dummies        axis; the reset switches a group             fault quad_dummy_moved in the core's
                                                                                                              configuration
R22  mirrored couplings differed inside the       records        the coupling record lists each mirrored pair ``make coupling`` (fails over the 0.15 fF
     leaves while the totals balanced; ports 0.15                and the VDD-following nets into xp against   bound)
     um inside the edge                                          xn with a bound; ports end at the edge
R23  figures without their view or run; benches   records        one wording per figure with run and view;    README and datasheet against the CI run's
     and model imported each other                               shared helpers in benches/common.py,         spec table
                                                                 imported by the model
R24  a 30 mV supply tone 2 MHz under the LO moved supply, in     layout and circuit fix of R25; model supply  rows supply_band_model, supply_lo and their
     the output up to 1.1 mV over 20 seeds        band           path; transistor case 2 MHz under the LO     mismatch and agreement rows; ``make
                                                                                                              near-lo-seeds``
R25  0.62 fF more from VDD-following nets into xp supply,        pair units turned and a second tail track,   coupling record; ``make supply-paths``;
     than xn, most from the pair's tail strips    nominal        so both fold nodes see the same neighbours;  failure note on the supply tone near the LO
                                                                 hold_n on a filtered rail
R26  the kit's Magic deck extracts no n-well      supply model   pending row with a 'tool:' reason;           pending row nwell; tests of benches/well.py;
     capacitance, about 25 fF on the tail                        benches/well.py adds the kit's n-well        the supply benches
                                                                 junction for the supply cases
R27  block runs that wire the leaves again draw   model check    supply block runs built from a copy of the   rows supply_lo_agreement and
     other mismatch than the bench                               bench's own netlist; the pair split printed  supply_lo_agreement_mismatch; fast_hot_low
                                                                 in both                                      record of ``make near-lo-seeds``
R28  no DAC placement makes every code centred if layout plan    each unit split in two halves                the DAC placement check, written with the
     each unit is one finger                                     point-symmetric about the centre, when the   DAC layout; neither is built yet
                                                                 DAC is drawn
R29  section 8's additions exceed the savings at  CI time        the pre_layout stand-in runs its largest     the README's CPU record of the CI run
     a loaded run's CPU time                                     phase alone; the sel 3 case at 2.4 GHz stays
                                                                 in make modes-ghz
==== ============================================ ============== ============================================ ============================================

2 Runs
------

The results of the runs named above are listed below. The block runs are
plain decks in ``benches/blocks`` run through ``signoff sim`` by the make
targets named. The whole-circuit figures come from the CI sign-off run named
in the README unless another run is named.

**R1.** ``make review-op`` at edge code 2 and peak code 31, with the loads
held at VDD (window start) and at the end-of-window level. The core is
simulated from its schematic here, because the deck reads each device's
saturation voltage by its schematic name. Margins are V_DS less the model's
saturation voltage at the peak code, at the window's start, and for the quad
at its end.

=================== ========== ============ ============= ================ ============= =============
Corner, VDD         Peak tail  Tail margin  Pair margin   Windowed sink    Fixed sink    Quad at end
=================== ========== ============ ============= ================ ============= =============
typical, 1.2 V      154.3 uA   +0.062 V     +0.277 V      +0.187 V         +0.212 V      +0.271 V
slow_cold, 1.05 V   145.8 uA   +0.055 V     +0.245 V      +0.061 V         +0.079 V      +0.255 V
fast_hot, 1.08 V    151.8 uA   +0.024 V     +0.077 V      +0.142 V         +0.170 V      +0.059 V
fast_hot, 1.32 V    160.8 uA   +0.052 V     +0.283 V      +0.273 V         +0.304 V      +0.263 V
=================== ========== ============ ============= ================ ============= =============

Every device of the core is saturated at every corner. The windowed fold
sinks were out of saturation at slow_cold with VDD at 1.05 V by 0.018 V
before they were widened (see the failure note on the fold sinks).

**R2.** ``make review-ac`` at the peak code, with the core extracted. eta is
the quad's RF current over the pair's low-frequency gm.

============= ========== =================== =================== ==============
Corner        Pair gm    eta at 2.4 GHz      eta at 2.5 GHz      Follower gain
============= ========== =================== =================== ==============
typical       1.036 mS   0.654               0.641               0.866
slow_cold     1.090 mS   0.674               0.661               0.868
fast_hot      0.982 mS   0.597               0.585               0.864
============= ========== =================== =================== ==============

eta is under the 0.68 that the plan's gain budget assumed, most of all at
fast_hot, where the extracted fold node costs about 0.09 against the
schematic. The gain budget of R8 carries the measured values.

**R3.** One whole-frame transient at a 2.4 GHz LO took about 48 s of CPU at
the tone cases' 20 ps bound, and a zero case about 34 s at its 30 ps bound,
with the five leaves extracted and joined by ideal wires (33,100 Newton
iterations for the zero bench's quiet case at typical). On the assembled
core the last CI run took about 49 s and 36 s. The CI wall time and CPU time are in the
README. The model's comparison runs inside the tone bench: its block runs
(gm at every code, seven short conversion transients of 20 LO periods, the
load, leak and follower runs) add about a minute and a half of CPU to each
corner, against eight whole-frame transients. The model bench runs the same
block runs with the transfer sweeps and .noise, and the planted fault aimed
at it reruns only that bench.

**R4.** The supply figure's tests in ``tests/test_measure.py`` give 0.3 mV
for a 0.3 mV step at 0 degrees and none at 90, and 0.5 mV for 0.3 and
0.4 mV. The zero bench lists psr_mv in as_printed, and both supply rows are
judged in the CI run.

**R5.** ``make mim-area`` sums 275,328 um2 of MIM in the whole IP, 1.575 times
the kit's recommended 174,800 um2 (rule MIM.gR). The 48 load devices hold
270,000 um2 of it.

**R6.** ``make convergence`` at typical, on the extracted core with the
relative tolerance at 2e-3 and the truncation tolerance at 7 (see the
failure note on the extracted core's run time). The largest differences
against the halved step and reltol were 0.72% (tone bench, on-frequency
output 37.82 mV against 38.09 mV) and 0.81% (band bench, 36.73 mV against
37.03 mV at 2.5 GHz, and 0.02% at 50 MHz). The same band comparison at
fast_hot gave 0.78% (32.56 against 32.81 mV). With the truncation tolerance
at 1, which ngspice sets by itself in a deck with XSPICE devices, tone and
band gave 0.44% and 0.50%; the first circuit on its schematic, at reltol
1e-3, gave 0.62% and 0.46%. A 5 ps step (reltol 5e-4) puts the band bench's
45 degree case 1.1% over the 20 ps figure, so the benches read the output
about 1% low.

The zero bench runs at 1.5 times the bound (30 ps at its 2.4 GHz LO), and
``make convergence`` runs it over the 20 samples of its rows at typical,
normal and halved, comparing the statistics that the rows judge: the
offset's 3 sigma limits moved by 0.58% and 0.48%, the largest ripple figure
by 0.00% and the largest start distance by 0.23%. A 40 ps bound moved the
largest offset sample by 1.5% and was not taken.

The model's conversion runs are transients too. ``make convergence
CONVERGENCE_BENCHES=model CONVERGENCE_SAMPLED=`` ran the model bench at
typical again with the conversion runs' step (a hundredth of the LO period)
and reltol halved: the largest change of any figure was 0.022%. A run with
10 LO periods in place of 20 moved the conversion by 0.3%.

The supply_lo bench was run at typical by ``signoff sim`` and again with
``BHANU_CONVERGENCE=1`` (step and reltol halved): at the zero bench's 30 ps
bound its supply figure 2 MHz under the LO read 0.08142 against 0.08174 mV
(0.40%), and at the tone cases' 20 ps bound 0.08166 against 0.08177 mV
(0.14%), so the bench runs at 30 ps. The model's supply
runs at 25 steps a LO period read 1.8% over their halved run, so they run at
50, which came within 0.93% of 100 at 2.398 GHz (0.0847 against 0.0839 mV)
and 0.94% on the worst of the grid (0.1324 against 0.1311 mV).

**R7.** Every bench prints ``start_mv``, the larger distance of the two
loads from VDD as the window opens. In the last CI run it was 2.1 to
3.7 mV over every bench and corner, the largest in the zero bench at
slow_cold. A run with one reset cycle at the start instead of two gave
5.8 mV there, so the cases keep two. The frame bench, which starts with a
whole 40-cycle reset and holds for 8 cycles, held -36.35 mV at typical for
the 45 degree tone case, against -36.43 mV for the same case in the tone
bench's short start and 2-cycle hold (0.2% apart).

**R8.** The gain budget per corner is below. Pair gm, eta and the follower
gain come from ``make review-ac`` (extracted core), the quad's common-mode
current, its drop over a window and the end-of-window level from the same
run, the quad's margin at the window's end from ``make review-op``, and the
measured output from the last CI run (band bench, 2.5 GHz LO, largest of
four phases). The predicted output is the follower gain times eta times gm
times 69.7 mV/mS (the plan's factor for a -20 dBm tone, 250 ns and 50 pF).

=========== ========= ======= ======= ========= ========== ========== ============ ========== ==========
Corner      Peak tail gm      eta,    Follower  Quad CM    CM drop    End level    Predicted  Measured
                              2.5 GHz gain      current                            output     output
=========== ========= ======= ======= ========= ========== ========== ============ ========== ==========
typical     154.3 uA  1.036   0.641   0.866     49.7 uA    0.249 V    0.926 V      40.1 mV    36.7 mV
slow_cold   145.8 uA  1.090   0.661   0.868     41.5 uA    0.208 V    0.847 V      43.6 mV    40.7 mV
fast_hot    160.8 uA  0.982   0.585   0.864     55.8 uA    0.279 V    1.016 V      34.6 mV    32.6 mV
=========== ========= ======= ======= ========= ========== ========== ============ ========== ==========

The peak tail of slow_cold is taken at VDD 1.05 V, the others at their
corner's VDD, and gm is in mS. The measured output is 6 to 9% under the
prediction, about what the window's flattened top and the phase step of
22.5 degrees leave out. The worst corner kept 32.6 mV at 2.5 GHz with the
five leaves extracted and joined by ideal wires, 30% over the
specification's 25 mV, after the larger quad (R9) took about 3 mV of the
schematic's margin and the extracted leaves about 4 mV more. On the
assembled core (R12) the last CI run gave 31.8 mV, and 31.0 mV with the
devices at pre_layout=1 (R13).

**R9.** ``make offset-budget`` runs the zero bench's quiet case (typical,
2.4 GHz) over the offset row's 20 seeds with the mismatch of one block
alone, in an analysis copy of the netlist (mm_ok=0 on every other device).
The budget before and after the resizing is below (IF port, sigma over the
seeds; the first sizing with 12 seeds).

=============================== ====================== ======================
Mismatch in                     quad 6/0.13 um,        quad 32/0.3 um,
                                followers 20/0.5 um    followers 40/0.5 um
=============================== ====================== ======================
quad alone                      6.44 mV                2.42 mV
buffer alone                    0.85 mV                0.90 mV
every block but quad and buffer 0.02 mV                not run
every block                     not run                2.42 mV, mean -0.12 mV
=============================== ====================== ======================

These runs used the zero bench's deck before it took the 30 ps step bound
and the truncation tolerance of 7 (R6).

The whole-circuit sigma of 2.42 mV gives 7.4 mV at 3 sigma about the mean
on the schematic, against the 9 mV aimed at. The same 20 seeds on the
extracted core (fingers of 4 um in the quad) gave a sigma of 2.64 mV and a
mean of -0.93 mV, 8.9 mV at 3 sigma. The quad sizes tried and their gain
are in the failure note on the offset at 2.4 GHz. The offset row's own
20-sample run on the five extracted leaves (fingers of 8 um in the quad,
30 ps step bound) gave -6.9 to +9.4 mV at 3 sigma about the mean, and on
the assembled core in the last CI run -7.4 to +9.7 mV (mean +1.18 mV, sigma
2.86 mV), within the specification's 12 mV.

**R10.** A pulse LO cost 113 s of CPU a transient, a tanh LO and clock 65 s
(scratch decks of the tone case at typical with the first sizing, see the
failure note on pulse sources). With the first circuit on its schematic the
CI run took 113.8 CPU-minutes. With the core extracted it took 172.2. After
the relative tolerance went to 2e-3 and the cases to a 2-cycle hold, CI runs
on a clean clone took 169.3, 150.8 and 156.3. The case decks then set
ngspice's truncation tolerance back to 7 (R6), which cut a zero case's
Newton iterations from 58,200 to 46,450; that run took 150.4 CPU-minutes
at a time when this machine ran a scratch deck up to 58% slower than in the
morning.
With the zero bench at its 30 ps bound (33,100 iterations a case) three CI
runs on a clean clone took 119.4, 91.6 and 90.6 CPU-minutes (18.9, 15.2 and
14.9 minutes of wall time on 8 cores) for the same work, within the 150
CPU-minute budget. The failure note on the extracted core's run time holds
the three attempts. With the model, logic and flow benches added the CI run
took 101.3 CPU-minutes. With the assembled core (R12) and the pre_layout=1
band bench (R13) three CI runs on a clean clone took 134.5, 116.1 and
111.3 CPU-minutes (22.4, 19.5 and 18.9 minutes of wall time), the first on
a busier machine; the line per bench of the last is in the README.

**R11.** The coefficient table now comes from ``make table`` (typical,
``.ac`` at 10 kHz with ammeters on the pair's drains). gm runs from 0.470 mS
at code 0 to 1.047 mS at code 31, a ratio of 0.449, so no table entry clips
and the largest step error is 1.95%. The first table clipped its first and
last four entries at code 0. ``make review-filter`` gives a filter corner of
22.6 to 23.5 MHz at sel 0 over the three corners, and 5.5 to 6.5 times the
bandwidth at every sel.

``make review-window`` drives the DAC through one window with the table's
codes at 128 MHz and takes gm from the pair's drain currents under a fixed
5 mV input (extracted core). The window's values at the middle of its first
and last cycles, its lag (centre of the part above 80% of the peak against
the window's middle) and its rms departure from the ideal 0.75 - 0.25 cos
are below, with the rejection of a tone 10 MHz off the LO that the window
gives (worst of four start phases, 22.29 dB for the ideal window).

=========== ======== ========= ========= ========== =========== ============
Corner      Peak gm  First     Last      Lag        rms error   Rejection
=========== ======== ========= ========= ========== =========== ============
typical     1.090 mS 0.467     0.461     -0.08 cyc  2.8%        22.65 dB
slow_cold   1.133 mS 0.495     0.492     -0.01 cyc  1.0%        22.28 dB
fast_hot    1.047 mS 0.442     0.431     -0.15 cyc  4.7%        23.01 dB
=========== ======== ========= ========= ========== =========== ============

The filter's lag is under a sixth of a cycle, and the window's floor sits
3 to 6% under the ideal 0.5 at typical and fast_hot, where gm flattens at
the top codes. Each corner's window rejects as well as the ideal one or
better. The tone bench gave 22.2, 21.9 and 22.6 dB (typical, slow_cold,
fast_hot) in the last CI run, over the 20.5 dB aimed at.

**R12.** ``layout/core.tcl`` draws, after the five leaves, the cell core
that places and routes them (section 7 of the datasheet), and the top
configuration simulates its flattened extraction in every bench. The tone
and model benches also list the tail mirror, pair, fold and quad, because
the model's gm and transfer runs wire those leaves with ammeters in the
pair's drains. The core's own configuration (``signoff/core.toml``) passed
DRC (the kit's KLayout deck) and LVS, with an area of 6,197 um2 as redrawn
in R25, and its
bench gave the figures below at 2.5 GHz and the peak code (DAC full scale
into the mirror, lo_p high, outputs pinned 0.1 V under VDD). A copy of the
pair, drawn from its own layout, follows the core's tail and fold nodes
through ideal buffers, so its drain currents are the pair's own. share is
the quad's current over the pair's current at 2.5 GHz, and eta, as in R2
and R8, over the pair's gm at 10 MHz.

=========== =========== ========== ========== ========== ============= =============
Corner      Core gm,    Pair gm,   share,     eta,       eta, five     eta,
            2.5 GHz     10 MHz     2.5 GHz    2.5 GHz    leaves (R2)   pre_layout=1
=========== =========== ========== ========== ========== ============= =============
typical     0.606 mS    0.974 mS   0.676      0.622      0.641         0.585
slow_cold   0.668 mS    1.039 mS   0.704      0.642      0.661         0.603
fast_hot    0.513 mS    0.907 mS   0.610      0.566      0.585         0.531
=========== =========== ========== ========== ========== ============= =============

The row core_gm holds the core's RF current at 2.5 GHz at 0.45 mS or more:
the band_pre_layout bench at fast_hot gives about 58 mV of output per mS of
it, so 25 mV takes 0.43 mS. The routing took eta down by 0.011 to 0.013
against the leaves joined by ideal wires, and the pair redrawn for R25 took
it down by another 0.006 to 0.008 (its fold nodes now face each other across
the unit gap: 2.10 fF from xp to xn against 0.90 fF). ``make coupling``
reads the extraction's wiring capacitance, listed in section 7 of the
datasheet: lo_p reaches xp with 0.629 fF and xn with 0.622 fF, lo_n each
with 0.610 fF, so the LO charge into xp exceeds that into xn by 0.0077 fF.
The zero bench's quiet case at typical, run by hand on copies of the
extracted netlist before the redraw, gave 0.089 mV as drawn, 2.475 mV with
0.2 fF more from lo_p to xp (11.9 mV per fF, as R12 found) and 0.087 mV
with 2 fF more from xp to VSS, so the drawn LO imbalance is worth about
0.09 mV and the fold-node imbalance well under 1 uV. Every row of the top
configuration was met on the assembled core in the last CI run, the offset
row included (R9).

**R13.** function_pre_layout runs the band bench's 90 degree case at 2.5 GHz
on a copy of the netlist in which every extracted device has pre_layout=1
(``benches/pre_layout.py``). It gave 35.2, 38.8 and 30.7 mV at typical,
slow_cold and fast_hot, against 36.0, 39.9 and 31.6 mV for the band bench's
largest phase at pre_layout=0, so the missing overlap capacitance costs
about 3% of output. eta with both
settings is in the table of R12. The pending list holds the sign-off's
setting as an item whose reason starts with 'tool:'.

**R14.** ``layout/placement.py`` extracts the tail mirror, pair, fold and
quad with Magic and reads each device's fingers from the .ext files. For
each matched group (the mirror's diode, tail and feed; the pair; the fold's
series switches, windowed sinks with their diode, and fixed sinks; each half
of the quad) the width-weighted centroids must agree and every finger,
reflected about the group's centroid, must land on a finger of the same
device, within 0.01 um (two steps of the 5 nm grid). All seven groups agree
to 0.000 um. The planted fault quad_finger_swap draws the quad's xp half as
M1 M1 M2 M2; it passes LVS, and the check fails it with the two centroids
4.12 um apart.

**R15.** The series switches stay at 2/0.13 um, because a wider switch
would pass more of the sinks' drain capacitance to the fold node at
2.5 GHz. No wider size was simulated. ``make
crossings`` on the final design (section 6 of the crossing record) gives a
drop of 0.110 to 0.267 V across them at the peak code and at least
+0.080 V of saturation margin in the windowed sinks (slow_cold_bcs). The
pair's margin is thinnest as the window opens at fast_hot_low (ff, 1.08 V,
85 C): +0.011 V in the ripple cases at the supply's trough and +0.034 V in
the 2.5 GHz tone case, against +0.035 V at the window's end, and the ripple
cases there move the held output by 0.050 uV. The size comments now give
the mirror diode's 7.5 um fingers against the tail's 10 um, the fixed
sinks' 41 to 46 uA, the case runner's step bound (20 ps from 1 GHz up, a
fiftieth of the LO period down to 100 ps at 200 MHz and below), and the
quad's 4 fingers of 8 um in the table above.

**R16.** ``make ripple-sweep`` on the assembled core at typical, redrawn as
in R25 and without the n-well estimate, gives 1.2e-3 mV or less from 1 MHz
to 2 GHz, 0.016 mV at 2.39 GHz and 0.144 mV at 2.4 GHz, the LO frequency,
where the datasheet's curve ends (0.232 mV there before the redraw).

**R17.** The logic bench imports the generator's own functions and runs
them on ``logic/gm_code_typical.csv`` for the reference model's codes, and
prints which entries of the RTL's table differ. On copies, one entry edited
(the planted fault table_entry_edited, entry 5 from 8 to 9) gave 85
failures, entries 5 and 26 edited gave 136 and entries 0 and 31 gave 983,
where the old bench passed the two symmetric edits with 0.

**R18.** The reset test checks every output bit at every clock edge from the
first, in every trial. On the copy with capen loaded under
``!rst_n && reset_en`` it counts 3 unknown output bits at the first edge
of trial 0, where the old test counted none.

**R19.** After the first two points the compression search steps up by 4 dB
while the gain is within 1 dB of the weakest input's, up to 0 dBm, or down
once where it has already fallen (``benches/measure.py``, with tests of
every branch). Every corner now has a transistor figure, compared with the
model in the datasheet's section 5.3.

**R20.** ``make mim-area`` names each leaf once and runs in pytest, where its
total is compared with the datasheet's. ``tests/test_model.py`` holds
known-answer tests of ``dynamic_range()`` and ``output_noise()``: a floor of
-80 dBm for 50 uV, each noise term against its formula, and the largest
phase taken in both orders. Broken copies of ``mixer.py`` (doubled noise
floor, swapped sign, a factor of 2 dropped in the window or reset noise)
each failed 1 to 7 of them.

**R21.** The placement check now requires one dummy at each end of each
matched row, mirrored about the row's axis within 0.01 um, and checks the
reset switches (MP and MN mirrored about MX). All eight groups pass at
0.000 um. The planted fault quad_dummy_moved moves the quad's right-end
dummy to the left end; it keeps LVS (Netgen matched the patched quad) and
fails the check for quad_xp and quad_xn.

**R22.** ``layout/coupling.py`` lists each mirrored coupling beside its
mirror (fold node to tail, to each output, to each RF input, to hold_n, to
feed and to VSS, output to VSS and to VDD) and sums the couplings from the
nets that follow VDD into xp against xn, failing above 0.15 fF. On the
redrawn core the tail couples 4.66 fF into xp and 4.70 fF into xn, and the
sum is 0.09 fF more into xp (13.29 against 13.20 fF). Inside the quad and
reset leaves the output tracks still differ (xp to out_p 4.67 against xn to
out_n 4.11 fF, and the reverse pair 3.31 against 3.82 fF), so the outputs
balance by totals, as the datasheet says. Every port of the core ends at
its edge.

**R23.** README and datasheet give each figure once with its bench and view
in the sign-off's words. ``benches/common.py`` holds the shared helpers
(environment, coefficient table, figure and number parsing, one ngspice
run); the model imports them and the benches import nothing of the model.

**R24 to R27.** The failure note on the supply tone near the LO gives the
mechanism, the path tables before and after the fix and the fix. ``make
near-lo-seeds`` gives 0.176 mV mean, 0.111 mV sigma and 0.448 mV worst over
the 20 seeds at typical, and 0.085 mV at fast_hot_low (nominal). The model's
supply path runs its block runs on a copy of the bench's own netlist; the
fold-node split at the start, printed by both, agreed within 0.1 uV at
samples 1 and 2 (1.4736 and 0.3801 mV). The n-well stand-in adds the kit's
ddnwpsub junction of the drawn 13.38 x 16.67 um well to the tail.

**R28.** The DAC is not drawn yet, so its placement rule and check wait for
its layout.

**R29.** The band_pre_layout bench runs only the 90 degree case, where the
band bench finds its largest output at 2.5 GHz at every corner; one phase
never reads more than the largest of four, so the row can only read low.
A first choice of 45 degrees, where the largest fell before the pair was
redrawn, read 28.3 mV at fast_hot in a CI run, because the redrawn pair
moved the conversion's phase from about 45 to about 68 degrees at 2.5 GHz;
the band bench's four phases there read 12.6, 31.3, 31.6 and 13.3 mV. The
same run stopped on two planted layout faults whose patches no longer
applied after the core's edge lines were redrawn, so ``tests/test_faults.py``
now checks that every planted patch applies. The near-LO cases run at the
zero bench's 30 ps bound (R6), and reset_on_hold is aimed at
function_pre_layout, one case a corner. The CPU time of the CI run is in the
README.

3 Loops and start-up
--------------------

The design has no feedback amplifier and no self-biased block. The RF
common-mode replica has no loop, and every bias comes from the ibias pin
through mirrors, so no stability or start-up run applies.

4 Cases from a second reading of the plan
-----------------------------------------

Two more cases were found by reading the plan against the requirements.
Both held for the plan.

**C1.** The plan's offset budget left out the quad's V_GS mismatch acting on
the fold-node capacitance. The node steps at every LO edge, and its charge
moves from one output to the other in proportion to the LO frequency. The
runs of R9 show this term setting the whole offset with a 6/0.13 um quad.
The quad was sized with the fold node's load in view (32/0.3 um), and the
offset row is met on the extracted core (R9).

**C2.** No transistor run used sel 1 to 3, so a load or filter enable wired
wrong could pass every row at sel 0. The modes bench now runs the tone case
at a 50 MHz LO at every sel with its own window clock, at every corner, and
two rows of the project's own hold each output at 25 mV or more and within
10% of the sel 0 output. With loads 2 to 4 never switched in, a copy of the
bench gave a 165% departure. A 2.4 GHz run at sel 3 is kept outside CI
(``make modes-ghz``, described with the bandwidth modes).
