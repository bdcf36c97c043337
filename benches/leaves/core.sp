Bhanu core transconductance at the band edge
* ----------------------------------------------------------------------------
* core.sp   RF current reaching the quad's outputs at 2.5 GHz
* ----------------------------------------------------------------------------

* --------------------------------------------------------------- supplies ---
vdd     VDD     0       {vdd}
ibias   0       ibias   10u
rbias   ibias   0       1meg

* The bias block's reference and RF common-mode replica, as drawn there
xref    ibias ibias 0 0 sg13_lv_nmos w=10u l=2u ng=2 m=1
xrs     VDD rs 0 rppd w=0.5u l=45.1u m=1 b=0
xrep    rf_cm rf_cm rs rs sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
xsink   rf_cm ibias 0 0 sg13_lv_nmos w=9.4u l=2u ng=2 m=1

* ------------------------------------------------------------------- core ---
* The DAC's full scale (code 31, the window's peak) into the mirror, the
* filter passing its gate at DC, the window on and the reset off. With lo_p
* high the quad passes xp to out_p and xn to out_n, whose drains are pinned
* 0.1 V under VDD.
idac    dac_out 0       37.5u
vfilter dac_out g       0
vhold   hold_n  0       {vdd}
vrst    rst_g   0       {vdd}
vlop    lo_p    0       0.9
vlon    lo_n    0       0
voutp   VDD     out_p   0.1
voutn   VDD     out_n   0.1
xdut    VDD 0 dac_out g rf_p rf_n lo_p lo_n out_p out_n ibias hold_n rst_g core

* ----------------------------------------------------------- pair replica ---
* A copy of the pair whose source and drains follow the core's tail and fold
* nodes through ideal buffers, so its drain currents are the pair's own.
etail   tail_copy 0     xdut.tail 0 1
exp     drain_p 0       xdut.xp   0 1
exn     drain_n 0       xdut.xn   0 1
vdp     drain_p copy_p  0
vdn     drain_n copy_n  0
xcopy   tail_copy rf_p rf_n copy_p copy_n gm

* ---------------------------------------------------------------------- RF ---
* 1 V differential AC on the gates, about rf_cm from the replica
vinp    rf_p    rf_cm   dc 0 ac 0.5
vinn    rf_n    rf_cm   dc 0 ac 0.5 180

* The output current difference per volt is the pair's gm times the share
* that crosses the fold node. eta takes the quad's current at 2.5 GHz against
* the pair's gm at 10 MHz, as the gain budget does.
.control
set num_threads=1
ac lin 1 10meg 10meg
let out_low = mag(i(voutn) - i(voutp))
let pair_low = mag(i(vdn) - i(vdp))
ac lin 1 2.5g 2.5g
let out_band = mag(i(voutn) - i(voutp))
let pair_band = mag(i(vdn) - i(vdp))
let gm_low_ms = 1e3 * ac1.out_low
let gm_2500mhz_ms = 1e3 * out_band
let pair_gm_ms = 1e3 * ac1.pair_low
let share_2500mhz = out_band / pair_band
let eta_2500mhz = out_band / ac1.pair_low
echo "gm_low_ms = $&gm_low_ms"
echo "gm_2500mhz_ms = $&gm_2500mhz_ms"
echo "pair_gm_ms = $&pair_gm_ms"
echo "share_2500mhz = $&share_2500mhz"
echo "eta_2500mhz = $&eta_2500mhz"
quit
.endc
.end
