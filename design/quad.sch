v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad.sch   NMOS Gilbert switching quad} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -500 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -400 -480 0 0 {name=p_xp lab=xp}
C {iopin.sym} -400 -460 0 0 {name=p_xn lab=xn}
C {ipin.sym} -400 -440 0 0 {name=p_lo_p lab=lo_p}
C {ipin.sym} -400 -420 0 0 {name=p_lo_n lab=lo_n}
C {iopin.sym} -400 -400 0 0 {name=p_out_p lab=out_p}
C {iopin.sym} -400 -380 0 0 {name=p_out_n lab=out_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1994017880 lab=out_p}
C {lab_pin.sym} 20 30 0 1 {name=l284210875 lab=xp}
C {lab_pin.sym} -20 0 0 0 {name=l3169019407 lab=lo_p}
C {lab_pin.sym} 20 0 0 1 {name=l2829611898 lab=VSS}
T {32/0.3 um, offset from the LO edges against fold-node load} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.3u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l289812599 lab=out_n}
C {lab_pin.sym} 220 30 0 1 {name=l61471509 lab=xp}
C {lab_pin.sym} 180 0 0 0 {name=l1592830046 lab=lo_n}
C {lab_pin.sym} 220 0 0 1 {name=l33399119 lab=VSS}
T {quad device} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.3u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l1479310590 lab=out_p}
C {lab_pin.sym} 420 30 0 1 {name=l1454525721 lab=xn}
C {lab_pin.sym} 380 0 0 0 {name=l921913930 lab=lo_n}
C {lab_pin.sym} 420 0 0 1 {name=l218629589 lab=VSS}
T {quad device} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.3u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l1797832175 lab=out_n}
C {lab_pin.sym} 620 30 0 1 {name=l1440321422 lab=xn}
C {lab_pin.sym} 580 0 0 0 {name=l2593619099 lab=lo_p}
C {lab_pin.sym} 620 0 0 1 {name=l157406080 lab=VSS}
T {quad device} 560 50 0 0 0.2 0.2 {}
