.. --------------------------------------------------------------------------
.. reset_start.rst   failure note: loads open the window under VDD
.. --------------------------------------------------------------------------

Loads open the window under VDD
===============================

1 Failure
---------

The first tone case started from the reset state (typical, 2.4 GHz LO, RF
phase 45 degrees, a scratch deck of the tone bench) opened the window with
the loads 4.9 mV (out_p) and 4.6 mV (out_n) under VDD, at the 5 mV bound for
a bench start and above it once the switches weaken at the slow corner.

2 Cause
-------

The quad keeps drawing its common-mode current (I_q, 45 uA per side) while
the reset switches are on, so the loads settle one switch drop under VDD.
The 20 um reset switches have about 110 ohm each.

3 Fix
-----

The reset switches were widened to 40 um (8 fingers). The tone bench at
typical (``make bench BENCH=tone``) then printed ``start_mv = 2.73``. The
extra junction on each load is under 0.1% of its 50 pF.
