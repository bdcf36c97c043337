* Two small cells for the offset budget's netlist edits
.subckt quad VSS xp xn lo_p lo_n out_p out_n
XM1 out_p lo_p xp VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XM2 out_n lo_n xp VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1
.ends quad

.subckt buffer VDD VSS vbn out_p out_n if_p if_n
XMFP VDD out_p if_p VSS sg13_lv_nmos w=20u l=0.5u ng=4 m=1
XMSP if_p vbn VSS VSS sg13_lv_nmos w=40u l=2u ng=4 m=1
XR1 VDD vbn VSS rppd w=0.5u l=10u m=1 b=0
.ends buffer
