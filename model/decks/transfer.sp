Bhanu pair transfer and quad common-mode current
* ----------------------------------------------------------------------------
* transfer.sp   large-signal law of the pair at one tail code
* ----------------------------------------------------------------------------

* The differential gate voltage is swept about rf_cm with lo_p high and the
* loads pinned. The pair's drain current difference is its transfer curve,
* and the load currents at zero input give the quad's common-mode current.

* --------------------------------------------------------------- supplies ---
vdd     VDD     0       {vdd}
ibias   0       ibias   10u
rbias   ibias   0       1meg

* ----------------------------------------------------------------- blocks ---
xbias   VDD 0 ibias rf_cm bias
xdac    VDD 0 ibias dac_out on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10
+       on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21
+       on22 on23 on24 on25 on26 on27 on28 on29 on30 dac
xfilter VDD 0 dac_out g en1 en2 en3 filter
xmirror VDD 0 dac_out g tail feed hold_n tail_mirror
xpair   tail rf_p rf_n drain_p drain_n gm
vdp     drain_p xp      0
vdn     drain_n xn      0
xfold   0 xp xn feed ibias hold_n fold
xquad   0 xp xn lo_p lo_n out_p out_n quad

* ------------------------------------------------------- window controls ---
vhold   hold_n  0       {vdd}
ven1    en1     0       {vdd}
ven2    en2     0       {vdd}
ven3    en3     0       {vdd}
vlop    lo_p    0       0.9
vlon    lo_n    0       0
vloadp  out_p   0       {vdd - vdrop}
vloadn  out_n   0       {vdd - vdrop}

* ------------------------------------------------------------------ input ---
vdiff   vd      0       0
erfp    rf_p    rf_cm   vd      0       0.5
erfn    rf_n    rf_cm   vd      0       -0.5

.control
set num_threads=1
op
let common = -(vloadp#branch + vloadn#branch)/2
echo "common_current = $&common"
dc vdiff -0.6 0.6 0.01
let pair = vdn#branch - vdp#branch
set wr_singlescale
set wr_vecnames
wrdata transfer.dat pair
quit
.endc
.end
