Bhanu fold-node share and follower gain
* ----------------------------------------------------------------------------
* review_ac.sp   fold-node share at the band edge, follower gain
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
xbias   VDD 0 ibias rf_cm bias
xdac    VDD 0 ibias dac_out on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10
+       on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21
+       on22 on23 on24 on25 on26 on27 on28 on29 on30 dac
xfilter VDD 0 dac_out g en1 en2 en3 filter
xbuffer VDD 0 ibias follow_p follow_n if_p if_n buffer

* The core is wired from its leaves as in core.spice, with ammeters at the
* pair's drains, so that the share is taken against the pair's own current.
xmirror VDD 0 dac_out g tail feed hold_n tail_mirror
xpair   tail rf_p rf_n drain_p drain_n gm
vdp     drain_p xp      0
vdn     drain_n xn      0
xfold   0 xp xn feed ibias hold_n fold
xquad   0 xp xn lo_p lo_n out_p out_n quad
xreset  VDD out_p out_n rst_g reset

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
* The gates are driven straight about rf_cm, so the share is that of the
* fold node alone. With lo_p high, quad devices xm1 and xm4 are on.
vinp    rf_p    rf_cm   dc 0 ac 0.5
vinn    rf_n    rf_cm   dc 0 ac 0.5 180
vlop    lo_s_p  0       0.9
vlon    lo_s_n  0       0
rlop    lo_s_p  lo_p    50
rlon    lo_s_n  lo_n    50

* ------------------------------------------------------------------ loads ---
vloadp  out_p   0       {vdd - 0.1}
vloadn  out_n   0       {vdd - 0.1}

* --------------------------------------------------------------- follower ---
* The inputs move to the end-of-window level found below. The IF port
* carries its 2 pF per side.
vfollp  follow_p 0      dc {vdd - 0.3} ac 1
vfolln  follow_n 0      dc {vdd - 0.3}
cifp    if_p    0       2p
cifn    if_n    0       2p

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
alter vfollp dc = $&end_level
alter vfolln dc = $&end_level
destroy all

* ---------------------------------------------------------- low frequency ---
op
let follower_if     = v(if_n)
let follower_vdsat  = @n.xbuffer.xmsn.nsg13_lv_nmos[vdss]
let follower_margin = @n.xbuffer.xmsn.nsg13_lv_nmos[vsat]
echo "follower_if = $&follower_if"
echo "follower_sink_vdsat = $&follower_vdsat"
echo "follower_sink_margin = $&follower_margin"
destroy all

ac lin 1 10k 10k
let pair_low  = 1e3 * mag(vdn#branch - vdp#branch)
let quad_low  = 1e3 * mag(vloadn#branch - vloadp#branch)
let share_low = quad_low / pair_low
let follower  = mag(v(if_p))
set pair_gm_low = "$&pair_low"
echo "pair_gm_ms = $&pair_low"
echo "quad_gm_ms = $&quad_low"
echo "share_low = $&share_low"
echo "follower_gain = $&follower"
destroy all

* -------------------------------------------------------- share at the LO ---
* share is the quad's part of the pair's current at the same frequency.
* eta is the quad's current against the pair's low-frequency gm, as the
* gain budget uses it.
foreach mhz 2400 2500
  ac lin 1 {$mhz}meg {$mhz}meg
  let pair_gm_ms = 1e3 * mag(vdn#branch - vdp#branch)
  let quad_gm_ms = 1e3 * mag(vloadn#branch - vloadp#branch)
  let share      = quad_gm_ms / pair_gm_ms
  let eta        = quad_gm_ms / $pair_gm_low
  echo "pair_gm_ms_{$mhz}mhz = $&pair_gm_ms"
  echo "quad_gm_ms_{$mhz}mhz = $&quad_gm_ms"
  echo "share_{$mhz}mhz = $&share"
  echo "eta_{$mhz}mhz = $&eta"
  destroy all
end
quit
.endc
.end
