* ----------------------------------------------------------------------------
* mim_area_small.spice   known-answer netlist for the MIM area script
* ----------------------------------------------------------------------------

* Two leaves of 4 x 200 um2 (a bus) plus 2 x 25 um2, a pad cell of 900 um2
* written as xschem writes a top-level schematic, and 10,000 um2 at the top:
* 12,600 um2 in all.

.subckt leaf a b
XC[3:0] a b cap_cmim w=10u l=20u m=1
XD a b cap_cmim
+ w=5u l=5u m=2
XM1 a b a b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends leaf

**.subckt pad p q
XE p q cap_cmim w=30u l=30u m=1
XR p q q rppd w=0.5u l=10u m=1 b=0
**.ends

.subckt top a b
xleft  a b leaf
xright b a leaf
xpad   a b pad
XF     a b cap_cmim w=0.1m l=100u m=1
XI     a b a b sg13g2_inv_1
.ends top
