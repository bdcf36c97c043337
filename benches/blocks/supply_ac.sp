Bhanu supply paths into the quad at the window's peak
* ----------------------------------------------------------------------------
* supply_ac.sp   differential quad current per volt of VDD ripple
* ----------------------------------------------------------------------------

* The IP's analog blocks and drivers hold the peak code with a static LO.
* The loads follow VDD as their caps make them in the window, and their
* currents are read by ammeters.
* well = 1 adds the pair's n-well junction, which the extraction lacks.
.param peak_code = 31
.param well = 1

* --------------------------------------------------------------- supplies ---
vdd     VDD     0       dc {vdd} ac 1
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
xwell   xcore.tail 0 ddnwpsub w={max(well, 1e-3)*13.38u} l=16.67u

* -------------------------------------------------------- static controls ---
* The sequencer's bridges drive the inverters with ground-referenced levels,
* so the lines that the inverters hold high follow the inverters' supply.
xdrivers VDD 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17
+       d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35
+       on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16
+       on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30
+       en1 en2 en3 rst_g hold_n drivers
vd0    d0     0       {0 < peak_code ? 0 : vdd}
vd1    d1     0       {1 < peak_code ? 0 : vdd}
vd2    d2     0       {2 < peak_code ? 0 : vdd}
vd3    d3     0       {3 < peak_code ? 0 : vdd}
vd4    d4     0       {4 < peak_code ? 0 : vdd}
vd5    d5     0       {5 < peak_code ? 0 : vdd}
vd6    d6     0       {6 < peak_code ? 0 : vdd}
vd7    d7     0       {7 < peak_code ? 0 : vdd}
vd8    d8     0       {8 < peak_code ? 0 : vdd}
vd9    d9     0       {9 < peak_code ? 0 : vdd}
vd10   d10    0       {10 < peak_code ? 0 : vdd}
vd11   d11    0       {11 < peak_code ? 0 : vdd}
vd12   d12    0       {12 < peak_code ? 0 : vdd}
vd13   d13    0       {13 < peak_code ? 0 : vdd}
vd14   d14    0       {14 < peak_code ? 0 : vdd}
vd15   d15    0       {15 < peak_code ? 0 : vdd}
vd16   d16    0       {16 < peak_code ? 0 : vdd}
vd17   d17    0       {17 < peak_code ? 0 : vdd}
vd18   d18    0       {18 < peak_code ? 0 : vdd}
vd19   d19    0       {19 < peak_code ? 0 : vdd}
vd20   d20    0       {20 < peak_code ? 0 : vdd}
vd21   d21    0       {21 < peak_code ? 0 : vdd}
vd22   d22    0       {22 < peak_code ? 0 : vdd}
vd23   d23    0       {23 < peak_code ? 0 : vdd}
vd24   d24    0       {24 < peak_code ? 0 : vdd}
vd25   d25    0       {25 < peak_code ? 0 : vdd}
vd26   d26    0       {26 < peak_code ? 0 : vdd}
vd27   d27    0       {27 < peak_code ? 0 : vdd}
vd28   d28    0       {28 < peak_code ? 0 : vdd}
vd29   d29    0       {29 < peak_code ? 0 : vdd}
vd30   d30    0       {30 < peak_code ? 0 : vdd}
* sel 0 with its banks off, reset off and the tail on
vd31    d31     0       0
vd32    d32     0       0
vd33    d33     0       0
vd34    d34     0       0
vd35    d35     0       0

* -------------------------------------------------------------- RF and LO ---
* No RF: the floating 50 ohm source leaves the common mode to the termination.
vrf     rf_s_p  rf_s_n  0
rrfp    rf_s_p  rf_p    25
rrfn    rf_s_n  rf_n    25
vlop    lo_s_p  0       0.9
vlon    lo_s_n  0       0
rlop    lo_s_p  lo_p    50
rlon    lo_s_n  lo_n    50

* ------------------------------------------------------------------ loads ---
* Ammeters from VDD, so the loads move with the ripple as the caps make them
vloadp  out_p   VDD     -0.12
vloadn  out_n   VDD     -0.12

.control
set num_threads=1
* The LO mixes only the part that changes sign when the quad turns over, so
* each run is made with lo_p high and again with lo_n high. The rest flows
* through the loads' own parasitics straight to the held nodes.
foreach mhz 50 2398
  ac lin 1 {$mhz}meg {$mhz}meg
  let in_phase = real(vloadp#branch - vloadn#branch)
  let quadrature = imag(vloadp#branch - vloadn#branch)
  let tail = mag(v(xcore.tail))
  let rfcm = mag(v(rf_cm))
  set first_real = "$&in_phase"
  set first_imag = "$&quadrature"
  echo "tail_gain_{$mhz}mhz = $&tail"
  echo "rf_cm_gain_{$mhz}mhz = $&rfcm"
  destroy all
  alter vlop dc = 0
  alter vlon dc = 0.9
  ac lin 1 {$mhz}meg {$mhz}meg
  let in_phase = real(vloadp#branch - vloadn#branch)
  let quadrature = imag(vloadp#branch - vloadn#branch)
  let mixed = 1e6 * sqrt(($first_real - in_phase)^2 + ($first_imag - quadrature)^2) / 2
  let direct = 1e6 * sqrt(($first_real + in_phase)^2 + ($first_imag + quadrature)^2) / 2
  echo "mixed_ua_{$mhz}mhz = $&mixed"
  echo "direct_ua_{$mhz}mhz = $&direct"
  destroy all
  alter vlop dc = 0.9
  alter vlon dc = 0
end
quit
.endc
.end
