v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm.sch   PMOS transconductor pair} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -500 0 0 {name=p_tail lab=tail}
C {iopin.sym} -400 -480 0 0 {name=p_rf_p lab=rf_p}
C {iopin.sym} -400 -460 0 0 {name=p_rf_n lab=rf_n}
C {iopin.sym} -400 -440 0 0 {name=p_xp lab=xp}
C {iopin.sym} -400 -420 0 0 {name=p_xn lab=xn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l7952747 lab=xp}
C {lab_pin.sym} 20 -30 0 1 {name=l1410711218 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l247196835 lab=rf_p}
C {lab_pin.sym} 20 0 0 1 {name=l2606725810 lab=tail}
T {gm 1.05 mS at 75 uA, gm/Id near 14, well on the tail} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l2442911280 lab=xn}
C {lab_pin.sym} 220 -30 0 1 {name=l232826240 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l1165617050 lab=rf_n}
C {lab_pin.sym} 220 0 0 1 {name=l199642514 lab=tail}
T {matched half of the pair} 160 50 0 0 0.2 0.2 {}
