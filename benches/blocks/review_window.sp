Bhanu pair transconductance over one window
* ----------------------------------------------------------------------------
* review_window.sp   pair gm through one window, 4 MHz bandwidth
* ----------------------------------------------------------------------------

* The codes k0 to k15 are table[0] to table[15] of the coefficient table,
* which is symmetric about its middle. The make target passes them from the
* table, so these defaults serve runs by hand.
.param k0 = 2   k1 = 3   k2 = 3   k3 = 5   k4 = 6   k5 = 8   k6 = 11  k7 = 13
.param k8 = 16  k9 = 19  k10 = 22 k11 = 25 k12 = 27 k13 = 29 k14 = 30 k15 = 31
.param tclk  = {1/128meg}
.param t0    = 20n
.param tedge = 100p
.param tstop = {t0 + 36*tclk}
.param vin   = 2.5m
.csparam vin = {vin}

* --------------------------------------------------------------- supplies ---
vdd     VDD     0       {vdd}
ibias   0       ibias   10u
rbias   ibias   0       1meg

* ----------------------------------------------------------------- blocks ---
* The core is wired from its leaves as in core.spice, with ammeters at the
* pair's drains.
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

* ------------------------------------------------------------ window codes ---
* One code per clock cycle, each reached within 100 ps as the drivers do.
* The tail is switched off at the end of the window, as in the hold.
vcode   code    0       pwl(0 {k0} {t0} {k0} {t0 + tedge} {k0} {t0 + 1*tclk} {k0}
+       {t0 + 1*tclk + tedge} {k1} {t0 + 2*tclk} {k1} {t0 + 2*tclk + tedge} {k2} {t0 + 3*tclk} {k2}
+       {t0 + 3*tclk + tedge} {k3} {t0 + 4*tclk} {k3} {t0 + 4*tclk + tedge} {k4} {t0 + 5*tclk} {k4}
+       {t0 + 5*tclk + tedge} {k5} {t0 + 6*tclk} {k5} {t0 + 6*tclk + tedge} {k6} {t0 + 7*tclk} {k6}
+       {t0 + 7*tclk + tedge} {k7} {t0 + 8*tclk} {k7} {t0 + 8*tclk + tedge} {k8} {t0 + 9*tclk} {k8}
+       {t0 + 9*tclk + tedge} {k9} {t0 + 10*tclk} {k9} {t0 + 10*tclk + tedge} {k10} {t0 + 11*tclk} {k10}
+       {t0 + 11*tclk + tedge} {k11} {t0 + 12*tclk} {k11} {t0 + 12*tclk + tedge} {k12} {t0 + 13*tclk} {k12}
+       {t0 + 13*tclk + tedge} {k13} {t0 + 14*tclk} {k13} {t0 + 14*tclk + tedge} {k14} {t0 + 15*tclk} {k14}
+       {t0 + 15*tclk + tedge} {k15} {t0 + 16*tclk} {k15} {t0 + 16*tclk + tedge} {k15} {t0 + 17*tclk} {k15}
+       {t0 + 17*tclk + tedge} {k14} {t0 + 18*tclk} {k14} {t0 + 18*tclk + tedge} {k13} {t0 + 19*tclk} {k13}
+       {t0 + 19*tclk + tedge} {k12} {t0 + 20*tclk} {k12} {t0 + 20*tclk + tedge} {k11} {t0 + 21*tclk} {k11}
+       {t0 + 21*tclk + tedge} {k10} {t0 + 22*tclk} {k10} {t0 + 22*tclk + tedge} {k9} {t0 + 23*tclk} {k9}
+       {t0 + 23*tclk + tedge} {k8} {t0 + 24*tclk} {k8} {t0 + 24*tclk + tedge} {k7} {t0 + 25*tclk} {k7}
+       {t0 + 25*tclk + tedge} {k6} {t0 + 26*tclk} {k6} {t0 + 26*tclk + tedge} {k5} {t0 + 27*tclk} {k5}
+       {t0 + 27*tclk + tedge} {k4} {t0 + 28*tclk} {k4} {t0 + 28*tclk + tedge} {k3} {t0 + 29*tclk} {k3}
+       {t0 + 29*tclk + tedge} {k2} {t0 + 30*tclk} {k2} {t0 + 30*tclk + tedge} {k1} {t0 + 31*tclk} {k1}
+       {t0 + 31*tclk + tedge} {k0} {t0 + 32*tclk} {k0} {tstop} {k0})

* Each DAC line turns on as the code passes it, within about 0.5 codes.
bon0   on0    0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 0.5)))
bon1   on1    0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 1.5)))
bon2   on2    0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 2.5)))
bon3   on3    0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 3.5)))
bon4   on4    0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 4.5)))
bon5   on5    0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 5.5)))
bon6   on6    0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 6.5)))
bon7   on7    0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 7.5)))
bon8   on8    0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 8.5)))
bon9   on9    0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 9.5)))
bon10  on10   0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 10.5)))
bon11  on11   0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 11.5)))
bon12  on12   0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 12.5)))
bon13  on13   0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 13.5)))
bon14  on14   0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 14.5)))
bon15  on15   0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 15.5)))
bon16  on16   0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 16.5)))
bon17  on17   0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 17.5)))
bon18  on18   0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 18.5)))
bon19  on19   0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 19.5)))
bon20  on20   0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 20.5)))
bon21  on21   0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 21.5)))
bon22  on22   0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 22.5)))
bon23  on23   0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 23.5)))
bon24  on24   0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 24.5)))
bon25  on25   0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 25.5)))
bon26  on26   0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 26.5)))
bon27  on27   0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 27.5)))
bon28  on28   0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 28.5)))
bon29  on29   0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 29.5)))
bon30  on30   0       v = {vdd} * 0.5 * (1 + tanh(4*(v(code) - 30.5)))
* win marks the window for the measurement.
vwin    win     0       pwl(0 0 {t0} 0 {t0 + 1p} 1 {t0 + 32*tclk} 1 {t0 + 32*tclk + 1p} 0)
vhold   hold_n  0       pwl(0 {vdd} {t0 + 32*tclk} {vdd} {t0 + 32*tclk + tedge} 0)
ven1    en1     0       {vdd}
ven2    en2     0       {vdd}
ven3    en3     0       {vdd}
vlop    lo_p    0       0.9
vlon    lo_n    0       0
voutp   out_p   0       {vdd - 0.1}
voutn   out_n   0       {vdd - 0.1}

* ---------------------------------------------------------------------- RF ---
* A fixed differential input of 2 vin, so gm is the drain current difference
* over 2 vin, positive when the drain on the raised gate gives less current.
vinp    rf_p    rf_cm   {vin}
vinn    rf_n    rf_cm   {-vin}

.tran 50p {tstop} 0 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdp#branch vdn#branch code win
run
let gm = (vdn#branch - vdp#branch) / (2*vin)
linearize gm code win
wrdata window.dat gm code win
quit
.endc
.end
