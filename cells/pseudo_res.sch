v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {element halves, sources and well on the midpoint M
10 pA forward current at code 8
0.3 um fingers like M5, so the element
tracks its replica over process} -160 -190 0 0 0.2 0.2 {}
T {holds M at LS while SETTLE is high,
so M does not float up with S during the ramp
minimum hv device, little charge into M at release} 40 -215 0 0 0.2 0.2 {}
T {2 nA from the dac mirror} 600 -245 0 0 0.2 0.2 {}
T {thick oxide follower of M,
no tunnelling into the midpoint} 600 -95 0 0 0.2 0.2 {}
T {three times M3, so the replica runs at
three times the element density and
stays saturated at fast} 1120 -125 0 0 0.2 0.2 {}
T {replica diode, 13 element fingers} 1120 -15 0 0 0.2 0.2 {}
T {1 nA sink, four 4 um by 2 um units in series,
so its mismatch is a quarter of one 1 um unit
and it still copies the 2 um pr_biasn diode} 1120 175 0 0 0.2 0.2 {}
N -20 -30 -20 -70 {lab=M}
N -20 -70 180 -70 {lab=M}
N 180 -70 180 -30 {lab=M}
N 180 -70 440 -70 {lab=M}
N -20 0 -80 0 {lab=M}
N 180 0 240 0 {lab=M}
N 20 0 140 0 {lab=G}
N 80 0 80 120 {lab=G}
N 80 120 1000 120 {lab=G}
N -20 30 -20 60 {lab=A}
N -20 60 -140 60 {lab=A}
N 180 30 180 60 {lab=B}
N 180 60 300 60 {lab=B}
N 380 -300 480 -300 {lab=VDD}
N 480 -300 480 -260 {lab=VDD}
N 480 -230 540 -230 {lab=VDD}
N 380 -230 440 -230 {lab=PR_BIASP}
N 480 -200 480 -100 {lab=S}
N 480 -70 540 -70 {lab=S}
N 480 -160 1000 -160 {lab=S}
N 1000 -160 1000 -140 {lab=S}
N 1000 -110 1060 -110 {lab=S}
N 960 -110 960 -50 {lab=T}
N 960 -50 1000 -50 {lab=T}
N 1000 -80 1000 -20 {lab=T}
N 1000 10 1060 10 {lab=T}
N 960 10 960 80 {lab=G}
N 960 80 1000 80 {lab=G}
N 1000 40 1000 160 {lab=G}
N 880 190 960 190 {lab=PR_BIASN}
N 1000 190 1060 190 {lab=VSS}
N 1000 220 1000 240 {lab=N7A}
N 1000 300 1000 320 {lab=N7B}
N 1000 380 1000 400 {lab=N7C}
N 1000 460 1000 520 {lab=VSS}
N 940 270 960 270 {lab=PR_BIASN}
N 940 350 960 350 {lab=PR_BIASN}
N 940 430 960 430 {lab=PR_BIASN}
N 1000 270 1060 270 {lab=VSS}
N 1000 350 1060 350 {lab=VSS}
N 1000 430 1060 430 {lab=VSS}
N 480 -40 480 520 {lab=VSS}
N 380 520 1000 520 {lab=VSS}
N 280 -100 280 -70 {lab=M}
N 280 -160 280 -190 {lab=LS}
N 180 -130 240 -130 {lab=SETTLE}
N 280 -130 340 -130 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 1 {name=M1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=M2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=M}
C {lab_pin.sym} 240 0 0 1 {name=l2 sig_type=std_logic lab=M}
C {lab_pin.sym} 80 60 0 1 {name=l3 sig_type=std_logic lab=G}
C {lab_pin.sym} 300 -70 0 1 {name=l9 sig_type=std_logic lab=M}
C {lab_pin.sym} 700 -160 0 1 {name=l10 sig_type=std_logic lab=S}
C {lab_pin.sym} 1000 -35 0 1 {name=l11 sig_type=std_logic lab=T}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -230 0 0 {name=M6 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -230 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -70 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -70 0 1 {name=l5 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -110 0 0 {name=M4 l=1u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -110 0 1 {name=l6 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 10 0 0 {name=M5 l=2u w=3.9u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 10 0 1 {name=l7 sig_type=std_logic lab=T}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 190 0 0 {name=M7A l=2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 270 0 0 {name=M7B l=2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 270 0 0 {name=l20 sig_type=std_logic lab=PR_BIASN}
C {lab_pin.sym} 1060 270 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 350 0 0 {name=M7C l=2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 350 0 0 {name=l21 sig_type=std_logic lab=PR_BIASN}
C {lab_pin.sym} 1060 350 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 430 0 0 {name=M7D l=2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 430 0 0 {name=l22 sig_type=std_logic lab=PR_BIASN}
C {lab_pin.sym} 1060 430 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -130 0 0 {name=M8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {iopin.sym} -140 60 0 1 {name=p1 lab=A}
C {iopin.sym} 300 60 0 0 {name=p2 lab=B}
C {iopin.sym} 280 -190 3 0 {name=p7 lab=LS}
C {iopin.sym} 380 -300 0 1 {name=p3 lab=VDD}
C {iopin.sym} 380 520 0 1 {name=p4 lab=VSS}
C {ipin.sym} 380 -230 0 0 {name=p5 lab=PR_BIASP}
C {ipin.sym} 880 190 0 0 {name=p6 lab=PR_BIASN}
C {ipin.sym} 180 -130 0 0 {name=p8 lab=SETTLE}
