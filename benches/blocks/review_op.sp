Bhanu core operating point at the edge and peak codes
* ----------------------------------------------------------------------------
* review_op.sp   core headroom at the window's edge and peak codes
* ----------------------------------------------------------------------------

* The codes are table[0] and table[15] of the coefficient table. The make
* targets pass them from the table, so these defaults serve runs by hand.
.param edge_code = 0
.param peak_code = 31
.csparam edge = {edge_code}
.csparam peak = {peak_code}

* --------------------------------------------------------------- supplies ---
vdd     VDD     0       {vdd}
ibias   0       ibias   10u
rbias   ibias   0       1meg

* ----------------------------------------------------------------- blocks ---
.include design/core.spice
xterm   VDD 0 rf_p rf_n rf_cm rf_term
xbias   VDD 0 ibias rf_cm bias
xdac    VDD 0 ibias dac_out on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10
+       on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21
+       on22 on23 on24 on25 on26 on27 on28 on29 on30 dac
xfilter VDD 0 dac_out g en1 en2 en3 filter
xcore   VDD 0 dac_out g rf_p rf_n lo_p lo_n out_p out_n ibias hold_n rst_g core

* -------------------------------------------------------- static controls ---
vcode   code    0       {peak_code}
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
vrst    rst_g   0       {vdd}
ven1    en1     0       {vdd}
ven2    en2     0       {vdd}
ven3    en3     0       {vdd}

* -------------------------------------------------------------- RF and LO ---
* Floating 50 ohm source with no tone. The LO is static with lo_p high, so
* quad devices xm1 (xp to out_p) and xm4 (xn to out_n) are on.
vrf     rf_s_p  rf_s_n  0
rrfp    rf_s_p  rf_p    25
rrfn    rf_s_n  rf_n    25
vlop    lo_s_p  0       0.9
vlon    lo_s_n  0       0
rlop    lo_s_p  lo_p    50
rlon    lo_s_n  lo_n    50

* ------------------------------------------------------------------ loads ---
* Sources stand for the loads. They start at VDD, and at the end of the
* window sit lower by the quad's common-mode charge over 250 ns on 50 pF
* and by half of a 50 mV differential output.
vloadp  out_p   0       {vdd}
vloadn  out_n   0       {vdd}

.control
set num_threads=1
let window_time = 250e-9
let load_cap    = 50e-12
let swing       = 50e-3

* ----------------------------------------------------- window's end level ---
* The quad's common-mode current rises from the edge code to the peak code.
* Over a raised-cosine window its mean is close to the mean of the two.
alter vcode dc = $&edge
op
let edge_current = -(vloadp#branch + vloadn#branch) / 2
set edge_cm = "$&edge_current"
destroy all

alter vcode dc = $&peak
op
let supply     = v(vdd)
let quad_cm    = ($edge_cm - (vloadp#branch + vloadn#branch) / 2) / 2
let quad_cm_ua = 1e6 * quad_cm
let cm_drop    = quad_cm * window_time / load_cap
let end_level  = supply - cm_drop - swing / 2
echo "quad_cm_ua = $&quad_cm_ua"
echo "cm_drop = $&cm_drop"
echo "end_level = $&end_level"
set start_level = "$&supply"
set stop_level = "$&end_level"
destroy all

* ----------------------------------------------- edge and peak, both ends ---
* Margins are V_DS less PSP's own saturation voltage (vsat = vds - vdss).
* The p side stands for both, since the bench is symmetric. The series
* switch is in triode over the window, so its margin is negative.
set code_name = edge
foreach code $&edge $&peak
  set place = start
  foreach level $start_level $stop_level
    alter vcode dc = $code
    alter vloadp dc = $level
    alter vloadn dc = $level
    op

    let tail_ua         = 1e6 * @n.xcore.xmirror.xmt.nsg13_lv_pmos[ids]
    let tail_vsd        = @n.xcore.xmirror.xmt.nsg13_lv_pmos[vds]
    let tail_vdsat      = @n.xcore.xmirror.xmt.nsg13_lv_pmos[vdss]
    let tail_margin     = @n.xcore.xmirror.xmt.nsg13_lv_pmos[vsat]
    let pair_vsd        = @n.xcore.xpair.xm1.nsg13_lv_pmos[vds]
    let pair_vdsat      = @n.xcore.xpair.xm1.nsg13_lv_pmos[vdss]
    let pair_margin     = @n.xcore.xpair.xm1.nsg13_lv_pmos[vsat]
    let fold_node       = v(xcore.xp)
    let sink_vds        = @n.xcore.xfold.xmwp.nsg13_lv_nmos[vds]
    let switch_vds      = @n.xcore.xfold.xmcp.nsg13_lv_nmos[vds]
    let switch_margin   = @n.xcore.xfold.xmcp.nsg13_lv_nmos[vsat]
    let windowed_ua     = 1e6 * @n.xcore.xfold.xmwp.nsg13_lv_nmos[ids]
    let windowed_vdsat  = @n.xcore.xfold.xmwp.nsg13_lv_nmos[vdss]
    let windowed_margin = @n.xcore.xfold.xmwp.nsg13_lv_nmos[vsat]
    let fixed_ua        = 1e6 * @n.xcore.xfold.xmqp.nsg13_lv_nmos[ids]
    let fixed_vdsat     = @n.xcore.xfold.xmqp.nsg13_lv_nmos[vdss]
    let fixed_margin    = @n.xcore.xfold.xmqp.nsg13_lv_nmos[vsat]
    let quad_vds        = @n.xcore.xquad.xm1.nsg13_lv_nmos[vds]
    let quad_vdsat      = @n.xcore.xquad.xm1.nsg13_lv_nmos[vdss]
    let quad_margin     = @n.xcore.xquad.xm1.nsg13_lv_nmos[vsat]

    echo "{$code_name}_{$place}_load = $level"
    echo "{$code_name}_{$place}_tail_ua = $&tail_ua"
    echo "{$code_name}_{$place}_tail_vsd = $&tail_vsd"
    echo "{$code_name}_{$place}_tail_vdsat = $&tail_vdsat"
    echo "{$code_name}_{$place}_tail_margin = $&tail_margin"
    echo "{$code_name}_{$place}_pair_vsd = $&pair_vsd"
    echo "{$code_name}_{$place}_pair_vdsat = $&pair_vdsat"
    echo "{$code_name}_{$place}_pair_margin = $&pair_margin"
    echo "{$code_name}_{$place}_fold_node = $&fold_node"
    echo "{$code_name}_{$place}_sink_vds = $&sink_vds"
    echo "{$code_name}_{$place}_switch_vds = $&switch_vds"
    echo "{$code_name}_{$place}_switch_margin = $&switch_margin"
    echo "{$code_name}_{$place}_windowed_ua = $&windowed_ua"
    echo "{$code_name}_{$place}_windowed_vdsat = $&windowed_vdsat"
    echo "{$code_name}_{$place}_windowed_margin = $&windowed_margin"
    echo "{$code_name}_{$place}_fixed_ua = $&fixed_ua"
    echo "{$code_name}_{$place}_fixed_vdsat = $&fixed_vdsat"
    echo "{$code_name}_{$place}_fixed_margin = $&fixed_margin"
    echo "{$code_name}_{$place}_quad_vds = $&quad_vds"
    echo "{$code_name}_{$place}_quad_vdsat = $&quad_vdsat"
    echo "{$code_name}_{$place}_quad_margin = $&quad_margin"
    destroy all
    set place = end
  end
  set code_name = peak
end
quit
.endc
.end
