* ----------------------------------------------------------------------------
* pre_layout_missing_setting.spice   Magic cell with a device lacking pre_layout
* ----------------------------------------------------------------------------

* pair, extracted by Magic
.subckt pair VSS in out
X0 out in VSS VSS sg13_lv_nmos w=10u l=0.5u pre_layout=0
X1 out in VSS VSS sg13_lv_nmos w=10u
+ l=0.5u
Cw0 in out 2.5e-15
.ends pair
