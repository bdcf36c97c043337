v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drivers.sch   inverters from the sequencer to the switches} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -500 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -480 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -400 -460 0 0 {name=p_d0 lab=d0}
C {ipin.sym} -400 -440 0 0 {name=p_d1 lab=d1}
C {ipin.sym} -400 -420 0 0 {name=p_d2 lab=d2}
C {ipin.sym} -400 -400 0 0 {name=p_d3 lab=d3}
C {ipin.sym} -400 -380 0 0 {name=p_d4 lab=d4}
C {ipin.sym} -400 -360 0 0 {name=p_d5 lab=d5}
C {ipin.sym} -400 -340 0 0 {name=p_d6 lab=d6}
C {ipin.sym} -400 -320 0 0 {name=p_d7 lab=d7}
C {ipin.sym} -400 -300 0 0 {name=p_d8 lab=d8}
C {ipin.sym} -400 -280 0 0 {name=p_d9 lab=d9}
C {ipin.sym} -400 -260 0 0 {name=p_d10 lab=d10}
C {ipin.sym} -400 -240 0 0 {name=p_d11 lab=d11}
C {ipin.sym} -400 -220 0 0 {name=p_d12 lab=d12}
C {ipin.sym} -400 -200 0 0 {name=p_d13 lab=d13}
C {ipin.sym} -400 -180 0 0 {name=p_d14 lab=d14}
C {ipin.sym} -400 -160 0 0 {name=p_d15 lab=d15}
C {ipin.sym} -400 -140 0 0 {name=p_d16 lab=d16}
C {ipin.sym} -400 -120 0 0 {name=p_d17 lab=d17}
C {ipin.sym} -400 -100 0 0 {name=p_d18 lab=d18}
C {ipin.sym} -400 -80 0 0 {name=p_d19 lab=d19}
C {ipin.sym} -400 -60 0 0 {name=p_d20 lab=d20}
C {ipin.sym} -400 -40 0 0 {name=p_d21 lab=d21}
C {ipin.sym} -400 -20 0 0 {name=p_d22 lab=d22}
C {ipin.sym} -400 0 0 0 {name=p_d23 lab=d23}
C {ipin.sym} -400 20 0 0 {name=p_d24 lab=d24}
C {ipin.sym} -400 40 0 0 {name=p_d25 lab=d25}
C {ipin.sym} -400 60 0 0 {name=p_d26 lab=d26}
C {ipin.sym} -400 80 0 0 {name=p_d27 lab=d27}
C {ipin.sym} -400 100 0 0 {name=p_d28 lab=d28}
C {ipin.sym} -400 120 0 0 {name=p_d29 lab=d29}
C {ipin.sym} -400 140 0 0 {name=p_d30 lab=d30}
C {ipin.sym} -400 160 0 0 {name=p_d31 lab=d31}
C {ipin.sym} -400 180 0 0 {name=p_d32 lab=d32}
C {ipin.sym} -400 200 0 0 {name=p_d33 lab=d33}
C {ipin.sym} -400 220 0 0 {name=p_d34 lab=d34}
C {ipin.sym} -400 240 0 0 {name=p_d35 lab=d35}
C {opin.sym} -400 300 0 0 {name=p_q0 lab=q0}
C {opin.sym} -400 320 0 0 {name=p_q1 lab=q1}
C {opin.sym} -400 340 0 0 {name=p_q2 lab=q2}
C {opin.sym} -400 360 0 0 {name=p_q3 lab=q3}
C {opin.sym} -400 380 0 0 {name=p_q4 lab=q4}
C {opin.sym} -400 400 0 0 {name=p_q5 lab=q5}
C {opin.sym} -400 420 0 0 {name=p_q6 lab=q6}
C {opin.sym} -400 440 0 0 {name=p_q7 lab=q7}
C {opin.sym} -400 460 0 0 {name=p_q8 lab=q8}
C {opin.sym} -400 480 0 0 {name=p_q9 lab=q9}
C {opin.sym} -400 500 0 0 {name=p_q10 lab=q10}
C {opin.sym} -400 520 0 0 {name=p_q11 lab=q11}
C {opin.sym} -400 540 0 0 {name=p_q12 lab=q12}
C {opin.sym} -400 560 0 0 {name=p_q13 lab=q13}
C {opin.sym} -400 580 0 0 {name=p_q14 lab=q14}
C {opin.sym} -400 600 0 0 {name=p_q15 lab=q15}
C {opin.sym} -400 620 0 0 {name=p_q16 lab=q16}
C {opin.sym} -400 640 0 0 {name=p_q17 lab=q17}
C {opin.sym} -400 660 0 0 {name=p_q18 lab=q18}
C {opin.sym} -400 680 0 0 {name=p_q19 lab=q19}
C {opin.sym} -400 700 0 0 {name=p_q20 lab=q20}
C {opin.sym} -400 720 0 0 {name=p_q21 lab=q21}
C {opin.sym} -400 740 0 0 {name=p_q22 lab=q22}
C {opin.sym} -400 760 0 0 {name=p_q23 lab=q23}
C {opin.sym} -400 780 0 0 {name=p_q24 lab=q24}
C {opin.sym} -400 800 0 0 {name=p_q25 lab=q25}
C {opin.sym} -400 820 0 0 {name=p_q26 lab=q26}
C {opin.sym} -400 840 0 0 {name=p_q27 lab=q27}
C {opin.sym} -400 860 0 0 {name=p_q28 lab=q28}
C {opin.sym} -400 880 0 0 {name=p_q29 lab=q29}
C {opin.sym} -400 900 0 0 {name=p_q30 lab=q30}
C {opin.sym} -400 920 0 0 {name=p_q31 lab=q31}
C {opin.sym} -400 940 0 0 {name=p_q32 lab=q32}
C {opin.sym} -400 960 0 0 {name=p_q33 lab=q33}
C {opin.sym} -400 980 0 0 {name=p_q34 lab=q34}
C {opin.sym} -400 1000 0 0 {name=p_q35 lab=q35}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 0 0 0 {name=x[34:0] VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 0 0 0 {name=l2698719505 lab=d34,d33,d32,d31,d30,d29,d28,d27,d26,d25,d24,d23,d22,d21,d20,d19,d18,d17,d16,d15,d14,d13,d12,d11,d10,d9,d8,d7,d6,d5,d4,d3,d2,d1,d0}
C {lab_pin.sym} 240 0 0 1 {name=l211655048 lab=q34,q33,q32,q31,q30,q29,q28,q27,q26,q25,q24,q23,q22,q21,q20,q19,q18,q17,q16,q15,q14,q13,q12,q11,q10,q9,q8,q7,q6,q5,q4,q3,q2,q1,q0}
T {smallest kit inverter, loads are under 20 fF} 160 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 200 0 0 {name=x35 VDD=vdd_hold VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 200 0 0 {name=l3000000001 lab=d35}
C {lab_pin.sym} 240 200 0 1 {name=l3000000002 lab=q35}
T {hold_n driver on a filtered rail: the fold's series switches and the
mirror's off switch take its level as their gate drive in the window} 160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RH w=0.5u l=19.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 1 {name=l3000000003 lab=VDD}
C {lab_pin.sym} 400 230 0 1 {name=l3000000004 lab=vdd_hold}
T {10 kohm, with CH a 27 MHz corner} 440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CH model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l3000000005 lab=vdd_hold}
C {lab_pin.sym} 600 230 0 1 {name=l3000000006 lab=VSS}
T {0.6 pF, droops 70 mV as hold_n rises at reset} 640 190 0 0 0.2 0.2 {}
