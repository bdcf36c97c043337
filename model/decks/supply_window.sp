Bhanu supply path in the window
* ----------------------------------------------------------------------------
* supply_window.sp   load current for VDD ripple and step, LO switching
* ----------------------------------------------------------------------------

* The IP is the benches' own netlist with its sequencer left out, so the
* kit draws the same mismatch as in a case at the same sample. Sources at the
* bridges' levels hold the drivers' inputs, and the loads are pinned a fixed
* drop under VDD by ammeters, because their bottom plates follow VDD. The
* ripple, the step and the tail code are sources that the control block
* alters between runs.

* --------------------------------------------------------------- supplies ---
vstep   step    0       0
vsine   sine    0       0
vcosine cosine  0       0
bvdd    vdd_s   0       v = {vdd} + v(step) + v(sine)*sin(twopi*flo*time) + v(cosine)*cos(twopi*flo*time)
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
vloadp  xdut.out_p  VDD dc {-drop} ac 0.5
vloadn  xdut.out_n  VDD dc {-drop} ac 0.5 180

* ---------------------------------------------------------------------- LO ---
.param twopi  = 6.283185307
.param klo    = {2.197/(twopi*flo*40p)}
blop    lo_s_p  0       v = {0.45 + 0.45*tanh(klo*sin(2*pi*flo*time))}
blon    lo_s_n  0       v = {0.45 - 0.45*tanh(klo*sin(2*pi*flo*time))}
rlop    lo_s_p  lo_p    50
rlon    lo_s_n  lo_n    50

* ---------------------------------------------------------------------- RF ---
vrf     rf_s_p  rf_s_n  0
rrfp    rf_s_p  rf_p    25
rrfn    rf_s_n  rf_n    25
.end
