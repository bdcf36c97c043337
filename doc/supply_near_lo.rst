.. --------------------------------------------------------------------------
.. supply_near_lo.rst   supply tone near the LO mixed into the band
.. --------------------------------------------------------------------------

Supply rejection: a supply tone near the LO
===========================================

1 Failure
---------

The specification's supply rows use a 50 MHz tone on VDD, which the LO
carries to about 2.35 GHz, where the window integrates it away. A tone within
a few MHz of the LO lands in the detection band instead. With a 30 mV peak
tone at 2.398 GHz (2 MHz under the 2.4 GHz LO), no RF input, typical corner
and the pair's n-well junction added to the extraction (``benches/well.py``),
the zero bench's decks over the offset row's 20 seeds moved the held output
by 0.324 mV on average, 0.225 mV sigma and 1.102 mV at worst (seed 2). The
nominal netlist gave 0.171 mV (0.160 mV without the well). These figures
come from ``benches/blocks/offset_budget.py --ripple 2.398e9 --well`` on the
assembled core as it was drawn before the fix below, with its step bound at
that of the tone cases.

2 Cause
-------

The paths were ranked with an AC run of the whole analog path at the peak
code with a static LO (``benches/blocks/supply_ac.sp``). The LO mixes only
the part of the load current that turns over with the quad, so the deck
reads it as half the difference of the runs with lo_p high and with lo_n
high. Table 1 gives that current per volt of VDD ripple, with the n-well
junction, with no mismatch for the pair as it was drawn and as it is drawn
now, and then with the pair redrawn but hold_n still on VDD, with the
mismatch of every block and of one block at a time over 12 seeds
(``offset_budget.py --figure mixed_ua_2398mhz``).

Table 1: mixed quad current at 2.398 GHz before the hold_n fix, uA per V of ripple.

================================ ======= ======= =======
Mismatch in                      mean    sigma   worst
================================ ======= ======= =======
no block (pair as drawn before)  5.22
no block (pair as drawn now)     1.96
every block                      7.03    4.12    15.66
series switches of the fold      6.40    3.83    13.34
sinks of the fold                3.12    1.33    5.81
pair                             2.20    1.18    3.90
quad                             1.95    0.32    2.65
mirror, DAC, bias, filter, RF    1.96    0.02    1.99
================================ ======= ======= =======

Two mechanisms were found, one capacitive and one through mismatch.

- The tail follows VDD by design, and the drawn pair coupled 5.37 fF from
  the tail to xp against 4.87 fF to xn. Each xp strip had a tail strip on
  both sides, while each xn strip had one tail strip and one xn strip. With
  the other nets that follow VDD, 0.62 fF more reached xp than xn, which
  set the nominal figure.
- The hold_n line gates the fold's series switches and is held high by an
  inverter on VDD, so in the window the switches' gates carry the full
  ripple. Their gate charge passes it into both fold nodes, and the 2/0.13 um
  switches match poorly, so the common current becomes a differential one.
  With hold_n held still in the same deck, the series switches' share fell
  to the nominal value (2.07 uA per V) and every block together to 4.21 mean,
  8.31 worst.

The n-well junction on the tail (223 um2, the kit's ddnwpsub) moved the
nominal current by 6% and the 50 MHz figure by under 0.1%. A variant with
mm_ok=0 on the other blocks does not keep the draws of the full sample (at
seed 2 the quad's mismatch alone gave a quiet offset of -2.45 mV against
2.71 mV with every block, where the quad sets most of the offset), so the
ranking compares statistics over seeds, never one seed.

3 Fix
-----

- The pair is redrawn so that each fold node sees the same neighbours: the
  xn units are turned, so every xp and xn strip has one tail strip and one
  strip of the other fold node beside it, the tail track lies nearest the
  row, and a second tail track under xn gives xn the neighbour that the
  first gives xp. The tail now couples 4.66 fF into xp and 4.70 fF into xn,
  and every net that follows VDD 0.09 fF more into xp than into xn, under
  the 0.15 fF bound of the coupling record (``make coupling``).
- The hold_n inverter takes its supply through a 10 kohm rppd with a
  0.6 pF cap_cmim to VSS (27 MHz corner), so its high level stays at VDD
  with the ripple filtered. The rail droops about 70 mV as hold_n rises at
  the start of reset and recovers 40 cycles before the window opens.

With both, the 20 seeds read 0.176 mV mean, 0.111 mV sigma and 0.448 mV
at worst (the redrawn pair extracts its devices in another order, so seed k
draws other values than before) (``make near-lo-seeds``, record
``doc/records/near_lo_seeds.csv``), 41% of the earlier worst. The 0.3 mV
aimed for is not reached on three of the 20 seeds. The model's supply path
over the same 20 samples (``make supply-band``) puts the worst of its grid
at the LO frequency itself, 0.711 mV at sample 16, which the window passes
at 0.64 times 2 MHz away: 0.45 mV there, against the transistors' 0.448 mV
for the same sample. The stretch row at 0.3 mV stays unmet and listed.

4 What remains
--------------

After the fix the AC deck, now with the drivers in place, gives the paths
below over 20 seeds (``make supply-paths``, records
``doc/records/supply_paths_*.csv``).

Table 2: mixed quad current after the fix, uA per V of ripple.

================================ ===================== =====================
Mismatch in                      50 MHz: mean, worst   2.398 GHz: mean, worst
================================ ===================== =====================
no block                         0.08                  1.59
every block                      1.98, 4.90            3.95, 9.25
pair                             2.81, 8.32            4.35, 10.24
sinks of the fold                0.38, 1.01            1.82, 4.41
series switches of the fold      0.42, 0.98            1.76, 2.68
quad                             0.08, 0.14            1.73, 2.74
mirror, reset, DAC, bias, filter 0.08, 0.08            1.59, 1.60
RF termination                   0.08, 0.08            1.59, 1.60
================================ ===================== =====================

Most of the remaining spread lies in the pair: the tail follows VDD, so the pair's
source-drain voltage carries the ripple, and a mismatch of output conductance
against transconductance at the specification's minimum length turns it into
a differential current at every frequency (the pair alone gives 2.8 uA per V
mean at 50 MHz and 4.3 at 2.398 GHz). A capacitor from the tail to VSS or to
VDD, tried in the deck, moved that by under 10%. Removing it needs the pair's
drain held to its source, by a cascode, which costs headroom at 1.08 V and
fold-node capacitance, and is left for a later change with its own review.
