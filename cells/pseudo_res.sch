v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {element halves, sources and well on the midpoint M; 10 pA forward current at code 8} -60 80 0 0 0.15 0.15 {}
T {0.3 um fingers like M5, so the element tracks its replica over process} -60 100 0 0 0.15 0.15 {}
T {2 nA from the dac mirror} 540 -220 0 0 0.15 0.15 {}
T {thick oxide follower of M, no tunnelling into the midpoint} 300 -60 0 0 0.15 0.15 {}
T {matches M3, so T copies M} 640 -110 0 0 0.15 0.15 {}
T {replica diode, 100 element fingers; short L keeps G within 30 us} 640 -10 0 0 0.15 0.15 {}
T {1 nA sink, 1/100 of the pr_biasn diode} 640 110 0 0 0.15 0.15 {}
N 20 -30 20 -60 {lab=M}
N 20 -60 220 -60 {lab=M}
N 220 -60 220 -30 {lab=M}
N 300 -260 700 -260 {lab=VDD}
N 300 200 700 200 {lab=VSS}
N 500 -260 500 -230 {lab=VDD}
N 500 -170 500 -150 {lab=S}
N 500 -150 500 -130 {lab=S}
N 500 -150 620 -150 {lab=S}
N 620 -150 620 -130 {lab=S}
N 500 -70 500 200 {lab=VSS}
N 620 -70 620 -50 {lab=T}
N 620 -50 620 -30 {lab=T}
N 580 -100 580 -50 {lab=T}
N 580 -50 620 -50 {lab=T}
N 620 30 620 50 {lab=G}
N 620 50 620 70 {lab=G}
N 580 0 580 50 {lab=G}
N 580 50 620 50 {lab=G}
N 620 130 620 200 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=M}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l4 sig_type=std_logic lab=G}
C {lab_pin.sym} 220 0 0 1 {name=l5 sig_type=std_logic lab=M}
C {lab_pin.sym} 220 30 0 1 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 120 -60 0 1 {name=l7 sig_type=std_logic lab=M}
C {lab_pin.sym} 300 -260 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 200 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -200 0 0 {name=M6 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -200 0 0 {name=l10 sig_type=std_logic lab=PR_BIASP}
C {lab_pin.sym} 500 -200 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -150 0 0 {name=l12 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -100 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -100 0 0 {name=l13 sig_type=std_logic lab=M}
C {lab_pin.sym} 500 -100 0 1 {name=l14 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -100 0 1 {name=l15 sig_type=std_logic lab=S}
C {lab_pin.sym} 620 -50 0 1 {name=l16 sig_type=std_logic lab=T}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M5 l=2u w=30u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 1 {name=l17 sig_type=std_logic lab=T}
C {lab_pin.sym} 620 50 0 1 {name=l18 sig_type=std_logic lab=G}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l19 sig_type=std_logic lab=PR_BIASN}
C {lab_pin.sym} 620 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=B}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=PR_BIASP}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=PR_BIASN}
