.. --------------------------------------------------------------------------
.. extracted_cost.rst   failure note: extracted core doubles run time
.. --------------------------------------------------------------------------

Extracted core and the CPU budget
=================================

1 Failure
---------

With the core drawn and extracted, one whole-frame transient at a 2.4 GHz
LO took 86 to 100 s of CPU, against about 51 s for the first circuit on its
schematic. The sign-off run needs about 127 such transients, which would
have taken it to about 200 CPU-minutes against the 150 of the budget.

2 Cause
-------

Magic writes every finger as a device of its own, so the drawn core of 20
transistors simulated as 169, and the whole circuit's PSP instances rose from
about 170 to 320. Device evaluation is 92% of a run (85 of 93 s in
``rusage all`` of the zero bench's quiet case), so the time per Newton
iteration nearly doubled.

Two remedies were tried and dropped. Merging the extracted fingers into one
device each, with their junction areas and perimeters summed, gave 11 fF
less at a fold node (53.6 against 64.7 fF in an ``.ac`` run of the quad at
2.5 GHz) and 11.7% more output, because the kit's model reads the
perimeters of a many-finger device differently. Fingers of 15 to 30 um,
which cut the device count further, lose current in the kit's model (a
120/0.5 um PMOS at 0.6 V gate drive gives 475, 463, 358 and 130 uA with
10, 15, 20 and 30 um fingers).

3 Fix
-----

The drawn fingers became 8 to 10 um wide, which leaves 95 devices in the
extracted core. The transient's relative tolerance went from 1e-3 to 2e-3
at the same 20 ps maximum step. On the band bench's 45 degree case at
fast_hot and 2.5 GHz (extracted) that cut the Newton iterations from 95,800
to 64,900, and the held output moved from 32.93 to 33.00 mV. The run with
step and reltol halved (10 ps, 1e-3) gave 33.17 mV, 0.51% away, where the
previous setting was 0.75% from its own halved run.

4 Second failure: the truncation tolerance
------------------------------------------

After the fix above the CI run still took 150.8 to 169.3 CPU-minutes. In
``rusage all`` of the zero bench's quiet case (typical, extracted) 2,562 of
17,783 time points were rejected, about two at every LO edge. Changing
``trtol`` in the deck's options changed nothing, because ngspice lowers
``trtol`` to 1 in any deck that holds XSPICE devices (here the sequencer's
bridges and co-simulation) unless the control variable ``xtrtol`` is set.
At 1, the truncation error of each 40 ps LO edge asks for a 12 to 18 ps
step, which the 20 ps step bound had already overrun.

The case deck now sets ``xtrtol`` to 7, ngspice's own default for a deck
with no XSPICE devices. The same quiet case then took 13,996 time points
with one rejection and 46,425 Newton iterations against 58,203, and 52 s of
CPU against 67 s; its held output moved from 0.0991 to 0.0994 mV. On the
zero bench's sample 19 (offset 5.66 mV, the largest of the 20) the offset
moved from 5.6562 to 5.6537 mV, with 5.6448 mV at step and reltol halved.

The error that the looser tolerance allows is bounded by ``make
convergence``: 0.72% on the tone bench and 0.81% on the band bench at
2.5 GHz (typical), where the tolerance of 1 gave 0.44% and 0.50%. The same
comparison at fast_hot gave 0.78%. On the band bench's 45 degree case at
typical and 2.5 GHz the held output was -36.73 mV at 20 ps, -37.03 mV at
10 ps and -37.10 mV at 5 ps (reltol 2e-3, 1e-3 and 5e-4), and -36.73 mV at
20 ps with reltol 1e-3, so the error is the step's, and the 20 ps figure
reads about 1.1% under the 5 ps one. A tolerance of 1 at 20 ps gave
-36.85 mV.

5 Third attempt: the zero bench's step bound
--------------------------------------------

With the tolerance of 7 the CI run on a clean clone took 150.4 CPU-minutes,
the Newton iterations of a zero case having fallen by a fifth while this
machine ran slower than in the morning: a 60 ns scratch copy of the quiet
case took 11.1 s of CPU then, and 12.1, 13.6 and 17.6 s in three runs one
after another about an hour later. The zero bench's 69 transients were
79.1 of those minutes.

The zero bench has no RF tone, and its figures are the offset and the
ripple's effect. It now runs at 1.5 times the tone cases' step bound,
30 ps at its 2.4 GHz LO. On sample 19 (the largest offset of the 20) the
quiet case held 5.5693, 5.6244, 5.6537, 5.6497 and 5.6448 mV at 40, 30,
20, 15 and 10 ps, so 40 ps (1.5% from 20 ps) was not taken. ``make
convergence`` runs the bench over its rows' 20 samples at typical, at 30 ps
and reltol 2e-3 and again at 15 ps and 1e-3, and compares the statistics
that the rows judge. The 3 sigma limits of the offset were -6.947 and
9.445 mV against -6.987 and 9.490 mV (0.58% and 0.48%), the largest ripple
figure 0.1397 mV in both, and the largest start distance 3.054 against
3.047 mV. A zero case took 33,100 Newton iterations and 44 s of CPU on
average, against 46,450 at 20 ps.

Three CI runs on a clean clone with both changes took 119.4, 91.6 and 90.6
CPU-minutes (18.9, 15.2 and 14.9 minutes of wall time on 8 cores) for the
same work, the zero bench 51.6, 41.1 and 39.6 of them.
