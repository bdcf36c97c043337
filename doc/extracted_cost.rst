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
