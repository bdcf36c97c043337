Bhanu pair transconductance at the peak tail current
* ----------------------------------------------------------------------------
* gm.sp   pair gm at the peak tail current
* ----------------------------------------------------------------------------

* --------------------------------------------------------------- supplies ---
vdd     VDD     0       {vdd}
itail   VDD     tail    150u

* ------------------------------------------------------------------- pair ---
* The fold nodes sit at 0.4 V, inside their 0.3 to 0.55 V range.
xdut    tail rf_p rf_n xp xn gm
vxp     xp      0       0.4
vxn     xn      0       0.4
vcm     cm      0       0.45
vinp    rf_p    cm      dc 0 ac 0.5
vinn    rf_n    cm      dc 0 ac -0.5

.control
set num_threads=1
ac lin 1 1k 1k
let gm_ms = 1e3 * mag(i(vxp) - i(vxn))
echo "gm_ms = $&gm_ms"
quit
.endc
.end
