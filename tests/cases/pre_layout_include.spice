* ----------------------------------------------------------------------------
* pre_layout_include.spice   netlist that includes an extracted cell
* ----------------------------------------------------------------------------

.include pre_layout_extracted.spice
.include "pre_layout_schematic.spice"

* amplifier, extracted by Magic
.subckt amplifier VSS in out
X0 out in VSS VSS sg13_lv_nmos w=4u l=0.13u pre_layout=0
.ends amplifier
