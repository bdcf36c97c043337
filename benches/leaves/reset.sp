Bhanu reset switch on-resistance
* ----------------------------------------------------------------------------
* reset.sp   on-resistance of a load switch near VDD
* ----------------------------------------------------------------------------

* --------------------------------------------------------------- supplies ---
vdd     VDD     0       {vdd}
vrst    rst_g   0       0

* ------------------------------------------------------------------ reset ---
* Both loads sit 10 mV under VDD, the end of a reset's settling, so the
* cross switch carries nothing.
xdut    VDD out_p out_n rst_g reset
vload   VDD     load    10m
vop     load    out_p   0
von     load    out_n   0

.control
set num_threads=1
op
let ron_ohm = -0.01 / i(vop)
echo "ron_ohm = $&ron_ohm"
quit
.endc
.end
