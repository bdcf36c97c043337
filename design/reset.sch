v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reset.sch   PMOS reset of the integrating loads} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -500 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -480 0 0 {name=p_out_p lab=out_p}
C {iopin.sym} -400 -460 0 0 {name=p_out_n lab=out_n}
C {ipin.sym} -400 -440 0 0 {name=p_rst_g lab=rst_g}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l64829111 lab=out_p}
C {lab_pin.sym} 20 -30 0 1 {name=l3183242 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3002620715 lab=rst_g}
C {lab_pin.sym} 20 0 0 1 {name=l1565028568 lab=VDD}
T {about 55 ohm, so the quad current in reset leaves the load 3 mV under VDD} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MN l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l2483216818 lab=out_n}
C {lab_pin.sym} 220 -30 0 1 {name=l2307212343 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l830921361 lab=rst_g}
C {lab_pin.sym} 220 0 0 1 {name=l242236232 lab=VDD}
T {matched to MP} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MX l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l386425927 lab=out_n}
C {lab_pin.sym} 420 -30 0 1 {name=l329214320 lab=out_p}
C {lab_pin.sym} 380 0 0 0 {name=l1938126024 lab=rst_g}
C {lab_pin.sym} 420 0 0 1 {name=l487414825 lab=VDD}
T {equalises the two loads} 360 50 0 0 0.2 0.2 {}
