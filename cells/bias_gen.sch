v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MD l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {ten units take the 1 uA of IBIAS} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {below the diode, so its drop does not shift the mirrors} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {pulls the mirror gates up while EN is low, so no current flows} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MLNA l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=IB_LNA}
C {lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 170 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {one unit is 1 um by 2 um at 0.1 uA, moderate inversion for matching} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MHP l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l25 sig_type=std_logic lab=IB_HP}
C {lab_pin.sym} 280 200 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 170 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MINT1 l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l29 sig_type=std_logic lab=IB_INT1}
C {lab_pin.sym} 580 200 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 170 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MINT2 l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l33 sig_type=std_logic lab=IB_INT2}
C {lab_pin.sym} 880 200 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 170 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 200 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -560 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -300 -540 0 0 {name=p4 lab=EN}
C {opin.sym} -300 -500 0 0 {name=p6 lab=IB_LNA}
C {opin.sym} -300 -480 0 0 {name=p7 lab=IB_HP}
C {opin.sym} -300 -460 0 0 {name=p8 lab=IB_INT1}
C {opin.sym} -300 -440 0 0 {name=p9 lab=IB_INT2}
