Bhanu supply path in the hold
* ----------------------------------------------------------------------------
* supply_hold.sp   IF voltage per volt of VDD with the loads held
* ----------------------------------------------------------------------------

* The tail and the sinks are off and the reset switches open, as after the
* window. Each load hangs through 1 Mohm from the held level, which is taken
* against VDD because the loads' bottom plates follow VDD. That sets the
* operating point against the switches' leakage and leaves the loads
* floating at every AC frequency. The LO is static, in either state in turn.

* --------------------------------------------------------------- supplies ---
vdd     vdd_s   0       dc {vdd} ac 1
rvdd    vdd_s   VDD     0.05
ibias   0       ibias   10u
rbias   ibias   0       1meg

* --------------------------------------------------------------------- IP ---
xdut    VDD 0 rf_p rf_n lo_p lo_n 0 0 0 0 ibias if_p if_n bhanu
cifp    if_p    0       2p
cifn    if_n    0       2p

* --------------------------------------------------------------- tail code ---
vcode   code    0       {code}

* ------------------------------------------------------------------ loads ---
vheld   held    VDD     {level - vdd}
rheldp  xdut.out_p  held    1meg
rheldn  xdut.out_n  held    1meg
iloadp  0   xdut.out_p  dc 0 ac 0
iloadn  0   xdut.out_n  dc 0 ac 0

* ---------------------------------------------------------------------- LO ---
vlop    lo_s_p  0       0.9
vlon    lo_s_n  0       0
rlop    lo_s_p  lo_p    50
rlon    lo_s_n  lo_n    50

* ---------------------------------------------------------------------- RF ---
vrf     rf_s_p  rf_s_n  0
rrfp    rf_s_p  rf_p    25
rrfn    rf_s_n  rf_n    25
.end
