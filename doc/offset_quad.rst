.. --------------------------------------------------------------------------
.. offset_quad.rst   failure note: offset over its limit at 2.4 GHz
.. --------------------------------------------------------------------------

Offset over its limit at a 2.4 GHz LO
=====================================

1 Failure
---------

The offset row's 20-sample run of the first circuit gave 18.7 mV (mean plus
3 sigma, zero bench, typical, 2.4 GHz LO) against the specification's
12 mV, with the quad at 6/0.13 um (2 fingers) and the followers at
20/0.5 um.

2 Cause
-------

``make offset-budget`` runs the zero bench's quiet case over the row's 20
seeds with the mismatch of all blocks but one switched off (mm_ok=0 in an
analysis copy of the netlist). With the first sizing, 12 of those seeds
gave the sigmas below at the IF port.

=============================== ===========
Mismatch in                     IF sigma
=============================== ===========
quad alone                      6.44 mV
buffer alone                    0.85 mV
every block but quad and buffer 0.02 mV
=============================== ===========

The two switches on a fold node differ in V_GS, so the node steps at every
LO edge and its capacitance moves charge from one output to the other. The
gate capacitance mismatch of the switches injects LO charge the same way.
Both grow with the LO frequency. At L = 0.13 um the kit's absolute length
draw dominates the V_GS mismatch, and a 6 um switch is small against the
pair's drain on the same node, so the quad set the whole offset.

3 Fix
-----

Quad sizes were tried in the analysis copy (12 seeds, quad alone), each
with the band bench's 45 degree case at fast_hot and 2.5 GHz for its gain
(fixed fold sinks still at 45/2 um).

========================= =========== ========================
Quad (w/l, fingers)       IF sigma    Output, fast_hot, 2.5 GHz
========================= =========== ========================
6/0.13 um, 2              6.44 mV     39.6 mV
12/0.26 um, 4             3.62 mV     40.4 mV
8/0.5 um, 2               3.01 mV     32.0 mV
12/0.4 um, 4              2.96 mV     36.3 mV
24/0.26 um, 8             2.92 mV     40.7 mV
32/0.3 um, 8              2.61 mV     38.5 mV
48/0.26 um, 16            2.54 mV     37.7 mV
========================= =========== ========================

Beyond about 24 um the switches' own capacitance on the fold node takes back
most of what their matching gains, and a long switch loses gain through its
lower gm. The quad became 32/0.3 um (8 fingers) and the followers 40/0.5 um,
which took the buffer's part from 0.85 to 0.61 mV sigma. ``make
offset-budget`` on the new sizing (20 seeds, all blocks) gave a mean of
-0.12 mV and a sigma of 2.42 mV, 7.4 mV at 3 sigma about the mean. With the
fixed fold sinks at 40/2 um (see the failure note on the fold sinks) the band
bench then gave 37.0, 40.5 and 43.9 mV at 2.5 GHz (fast_hot, typical,
slow_cold, schematic), above the 31 mV kept for extraction. Each LO line
now carries the gates of two 32/0.3 um switches.
