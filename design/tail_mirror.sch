v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail_mirror.sch   windowed tail mirror with tail-off switch} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -500 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -480 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -400 -460 0 0 {name=p_in lab=in}
C {iopin.sym} -400 -440 0 0 {name=p_g lab=g}
C {iopin.sym} -400 -420 0 0 {name=p_tail lab=tail}
C {iopin.sym} -400 -400 0 0 {name=p_feed lab=feed}
C {ipin.sym} -400 -380 0 0 {name=p_hold_n lab=hold_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD l=0.5u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l168815941 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l249628312 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l47719963 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l893817413 lab=VDD}
T {diode, a quarter of the tail's width in 7.5 um fingers, two 2-finger units in the row} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MT l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l2316520758 lab=tail}
C {lab_pin.sym} 220 -30 0 1 {name=l12384116 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l584212267 lab=g}
C {lab_pin.sym} 220 0 0 1 {name=l2552119353 lab=VDD}
T {tail, 4x the diode's width in 10 um fingers (3.8x its current), vdss near 0.16 V at 150 uA} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MF l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l1116719003 lab=feed}
C {lab_pin.sym} 420 -30 0 1 {name=l801839 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l1525310345 lab=g}
C {lab_pin.sym} 420 0 0 1 {name=l359830456 lab=VDD}
T {windowed sink feed x4, copy of the tail} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l17348903 lab=g}
C {lab_pin.sym} 620 -30 0 1 {name=l304749109 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l3125620710 lab=hold_n}
C {lab_pin.sym} 620 0 0 1 {name=l327241283 lab=VDD}
T {pulls the filtered gate to VDD in hold} 560 50 0 0 0.2 0.2 {}
