Bhanu load capacitance per side
* ----------------------------------------------------------------------------
* load.sp   capacitance of each output node in the window
* ----------------------------------------------------------------------------

* The core holds its peak code with lo_p high and the reset switches off. The
* outputs are driven differentially, so the bridging reset switch counts as
* it does for the held output.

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
xcaps   VDD 0 out_p out_n en1 en2 en3 caps
xbuffer VDD 0 ibias out_p out_n if_p if_n buffer
cifp    if_p    0       2p
cifn    if_n    0       2p

* ------------------------------------------------------- window controls ---
* The enables of the loads that sel switches in are asserted low.
vhold   hold_n  0       {vdd}
vrst    rst_g   0       {vdd}
ven1    en1     0       {sel >= 1 ? 0 : vdd}
ven2    en2     0       {sel >= 2 ? 0 : vdd}
ven3    en3     0       {sel >= 3 ? 0 : vdd}
vlop    lo_p    0       0.9
vlon    lo_n    0       0

* ------------------------------------------------------------------ drive ---
vloadp  out_p   0       dc {vdd - vdrop} ac 0.5
vloadn  out_n   0       dc {vdd - vdrop} ac 0.5 180

.control
set num_threads=1
ac lin 1 1meg 1meg
let capacitance = -imag(vloadp#branch) / (2*pi*1e6*0.5)
echo "load_capacitance = $&capacitance"
quit
.endc
.end
