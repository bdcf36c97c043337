Bhanu tail mirror output at the DAC's full scale
* ----------------------------------------------------------------------------
* tail_mirror.sp   tail current at the DAC's full scale
* ----------------------------------------------------------------------------

* --------------------------------------------------------------- supplies ---
vdd     VDD     0       {vdd}
vhold   hold_n  0       {vdd}

* ----------------------------------------------------------------- mirror ---
* The DAC sinks its full scale from the diode, and the filter passes its
* gate through at DC. The tail sits 0.18 V under VDD, as at the peak code,
* and the feed at the diode voltage of the fold's windowed sink.
xdut    VDD 0 in g tail feed hold_n tail_mirror
idac    in      0       37.5u
vfilter in      g       0
vtail   VDD     tail    0.18
vfeed   feed    0       0.55

.control
set num_threads=1
op
let tail_ua = -1e6 * i(vtail)
echo "tail_ua = $&tail_ua"
quit
.endc
.end
