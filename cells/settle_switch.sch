v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nmos alone, both sides at the x level (0.3 to 0.45 V); a pmos gate at vdd would tunnel 0.4 pA into x} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=SETTLE}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=VSS}
