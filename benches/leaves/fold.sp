Bhanu fold sink current at the window peak
* ----------------------------------------------------------------------------
* fold.sp   sink current per side at the peak feed
* ----------------------------------------------------------------------------

* --------------------------------------------------------------- supplies ---
vdd     VDD     0       {vdd}
vhold   hold_n  0       {vdd}
ifeed   VDD     feed    150u

* The bias block's reference: 10 uA into an NMOS diode of its size
iref    VDD     vbn     10u
xref    vbn vbn 0 0 sg13_lv_nmos w=10u l=2u ng=2 m=1

* ------------------------------------------------------------------- fold ---
* The fold nodes sit at 0.4 V, inside their 0.3 to 0.55 V range.
xdut    0 xp xn feed vbn hold_n fold
vxp     xp      0       0.4
vxn     xn      0       0.4

.control
set num_threads=1
op
let sink_ua = -1e6 * i(vxp)
echo "sink_ua = $&sink_ua"
quit
.endc
.end
