.. --------------------------------------------------------------------------
.. lo_breakpoints.rst   failure note: pulse sources over the CPU budget
.. --------------------------------------------------------------------------

Pulse sources over the CPU budget
=================================

1 Failure
---------

One whole-frame transient (a scratch deck of the tone case with the first
sizing, typical, 2.4 GHz LO, trap, reltol 1e-3, 20 ps maximum step) took
113 s of CPU. The sign-off needs about 130 such transients, about 245
CPU-minutes against the budget of 150.

2 Cause
-------

The LO came from pulse sources, which put a breakpoint at each of the four
corners of every LO period. ngspice cuts its step at every breakpoint, so
the 1,550 LO edges of one frame set most of its 35,500 time points. The
maximum step hardly mattered: 50 ps still took 94 s. The pulse's 40 ps rise
is also 0 to 100%, which is 32 ps from 10 to 90%, faster than the pins
specify.

3 Fix
-----

The LO and the window clock are square waves with tanh edges (the LO is
0.45 V (1 + tanh(k sin(2 pi f t)))), with k set for 40 ps (LO) and 100 ps
(clock) from 10 to 90%, and no corners. The same case then took 65 s with a
held IF output of -37.85 mV. With the tanh LO at a 10 ps step and reltol
5e-4 it took 120 s and held -38.10 mV (0.66% apart). The slower, specified
LO edge gives about 4% less output than the pulse did (-39.55 mV).
