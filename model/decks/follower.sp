Bhanu follower gain and offset
* ----------------------------------------------------------------------------
* follower.sp   IF buffer at the held level
* ----------------------------------------------------------------------------

* --------------------------------------------------------------- supplies ---
vdd     VDD     0       {vdd}
ibias   0       ibias   10u
rbias   ibias   0       1meg

* ----------------------------------------------------------------- blocks ---
xbias   VDD 0 ibias rf_cm bias
xbuffer VDD 0 ibias out_p out_n if_p if_n buffer
cifp    if_p    0       2p
cifn    if_n    0       2p

* ------------------------------------------------------------------ drive ---
vloadp  out_p   0       dc {level} ac 0.5
vloadn  out_n   0       dc {level} ac 0.5 180

.control
set num_threads=1
op
let offset = v(if_p) - v(if_n)
let sink_margin = v(if_n)
echo "follower_offset = $&offset"
echo "follower_output = $&sink_margin"
ac lin 1 1meg 1meg
let gain = real(v(if_p) - v(if_n))
echo "follower_gain = $&gain"
quit
.endc
.end
