.. --------------------------------------------------------------------------
.. fold_sinks.rst   failure note: fold sinks at the low supply
.. --------------------------------------------------------------------------

Fold sinks out of saturation at the low supply
==============================================

1 Failure
---------

``make review-op`` put the windowed fold sinks (10/1 um) 0.018 V out of
saturation at the peak code at slow_cold with VDD at 1.05 V, the trough of
the supply ripple. The crossing run at ss transistors with bcs passives
(1.08 V, -20 C) showed the same by 8 to 13 mV. The fixed sinks carried 43
to 56 uA against 45 uA over the corners.

2 Cause
-------

A 10/1 um sink needs about 0.2 V of V_DS at its 75 uA peak, and the fold
node sits near 0.3 V at slow_cold, less the series switch. Widening the
sinks lowered the feed diode's V_GS, so the feed copy of the tail mirror
ran at a larger V_SD than the tail and gave 9% more than the tail at
typical (16% at fast_hot). With the quad at 32/0.3 um the fold node also
rose, and the fixed 45/2 um sinks, whose fingers are wider than their 5 um
reference, gave 50.6 uA at typical. The quad's common-mode current reached
57 uA at typical and 64 uA at fast_hot, which takes the end-of-window level
under its 0.75 V floor at ff and 1.08 V.

3 Fix
-----

The windowed sinks became 20/1 um on a 40/1 um diode, and the fixed sinks
36/2 um in four 9 um fingers, which give 43 to 44 uA at typical from the
10 uA reference, and 41 to 46 uA over the sign-off and crossing corners
(40 um in 5 or 10 um fingers gave 40 and 50 uA). ``make review-op``
(core from its schematic) then gave a windowed sink margin of +0.061 V at the
peak code at slow_cold with VDD at 1.05 V, and a quad common-mode current of
41.1, 50.4, 56.3 and 50.4 uA at slow_cold (1.05 V), typical, fast_hot
(1.32 V) and fast_hot (1.08 V). The end-of-window levels were 0.819, 0.923,
1.014 and 0.803 V, each above the 0.75 V floor.

4 Series switches
-----------------

The series switches MCP and MCN (2/0.13 um) between the fold nodes and the
sink drains are on for the whole window and sit in triode there at every
corner. The review_op run (core from its schematic, static LO) puts 0.067
to 0.267 V across them over the sign-off and crossing corners, each at its
own supply, with saturation margins of -0.015 to -0.243 V. The largest drop
is at the peak code at ff, 1.08 V and 85 C. That drop is taken from the
sinks' V_DS.

Wider switches would drop less, but they would pass more of the sinks'
drain capacitance to the fold node at 2.5 GHz and cost gain. They are kept
at 2/0.13 um and treated as series switches, not cascodes. The same run
leaves the windowed sinks at least +0.080 V of saturation margin and the
fixed sinks at least +0.099 V, both at the peak code at the end of the
window at ss, 1.08 V and -20 C (slow_cold and slow_cold_bcs). review_op
prints the switches' V_DS and margin (switch_vds, switch_margin) beside
the sinks' margins at every corner that it runs.
