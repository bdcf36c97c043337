Bhanu gm against tail code
* ----------------------------------------------------------------------------
* gm_code.sp   pair transconductance and tail current per code
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies ---
vdd     VDD     0       {vdd}
ibias   0       ibias   10u
rbias   ibias   0       1meg

* ------------------------------------------------------------------ blocks ---
xbias   VDD 0 ibias rf_cm bias
xdac    VDD 0 ibias dac_out on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10
+       on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21
+       on22 on23 on24 on25 on26 on27 on28 on29 on30 dac
xfilter VDD 0 dac_out g en1 en2 en3 filter
xmirror VDD 0 dac_out g tail_source feed hold_n tail_mirror
xpair   tail rf_p rf_n drain_p drain_n gm
xfold   0 xp xn feed ibias hold_n fold
xquad   0 xp xn lo_p lo_n out_p out_n quad

* ---------------------------------------------------------------- ammeters ---
vtail   tail_source tail 0
vdp     drain_p xp      0
vdn     drain_n xn      0

* --------------------------------------------------------- static controls ---
* Code k raises on0 to on(k-1). With lo_p high the quad passes xp to out_p
* and xn to out_n, whose drains sit 0.1 V under VDD.
vcode   code    0       0
bon0   on0     0       v = {vdd} * u(v(code) - 0.5)
bon1   on1     0       v = {vdd} * u(v(code) - 1.5)
bon2   on2     0       v = {vdd} * u(v(code) - 2.5)
bon3   on3     0       v = {vdd} * u(v(code) - 3.5)
bon4   on4     0       v = {vdd} * u(v(code) - 4.5)
bon5   on5     0       v = {vdd} * u(v(code) - 5.5)
bon6   on6     0       v = {vdd} * u(v(code) - 6.5)
bon7   on7     0       v = {vdd} * u(v(code) - 7.5)
bon8   on8     0       v = {vdd} * u(v(code) - 8.5)
bon9   on9     0       v = {vdd} * u(v(code) - 9.5)
bon10  on10    0       v = {vdd} * u(v(code) - 10.5)
bon11  on11    0       v = {vdd} * u(v(code) - 11.5)
bon12  on12    0       v = {vdd} * u(v(code) - 12.5)
bon13  on13    0       v = {vdd} * u(v(code) - 13.5)
bon14  on14    0       v = {vdd} * u(v(code) - 14.5)
bon15  on15    0       v = {vdd} * u(v(code) - 15.5)
bon16  on16    0       v = {vdd} * u(v(code) - 16.5)
bon17  on17    0       v = {vdd} * u(v(code) - 17.5)
bon18  on18    0       v = {vdd} * u(v(code) - 18.5)
bon19  on19    0       v = {vdd} * u(v(code) - 19.5)
bon20  on20    0       v = {vdd} * u(v(code) - 20.5)
bon21  on21    0       v = {vdd} * u(v(code) - 21.5)
bon22  on22    0       v = {vdd} * u(v(code) - 22.5)
bon23  on23    0       v = {vdd} * u(v(code) - 23.5)
bon24  on24    0       v = {vdd} * u(v(code) - 24.5)
bon25  on25    0       v = {vdd} * u(v(code) - 25.5)
bon26  on26    0       v = {vdd} * u(v(code) - 26.5)
bon27  on27    0       v = {vdd} * u(v(code) - 27.5)
bon28  on28    0       v = {vdd} * u(v(code) - 28.5)
bon29  on29    0       v = {vdd} * u(v(code) - 29.5)
bon30  on30    0       v = {vdd} * u(v(code) - 30.5)
vhold   hold_n  0       {vdd}
ven1    en1     0       {vdd}
ven2    en2     0       {vdd}
ven3    en3     0       {vdd}
vlop    lo_p    0       0.9
vlon    lo_n    0       0
voutp   out_p   0       {vdd - 0.1}
voutn   out_n   0       {vdd - 0.1}

* ---------------------------------------------------------------------- RF ---
* 1 V differential AC on the gates, about rf_cm from the replica.
vinp    rf_p    rf_cm   dc 0 ac 0.5
vinn    rf_n    rf_cm   dc 0 ac 0.5 180

* -------------------------------------------------------------- every code ---
* gm is the drain current difference from .ac at 10 kHz, positive when the
* drain on the raised gate gives less current.
.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vcode dc = $code
  op
  let tail_current = vtail#branch
  echo "tail_$code = $&tail_current"
  ac lin 1 10k 10k
  let transconductance = real(vdn#branch - vdp#branch)
  echo "gm_$code = $&transconductance"
  destroy all
end
quit
.endc
.end
