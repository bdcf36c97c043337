.. --------------------------------------------------------------------------
.. tail_window.rst   failure note: tail out of saturation, window clipped
.. --------------------------------------------------------------------------

Tail out of saturation and the window's edge clipped
====================================================

1 Failure
---------

The first coefficient table made from a block run (``make table``, typical)
clipped its first and last four entries at code 0, with errors of 11.5, 9.5,
5.6 and 0.4% against the window. The operating points of ``make review-op``
showed the tail out of saturation at the peak code at every corner, by
0.04 V (slow_cold, VDD at 1.05 V) to 0.12 V (fast_hot, VDD at 1.08 V), and
the windowed fold sinks pulling 75.9 uA against half the tail of 70.3 uA at
typical.

2 Cause
-------

The DAC's base was 38% of its top current, so the pair's gm at code 0 was
0.560 of the peak where the window's edge needs 0.502. The 1 um wide unit
sources also lost current at slow_cold through the narrow-width effect,
which moved the base to 34% there. The 40/1 um tail needed 0.27 V of V_SD at
150 uA, more than the replica leaves it, and the feed copy MF stayed
saturated while the tail did not, so the sinks took more than the pair gave.
The filter's corner, set mostly by the mirror's gate capacitance on 15 kohm,
was 7 MHz, under twice the 4 MHz bandwidth.

3 Fix
-----

The unit sources became 2/5 um and the base 13 unit fingers (30% of full
scale at every corner). The tail and feed became 120/0.5 um with a 30/0.5 um
diode, and the replica's rppd drops 0.22 V. The filter's rppd became
2.3 kohm with 1.35 pF per added bank. ``make table`` then gave gm from
0.470 mS (code 0) to 1.047 mS (code 31), a ratio of 0.449, with no entry
clipped. ``make review-op`` showed the tail saturated at every corner
(+0.035 V at the least), and ``make review-filter`` a corner of 5.5 to 6.5
times the bandwidth at every sel.
