* ----------------------------------------------------------------------------
* pre_layout_extracted.spice   known-answer netlist for the pre_layout rewrite
* ----------------------------------------------------------------------------

* Three extracted devices (one set on a continuation line) under signoff's
* Magic title, a .global card between that title and the .subckt, and a
* schematic cell whose devices carry no pre_layout: 3 lines change.

* pair, extracted by Magic
.global VDD
.subckt pair VSS in out
X0 out in VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X1 VDD in out VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u
+ w=2u l=0.13u pre_layout=0 rfmode=1
X2 out out VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout = 0
Cw0 in out 2.5e-15
Cw1 out VSS 1.2e-15
.ends pair

* inverter
.subckt inverter VDD VSS a y
XN0 y a VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 y a VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
+ m=1
XR0 a VSS VSS rppd w=0.5u l=10u m=1 b=0
.ends inverter
