v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch   bias reference and RF common-mode replica} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -500 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -480 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -400 -460 0 0 {name=p_ibias lab=ibias}
C {iopin.sym} -400 -440 0 0 {name=p_rf_cm lab=rf_cm}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1495921791 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l265503969 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l2706724990 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l2178713503 lab=VSS}
T {reference: 1 uA per um of W at L = 2 um} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C0 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l1020019162 lab=ibias}
C {lab_pin.sym} 200 30 0 1 {name=l153057832 lab=VSS}
T {1 pF filters the bench's bias noise} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R0 w=0.5u l=45.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 0 1 {name=l2986417771 lab=VDD}
C {lab_pin.sym} 400 -70 0 1 {name=l138358254 lab=rs}
T {23 kohm drops 0.22 V at 9.4 uA} 360 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l909011477 lab=rf_cm}
C {lab_pin.sym} 420 70 0 1 {name=l2431122941 lab=rs}
C {lab_pin.sym} 380 100 0 0 {name=l366119278 lab=rf_cm}
C {lab_pin.sym} 420 100 0 1 {name=l620632680 lab=rs}
T {replica of one pair device at its peak current density} 360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M2 l=2u w=9.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l793111127 lab=rf_cm}
C {lab_pin.sym} 620 130 0 1 {name=l579218038 lab=VSS}
C {lab_pin.sym} 580 100 0 0 {name=l2273021359 lab=ibias}
C {lab_pin.sym} 620 100 0 1 {name=l289071752 lab=VSS}
T {9.4 uA, the pair's density times one eighth} 560 150 0 0 0.2 0.2 {}
