Bhanu core and buffer noise
* ----------------------------------------------------------------------------
* noise.sp   output current noise of the core, output noise of the buffer
* ----------------------------------------------------------------------------

* The core holds one tail code with lo_p high. Each output is pinned through
* a noiseless 1 ohm sense resistor, so the differential sense voltage in
* volts is the differential quad current noise in amperes. The RF inputs see
* the bench's 50 ohm source. The buffer is driven from pinned inputs and
* loaded by the IF port's 2 pF per side.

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
xbuffer VDD 0 ibias held_p held_n if_p if_n buffer
cifp    if_p    0       2p
cifn    if_n    0       2p

* ------------------------------------------------------- window controls ---
vhold   hold_n  0       {vdd}
vrst    rst_g   0       {vdd}
ven1    en1     0       {vdd}
ven2    en2     0       {vdd}
ven3    en3     0       {vdd}
vlop    lo_s_p  0       0.9
vlon    lo_s_n  0       0
rlop    lo_s_p  lo_p    50
rlon    lo_s_n  lo_n    50

* KLU gives wrong .noise results, so the sparse solver is named.
.option sparse

* ---------------------------------------------------------------- sensing ---
rsensep out_p   pin_p   1       noisy=0
rsensen out_n   pin_n   1       noisy=0
vloadp  pin_p   0       {vdd - vdrop}
vloadn  pin_n   0       {vdd - vdrop}
vheldp  held_p  0       {level}
vheldn  held_n  0       {level}

* ---------------------------------------------------------------------- RF ---
vrf     rf_s_p  rf_s_n  dc 0 ac 1
rrfp    rf_s_p  rf_p    25
rrfn    rf_s_n  rf_n    25

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rf_p,rf_n) vrf dec 1 1meg 10meg
setplot noise1
let gate = onoise_spectrum[0]
echo "gate_noise = $&gate"
noise v(out_p,out_n) vrf dec 20 1meg 30g
setplot noise3
wrdata core_noise.dat onoise_spectrum
noise v(if_p,if_n) vrf dec 20 10k 30g
setplot noise5
wrdata buffer_noise.dat onoise_spectrum
quit
.endc
.end
