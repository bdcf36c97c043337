* ----------------------------------------------------------------------------
* pre_layout_schematic.spice   schematic netlist with no extracted device
* ----------------------------------------------------------------------------

* driver
.subckt driver VDD VSS a y
XN0 y a VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 y a VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends driver
