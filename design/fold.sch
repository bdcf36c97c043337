v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fold.sch   fold sinks with series off-switches} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -500 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -400 -480 0 0 {name=p_xp lab=xp}
C {iopin.sym} -400 -460 0 0 {name=p_xn lab=xn}
C {iopin.sym} -400 -440 0 0 {name=p_feed lab=feed}
C {iopin.sym} -400 -420 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -400 -400 0 0 {name=p_hold_n lab=hold_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MWD l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l123225313 lab=feed}
C {lab_pin.sym} 20 30 0 1 {name=l276021063 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l1760924069 lab=feed}
C {lab_pin.sym} 20 0 0 1 {name=l2240031411 lab=VSS}
T {diode for the windowed feed, up to 150 uA} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MWP l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l47244196 lab=sp}
C {lab_pin.sym} 220 130 0 1 {name=l327214715 lab=VSS}
C {lab_pin.sym} 180 100 0 0 {name=l1088124685 lab=feed}
C {lab_pin.sym} 220 100 0 1 {name=l1547013332 lab=VSS}
T {half the feed, 20 um for saturation at 1.05 V and -20 C} 160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MWN l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l247431846 lab=sn}
C {lab_pin.sym} 420 130 0 1 {name=l584518439 lab=VSS}
C {lab_pin.sym} 380 100 0 0 {name=l212931577 lab=feed}
C {lab_pin.sym} 420 100 0 1 {name=l7325848 lab=VSS}
T {windowed part, other side} 360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MQP l=2u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l1075621495 lab=sp}
C {lab_pin.sym} 620 130 0 1 {name=l318727613 lab=VSS}
C {lab_pin.sym} 580 100 0 0 {name=l125765914 lab=vbn}
C {lab_pin.sym} 620 100 0 1 {name=l1534614896 lab=VSS}
T {fixed sink, four 9 um fingers carry 41 to 46 uA from the 10 uA ibias} 560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MQN l=2u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l1289112662 lab=sn}
C {lab_pin.sym} 820 130 0 1 {name=l576619095 lab=VSS}
C {lab_pin.sym} 780 100 0 0 {name=l152367385 lab=vbn}
C {lab_pin.sym} 820 100 0 1 {name=l572411264 lab=VSS}
T {fixed sink, other side} 760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=MCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l87991874 lab=xp}
C {lab_pin.sym} 220 -120 0 1 {name=l3234428625 lab=sp}
C {lab_pin.sym} 180 -150 0 0 {name=l367230664 lab=hold_n}
C {lab_pin.sym} 220 -150 0 1 {name=l5712425 lab=VSS}
T {series switch, in triode over the window; 2/0.13 um passes little sink drain capacitance to xp at 2.5 GHz} 160 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MCN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l415418166 lab=xn}
C {lab_pin.sym} 420 -120 0 1 {name=l16880370 lab=sn}
C {lab_pin.sym} 380 -150 0 0 {name=l164347556 lab=hold_n}
C {lab_pin.sym} 420 -150 0 1 {name=l2504229048 lab=VSS}
T {series switch, other side} 360 -100 0 0 0.2 0.2 {}
