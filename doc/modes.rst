.. --------------------------------------------------------------------------
.. modes.rst   gain of the four bandwidth modes
.. --------------------------------------------------------------------------

Bandwidth modes
===============

1 Modes
-------

The pins sel1 and sel0 switch one to four 50 pF loads per side onto the
outputs, and the window clock must be set to 32 times the detection
bandwidth. The window then lengthens in step with the load, so the held
output (the integrated current over the load capacitance) stays the same in
every mode. The filter capacitors of the tail mirror follow sel as well, and
the enables (en1 to en3) are asserted low while sel is read in reset.

The modes are listed below.

=== ========= ========= ======= ============== ==============
sel Bandwidth Clock     Window  Loads per side Enables low
=== ========= ========= ======= ============== ==============
0   4 MHz     128 MHz   250 ns  50 pF          none
1   2 MHz     64 MHz    500 ns  100 pF         en1
2   1.333 MHz 42.67 MHz 750 ns  150 pF         en1, en2
3   1 MHz     32 MHz    1 us    200 pF         en1 to en3
=== ========= ========= ======= ============== ==============

2 Testbench
-----------

The modes bench (``python3 -m benches.cases modes``) runs the tone case of
the tone bench (-20 dBm on the LO frequency, RF phase 45 degrees) once at
each sel, with the window clock of that sel. Each case starts from the
state that a full reset leaves in its own mode, with the enables of its
loads asserted. The bench prints the figures below.

=============== ===================================================================
Figure          Meaning
=============== ===================================================================
sel0_mv ...     held differential IF output of each sel, with its sign
error_pct       departure of sel 1 to 3 from sel 0 (out_sel/out_0 - 1), the largest
                in magnitude, with its sign
smallest_mv     smallest output magnitude over the four sels
start_mv        larger distance of the two loads from VDD as the window opens
=============== ===================================================================

The environment variable BHANU_SELS narrows the sels of a run (for example
``0,3``). It must name sel 0 and at least one other. A sign-off run leaves
it unset, so every sel runs.

Two rows of the project's own, in the sign-off configuration, hold the bench
at every corner at a 50 MHz LO. Both share one run of the bench per corner.

=============== ============= ================= ==========================================
Row             Figure        Limit             Covers
=============== ============= ================= ==========================================
modes_output    smallest_mv   at least 25 mV    output of every sel
modes_agreement error_pct     within 10%        output of sel 1 to 3 against sel 0
=============== ============= ================= ==========================================

A load enable wired wrong must fail the agreement row. This was checked on
a scratch copy of the design at typical, with the windowed fold sinks still
at 10/1 um. With the enables of the caps block tied to VDD (loads 2 to 4
never switched in), error_pct was 165.4% (sel 2 held -123.3 mV against
-46.4 mV at sel 0). With en3 alone tied to VDD it was 32.1%. The output row
passed in both, because a missing load raises the output.

3 Results at 50 MHz
-------------------

These runs were made while ngspice still held the truncation tolerance at 1
in the case decks (before they set ``xtrtol``; see the failure note on the
extracted core's run time). The tone and band benches at typical moved by
0.3% with that change.

The table lists the figures (mV, error_pct in %) of ``signoff sim
signoff/bhanu.toml modes --corner CORNER --samples 0 -j 1`` at each corner,
on the schematic, with the quad at 6/0.13 um (2 fingers) and the windowed
fold sinks at 20/1 um. The sign-off run's figures with the final sizing and
the core extracted are in the README's results (every sel within 0.7% of
sel 0, smallest output 47.0 mV).

================ ========= ========= =========
Figure           typical   slow_cold fast_hot
================ ========= ========= =========
sel0_mv          -46.23    -46.83    -46.11
sel1_mv          -46.06    -46.78    -45.83
sel2_mv          -46.07    -46.85    -45.83
sel3_mv          -46.09    -46.89    -45.84
error_pct        -0.37     +0.13     -0.62
smallest_mv      46.06     46.78     45.83
start_mv         2.83      3.26      2.34
CPU time         98 s      94 s      89 s
================ ========= ========= =========

Every mode agrees with sel 0 within 0.7%. The CPU time is the sum of the
four cases (``cpu.txt`` of each run), so the bench adds about 4.7
CPU-minutes to a sign-off run at three corners. The same run at typical
with the step and reltol halved (``BHANU_CONVERGENCE=1``) gave every sel
output within 0.04% and error_pct within 0.03 points (-0.34%). Because
error_pct is itself a small difference, it is compared in points, not
relative to its value.

4 Band edge at sel 3
--------------------

``make modes-ghz`` runs sel 0 and sel 3 of the bench at a 2.4 GHz LO at
typical (BHANU_SELS=0,3). A sel 3 case there costs 220 s of CPU, so it is
kept out of CI. The figures (mV, error_pct in %) are listed below, with the
same design as in section 3.

=========== ================ =====================
Figure      make modes-ghz   BHANU_CONVERGENCE=1
=========== ================ =====================
sel0_mv     -40.93           -41.12
sel3_mv     -40.46           -40.65
error_pct   -1.16            -1.14
start_mv    2.74             2.74
=========== ================ =====================

The gain at sel 3 is 1.2% under that of sel 0 at 2.4 GHz. The run with the
step and reltol halved (second column) agrees within 0.5%.
