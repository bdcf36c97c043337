v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac.sch   thermometer current-steering DAC, 31 units} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -500 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -480 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -400 -460 0 0 {name=p_vbn lab=vbn}
C {iopin.sym} -400 -440 0 0 {name=p_out lab=out}
C {ipin.sym} -400 -420 0 0 {name=p_on0 lab=on0}
C {ipin.sym} -400 -400 0 0 {name=p_on1 lab=on1}
C {ipin.sym} -400 -380 0 0 {name=p_on2 lab=on2}
C {ipin.sym} -400 -360 0 0 {name=p_on3 lab=on3}
C {ipin.sym} -400 -340 0 0 {name=p_on4 lab=on4}
C {ipin.sym} -400 -320 0 0 {name=p_on5 lab=on5}
C {ipin.sym} -400 -300 0 0 {name=p_on6 lab=on6}
C {ipin.sym} -400 -280 0 0 {name=p_on7 lab=on7}
C {ipin.sym} -400 -260 0 0 {name=p_on8 lab=on8}
C {ipin.sym} -400 -240 0 0 {name=p_on9 lab=on9}
C {ipin.sym} -400 -220 0 0 {name=p_on10 lab=on10}
C {ipin.sym} -400 -200 0 0 {name=p_on11 lab=on11}
C {ipin.sym} -400 -180 0 0 {name=p_on12 lab=on12}
C {ipin.sym} -400 -160 0 0 {name=p_on13 lab=on13}
C {ipin.sym} -400 -140 0 0 {name=p_on14 lab=on14}
C {ipin.sym} -400 -120 0 0 {name=p_on15 lab=on15}
C {ipin.sym} -400 -100 0 0 {name=p_on16 lab=on16}
C {ipin.sym} -400 -80 0 0 {name=p_on17 lab=on17}
C {ipin.sym} -400 -60 0 0 {name=p_on18 lab=on18}
C {ipin.sym} -400 -40 0 0 {name=p_on19 lab=on19}
C {ipin.sym} -400 -20 0 0 {name=p_on20 lab=on20}
C {ipin.sym} -400 0 0 0 {name=p_on21 lab=on21}
C {ipin.sym} -400 20 0 0 {name=p_on22 lab=on22}
C {ipin.sym} -400 40 0 0 {name=p_on23 lab=on23}
C {ipin.sym} -400 60 0 0 {name=p_on24 lab=on24}
C {ipin.sym} -400 80 0 0 {name=p_on25 lab=on25}
C {ipin.sym} -400 100 0 0 {name=p_on26 lab=on26}
C {ipin.sym} -400 120 0 0 {name=p_on27 lab=on27}
C {ipin.sym} -400 140 0 0 {name=p_on28 lab=on28}
C {ipin.sym} -400 160 0 0 {name=p_on29 lab=on29}
C {ipin.sym} -400 180 0 0 {name=p_on30 lab=on30}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MB l=5u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l183836314 lab=nb}
C {lab_pin.sym} 20 130 0 1 {name=l2137929618 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l77296893 lab=vbn}
C {lab_pin.sym} 20 100 0 1 {name=l1027230814 lab=VSS}
T {base, 13 unit fingers, 30% of full scale} -40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MBS l=0.13u w=6.5u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1192410926 lab=out}
C {lab_pin.sym} 20 -70 0 1 {name=l303135768 lab=nb}
C {lab_pin.sym} -20 -100 0 0 {name=l348821203 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l3263613732 lab=VSS}
T {always-on copy of 13 unit switches} -40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MS[30:0] l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l317436802 lab=u30,u29,u28,u27,u26,u25,u24,u23,u22,u21,u20,u19,u18,u17,u16,u15,u14,u13,u12,u11,u10,u9,u8,u7,u6,u5,u4,u3,u2,u1,u0}
C {lab_pin.sym} 320 130 0 1 {name=l647732083 lab=VSS}
C {lab_pin.sym} 280 100 0 0 {name=l915328489 lab=vbn}
C {lab_pin.sym} 320 100 0 1 {name=l936121734 lab=VSS}
T {0.95 uA unit, 2 um wide so it tracks the base over corners} 260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MW[30:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l534430642 lab=out}
C {lab_pin.sym} 320 -70 0 1 {name=l1780128176 lab=u30,u29,u28,u27,u26,u25,u24,u23,u22,u21,u20,u19,u18,u17,u16,u15,u14,u13,u12,u11,u10,u9,u8,u7,u6,u5,u4,u3,u2,u1,u0}
C {lab_pin.sym} 280 -100 0 0 {name=l28816641 lab=on30,on29,on28,on27,on26,on25,on24,on23,on22,on21,on20,on19,on18,on17,on16,on15,on14,on13,on12,on11,on10,on9,on8,on7,on6,on5,on4,on3,on2,on1,on0}
C {lab_pin.sym} 320 -100 0 1 {name=l1154520775 lab=VSS}
T {switch also cascodes the unit source} 260 -50 0 0 0.2 0.2 {}
