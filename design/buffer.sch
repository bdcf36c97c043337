v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer.sch   NMOS source followers to the IF port} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -500 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -480 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -400 -460 0 0 {name=p_vbn lab=vbn}
C {iopin.sym} -400 -440 0 0 {name=p_out_p lab=out_p}
C {iopin.sym} -400 -420 0 0 {name=p_out_n lab=out_n}
C {iopin.sym} -400 -400 0 0 {name=p_if_p lab=if_p}
C {iopin.sym} -400 -380 0 0 {name=p_if_n lab=if_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MFP l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l272515984 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l504012916 lab=if_p}
C {lab_pin.sym} -20 0 0 0 {name=l3175316947 lab=out_p}
C {lab_pin.sym} 20 0 0 1 {name=l1881128543 lab=VSS}
T {20 um2 for 0.6 mV offset sigma} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MFN l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1391931877 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l2399117531 lab=if_n}
C {lab_pin.sym} 180 0 0 0 {name=l2311018134 lab=out_n}
C {lab_pin.sym} 220 0 0 1 {name=l1976120511 lab=VSS}
T {matched follower} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MSP l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l2291431802 lab=if_p}
C {lab_pin.sym} 20 230 0 1 {name=l291399788 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l1793730057 lab=vbn}
C {lab_pin.sym} 20 200 0 1 {name=l1016615221 lab=VSS}
T {40 uA sink} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MSN l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l2337918053 lab=if_n}
C {lab_pin.sym} 220 230 0 1 {name=l90448257 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l789610327 lab=vbn}
C {lab_pin.sym} 220 200 0 1 {name=l144114708 lab=VSS}
T {40 uA sink} 160 250 0 0 0.2 0.2 {}
