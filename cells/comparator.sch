v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail, fires on the rising CK edge} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input pair, offset is shaped by the loop} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=XN}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=XP}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {cross-coupled latch} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 980 30 0 1 {name=l15 sig_type=std_logic lab=XN}
C {lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1300 30 0 1 {name=l19 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l22 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 250 0 1 {name=l23 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 220 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 220 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 220 0 0 {name=l26 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 340 250 0 1 {name=l27 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 340 220 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {reset high while CK is low} 680 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 220 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 220 0 0 {name=l30 sig_type=std_logic lab=CK}
C {lab_pin.sym} 660 250 0 1 {name=l31 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 660 220 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 220 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 220 0 0 {name=l34 sig_type=std_logic lab=CK}
C {lab_pin.sym} 980 250 0 1 {name=l35 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 980 220 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 220 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 190 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 220 0 0 {name=l38 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1300 250 0 1 {name=l39 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1300 220 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l42 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 470 0 1 {name=l43 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 440 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {ipin.sym} 1800 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} 1800 -380 0 0 {name=p2 lab=INN}
C {ipin.sym} 1800 -360 0 0 {name=p3 lab=CK}
C {opin.sym} 1800 -340 0 0 {name=p4 lab=OUTP}
C {opin.sym} 1800 -320 0 0 {name=p5 lab=OUTN}
C {iopin.sym} 1800 -300 0 0 {name=p6 lab=VDD}
C {iopin.sym} 1800 -280 0 0 {name=p7 lab=VSS}
