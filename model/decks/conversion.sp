Bhanu core conversion at the LO frequency
* ----------------------------------------------------------------------------
* conversion.sp   quad current for an on-frequency tone, LO switching
* ----------------------------------------------------------------------------

* The core holds one tail code with its loads pinned near the middle of the
* window's common-mode drop. The RF tone and the LO come from the benches'
* sources, so the mean differential load current over whole LO periods is the
* conversion that the held output integrates.

* --------------------------------------------------------------- supplies ---
vdd     VDD     0       {vdd}
ibias   0       ibias   10u
rbias   ibias   0       1meg

* ----------------------------------------------------------------- blocks ---
xterm   VDD 0 rf_p rf_n rf_cm rf_term
xbias   VDD 0 ibias rf_cm bias
xdac    VDD 0 ibias dac_out on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10
+       on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21
+       on22 on23 on24 on25 on26 on27 on28 on29 on30 dac
xfilter VDD 0 dac_out g en1 en2 en3 filter
xcore   VDD 0 dac_out g rf_p rf_n lo_p lo_n out_p out_n ibias hold_n rst_g core

* ------------------------------------------------------- window controls ---
vhold   hold_n  0       {vdd}
vrst    rst_g   0       {vdd}
ven1    en1     0       {vdd}
ven2    en2     0       {vdd}
ven3    en3     0       {vdd}

* ------------------------------------------------------------------ loads ---
vloadp  out_p   0       {vdd - vdrop + vsplit/2}
vloadn  out_n   0       {vdd - vdrop - vsplit/2}

* ---------------------------------------------------------------------- LO ---
.param twopi  = 6.283185307
.param klo    = {2.197/(twopi*flo*40p)}
blop    lo_s_p  0       v = {0.45 + 0.45*tanh(klo*sin(2*pi*flo*time))}
blon    lo_s_n  0       v = {0.45 - 0.45*tanh(klo*sin(2*pi*flo*time))}
rlop    lo_s_p  lo_p    50
rlon    lo_s_n  lo_n    50

* ---------------------------------------------------------------------- RF ---
vrf     rf_s_p  rf_s_n  sin(0 {arf} {flo} 0 0 {prf})
rrfp    rf_s_p  rf_p    25
rrfn    rf_s_n  rf_n    25

* ------------------------------------------------------------ whole periods ---
.param tperiod = {1/flo}
.param tsettle = {tperiod*ceil(2n/tperiod + 1)}
.param tstop   = {tsettle + tperiod*naverage}
.tran {tperiod/steps} {tstop} 0 {tperiod/steps}
.csparam stop_time  = {tstop}
.csparam start_time = {tsettle}

.control
set num_threads=1
save vloadp#branch vloadn#branch rf_p rf_n
run
let gate_voltage = v(rf_p) - v(rf_n)
meas tran load_p avg vloadp#branch from=$&start_time to=$&stop_time
meas tran load_n avg vloadn#branch from=$&start_time to=$&stop_time
meas tran gate_high max gate_voltage from=$&start_time to=$&stop_time
meas tran gate_low min gate_voltage from=$&start_time to=$&stop_time
let differential = load_p - load_n
let common = -(load_p + load_n)/2
let gate = (gate_high - gate_low)/2
echo "conversion_current = $&differential"
echo "common_current = $&common"
echo "gate_amplitude = $&gate"
quit
.endc
.end
