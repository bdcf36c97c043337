Bhanu quad switch gate-source voltage at the fixed sink current
* ----------------------------------------------------------------------------
* quad.sp   V_GS of an on switch at 45 uA
* ----------------------------------------------------------------------------

* --------------------------------------------------------------- supplies ---
vdd     VDD     0       {vdd}

* ------------------------------------------------------------------- quad ---
* lo_p high turns on xp to out_p and xn to out_n. Each fold node sinks I_q,
* and the loads sit 0.3 V under VDD, near the end of a window.
xdut    0 xp xn lo_p lo_n out_p out_n quad
vlop    lo_p    0       0.9
vlon    lo_n    0       0
ixp     xp      0       45u
ixn     xn      0       45u
vload   VDD     load    0.3
vop     load    out_p   0
von     load    out_n   0

.control
set num_threads=1
op
let quad_vgs = 0.9 - v(xp)
echo "quad_vgs = $&quad_vgs"
quit
.endc
.end
