* ----------------------------------------------------------------------------
* pre_layout_mixed.spice   untitled cell with and without pre_layout
* ----------------------------------------------------------------------------

.subckt pair VSS in out
X0 out in VSS VSS sg13_lv_nmos w=10u l=0.5u pre_layout=0
X1 out in VSS VSS sg13_lv_nmos w=10u l=0.5u
.ends pair
