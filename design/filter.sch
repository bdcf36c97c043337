v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {filter.sch   switched-capacitor low-pass of the tail mirror} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -500 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -520 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -400 -480 0 0 {name=p_in lab=in}
C {iopin.sym} -400 -460 0 0 {name=p_out lab=out}
C {ipin.sym} -400 -440 0 0 {name=p_en1 lab=en1}
C {ipin.sym} -400 -420 0 0 {name=p_en2 lab=en2}
C {ipin.sym} -400 -400 0 0 {name=p_en3 lab=en3}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R0 w=1u l=8.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l48874050 lab=in}
C {lab_pin.sym} 0 30 0 1 {name=l2052928282 lab=out}
T {2.3 kohm, 23 MHz with the mirror gates at sel 0} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C0 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l1325920018 lab=out}
C {lab_pin.sym} 200 30 0 1 {name=l142912071 lab=VDD}
T {0.4 pF, steadies the corner against gate capacitance} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l183106098 lab=out}
C {lab_pin.sym} 400 30 0 1 {name=l2385324225 lab=b1}
T {1.35 pF, one more sel 0 load per step} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 150 0 0 {name=ME1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 180 0 1 {name=l873119897 lab=b1}
C {lab_pin.sym} 400 120 0 1 {name=l145938396 lab=VDD}
C {lab_pin.sym} 360 150 0 0 {name=l1538116429 lab=en1}
C {lab_pin.sym} 400 150 0 1 {name=l257583357 lab=VDD}
T {enable, on-resistance far under 2.3 kohm} 340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l272448430 lab=out}
C {lab_pin.sym} 600 30 0 1 {name=l138711515 lab=b2}
T {1.35 pF, one more sel 0 load per step} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 150 0 0 {name=ME2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 180 0 1 {name=l3013815683 lab=b2}
C {lab_pin.sym} 600 120 0 1 {name=l934818058 lab=VDD}
C {lab_pin.sym} 560 150 0 0 {name=l328115422 lab=en2}
C {lab_pin.sym} 600 150 0 1 {name=l2786014817 lab=VDD}
T {enable, on-resistance far under 2.3 kohm} 540 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l322620408 lab=out}
C {lab_pin.sym} 800 30 0 1 {name=l223395242 lab=b3}
T {1.35 pF, one more sel 0 load per step} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 150 0 0 {name=ME3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 180 0 1 {name=l1304432483 lab=b3}
C {lab_pin.sym} 800 120 0 1 {name=l246905962 lab=VDD}
C {lab_pin.sym} 760 150 0 0 {name=l3127426551 lab=en3}
C {lab_pin.sym} 800 150 0 1 {name=l16286997 lab=VDD}
T {enable, on-resistance far under 2.3 kohm} 740 200 0 0 0.2 0.2 {}
