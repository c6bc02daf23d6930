v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {element half; about 10 pA forward current at the level shift's density} 60 -10 0 0 0.2 0.2 {}
T {matched to M1} 60 150 0 0 0.2 0.2 {}
T {thick oxide follower, own well; no tunnelling into the midpoint} 60 310 0 0 0.2 0.2 {}
T {matches M3 at equal current, so T copies the midpoint} 60 470 0 0 0.2 0.2 {}
T {level shift at the element density} 60 630 0 0 0.2 0.2 {}
T {2 nA, twice the chain current} 60 790 0 0 0.2 0.2 {}
T {1 nA chain current} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=5u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=M}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=M}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M2 l=5u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=M}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=M}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=M}
C {lab_pin.sym} 20 290 0 1 {name=l11 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l13 sig_type=std_logic lab=T}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M5 l=5u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l17 sig_type=std_logic lab=G}
C {lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 610 0 1 {name=l19 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=T}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M6 l=10u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l21 sig_type=std_logic lab=S}
C {lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=PR_BIASP}
C {lab_pin.sym} 20 770 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=M7 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l25 sig_type=std_logic lab=G}
C {lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=PR_BIASN}
C {lab_pin.sym} 20 990 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=B}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=PR_BIASP}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=PR_BIASN}
