.. --------------------------------------------------------------------------
.. model_leak.rst   first model read the output 10% high
.. --------------------------------------------------------------------------

Model: loads that leak through the switching quad
=================================================

1 Failure
---------

The first cut of the model integrated each window cycle's quad current on an
ideal load capacitance. The current came from one conversion run at the peak
tail code (LO switching, -20 dBm tone, loads pinned), scaled to the other
codes by the pair's gm. At typical and 2.4 GHz it gave 51.3 mV at the loads
for the 90 degree case against 46.8 mV in the tone bench's transient (same
corner, extracted core), 9.7% high, at the edge of the 10% agreement row.

2 Cause
-------

The tone bench's load voltage was read at every clock edge of the window and
compared with the model cycle by cycle. The first half of the window agreed
within 3 to 5%, while the second half fell steadily to 70% of the model in
the last cycle, for the same tail codes. Two effects were found with the
conversion deck (``model/decks/conversion.sp``):

- The switching quad conducts across the two loads. With the loads split by
  40 mV and no RF input, 1.29 uA flows from the higher load to the lower at
  2.4 GHz, a conductance of 32 uS that discharges the held difference with a
  time constant of 1.6 us on 52 pF. The loss grows with the output, so it is
  largest at the window's end.
- The share of the pair's current reaching the quad falls with the tail
  current, from 0.671 at code 31 to 0.635 at code 2.

The load's common-mode level does not matter (code 2 at 0, 0.25 and 0.3 V
under VDD moved the conversion by under 2%).

3 Fix
-----

The model now takes the conversion at three tail codes (the window's edge,
a quarter of the way in and the peak), interpolated in gm, and the loads'
leak from a conversion run with the loads split and no RF. The held output is
the leaky integral of the window's current. At typical the model then gave
37.52 mV against 37.82 mV for the largest of the four phases (-0.8%), and
2.87 mV against 2.93 mV for the tone 10 MHz off the LO.
