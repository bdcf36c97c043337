* ----------------------------------------------------------------------------
* pre_layout_bad_value.spice   Magic cell with an unreadable pre_layout
* ----------------------------------------------------------------------------

* pair, extracted by Magic
.subckt pair VSS in out
X0 out in VSS VSS sg13_lv_nmos w=10u l=0.5u pre_layout=0
X1 out in VSS VSS sg13_lv_nmos w=10u l=0.5u pre_layout={x}
.ends pair
