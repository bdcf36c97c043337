Bhanu tail filter corner per capacitor select
* ----------------------------------------------------------------------------
* review_filter.sp   DAC current to tail current, corner per sel
* ----------------------------------------------------------------------------

.param mid_code = 16
.csparam mid = {mid_code}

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
xmirror VDD 0 dac_out g tail_source feed hold_n tail_mirror
xpair   tail rf_p rf_n xp xn gm
xfold   0 xp xn feed ibias hold_n fold
xquad   0 xp xn lo_p lo_n out_p out_n quad

* --------------------------------------------------------------- ammeters ---
vtail   tail_source tail 0

* ------------------------------------------------------------------ probe ---
* A small-signal current drawn from the DAC output node adds to the DAC's
* own current. It carries no DC.
iprobe  dac_out 0       dc 0 ac 1

* -------------------------------------------------------- static controls ---
vcode   code    0       {mid_code}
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

* ------------------------------------------------------- RF, LO and loads ---
* The quad passes xp to out_p and xn to out_n, whose drains sit 0.1 V under
* VDD as at the start of a window.
vinp    rf_p    rf_cm   0
vinn    rf_n    rf_cm   0
vlop    lo_p    0       0.9
vlon    lo_n    0       0
voutp   out_p   0       {vdd - 0.1}
voutn   out_n   0       {vdd - 0.1}

.control
set num_threads=1

op
let dac_ua  = 1e6 * @n.xmirror.xmd.nsg13_lv_pmos[ids]
let tail_ua = 1e6 * vtail#branch
echo "mid_code = $&mid"
echo "dac_ua = $&dac_ua"
echo "tail_ua = $&tail_ua"
destroy all

* --------------------------------------------------------- corner per sel ---
* sel = n asserts en1 to en(n) low, which puts n more capacitors on the
* filtered gate. A corner of -1 means the response never fell 3 dB.
foreach sel 0 1 2 3
  if $sel > 0
    alter ven1 dc = 0
  end
  if $sel > 1
    alter ven2 dc = 0
  end
  if $sel > 2
    alter ven3 dc = 0
  end
  ac dec 40 10k 2g
  let gain     = mag(vtail#branch)
  let low      = gain[0]
  let relative = gain / low
  let corner   = -1
  meas ac corner when relative = 0.70711 fall = 1
  let corner_mhz = -1
  if corner > 0
    let corner_mhz = corner / 1e6
  end
  echo "mirror_ratio_sel{$sel} = $&low"
  echo "corner_mhz_sel{$sel} = $&corner_mhz"
  destroy all
end

* ------------------------------------------------------------------- hold ---
* In hold the off switch pulls the filtered gate to VDD while the DAC still
* sinks its code through the filter resistor, so the resistor must stay
* far above the switch's on-resistance.
alter vhold dc = 0
op
let hold_tail_ua  = 1e6 * vtail#branch
let hold_gate_vsg = v(vdd) - v(g)
echo "hold_tail_ua = $&hold_tail_ua"
echo "hold_gate_vsg = $&hold_gate_vsg"
quit
.endc
.end
