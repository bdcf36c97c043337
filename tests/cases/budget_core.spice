* An extracted core in miniature for the offset budget's device groups
.subckt core VDD VSS g rf_p rf_n lo_p lo_n out_p out_n hold_n rst_g
X0 tail g VDD VDD sg13_lv_pmos w=10u l=0.5u pre_layout=0
X1 out_p lo_p xp VSS sg13_lv_nmos w=8u l=0.3u pre_layout=0
X2 xp rf_p tail tail sg13_lv_pmos w=10u l=0.13u pre_layout=0
X3 xn rf_n tail tail sg13_lv_pmos w=10u l=0.13u pre_layout=0
X4 out_n rst_g VDD VDD sg13_lv_pmos w=10u l=0.13u pre_layout=0
X5 xp hold_n sp VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X6 sp feed VSS VSS sg13_lv_nmos w=20u l=1u pre_layout=0
Cw1 tail xp 5e-15
.ends core
