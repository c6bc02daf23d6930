v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum length for low charge; 72 kOhm worst case at slow, so 12.5 fF settles in 1 ns} 60 60 0 0 0.2 0.2 {}
T {twice the nmos width to balance mobility near mid-rail} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 130 0 1 {name=l2 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 100 0 0 {name=l3 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -70 0 1 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 -100 0 0 {name=l7 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {iopin.sym} 300 -200 0 0 {name=p1 lab=A}
C {iopin.sym} 300 -180 0 0 {name=p2 lab=B}
C {ipin.sym} 300 -160 0 0 {name=p3 lab=EN}
C {ipin.sym} 300 -140 0 0 {name=p4 lab=ENB}
C {iopin.sym} 300 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} 300 -100 0 0 {name=p6 lab=VSS}
