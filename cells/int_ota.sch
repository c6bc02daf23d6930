v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference diode, 1 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {weak inversion pair for gm, small gate area on the summing node} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=FA}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=FB}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {tail 1 uA} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} 980 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {fold source 1 uA, long for output resistance} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1300 30 0 1 {name=l19 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 250 0 1 {name=l23 sig_type=std_logic lab=FB}
C {lab_pin.sym} 20 220 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {cascode 0.5 uA} 360 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 220 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l25 sig_type=std_logic lab=FA}
C {lab_pin.sym} 300 220 0 0 {name=l26 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 340 250 0 1 {name=l27 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 340 220 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 220 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l29 sig_type=std_logic lab=FB}
C {lab_pin.sym} 620 220 0 0 {name=l30 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 660 250 0 1 {name=l31 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 660 220 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {cascode 0.5 uA} 1000 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l33 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 940 220 0 0 {name=l34 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 980 250 0 1 {name=l35 sig_type=std_logic lab=SA}
C {lab_pin.sym} 980 220 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 220 0 0 {name=M9 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 190 0 1 {name=l37 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1260 220 0 0 {name=l38 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1300 250 0 1 {name=l39 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1300 220 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {common-mode control, 0.5 uA at CMC = IB} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M10 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l41 sig_type=std_logic lab=SA}
C {lab_pin.sym} -20 440 0 0 {name=l42 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 20 470 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 440 0 0 {name=M11 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 410 0 1 {name=l45 sig_type=std_logic lab=SB}
C {lab_pin.sym} 300 440 0 0 {name=l46 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 340 470 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 440 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {quarter of M4, 0.25 uA} 680 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 440 0 0 {name=M12 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 440 0 0 {name=l50 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 660 470 0 1 {name=l51 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 660 440 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 440 0 0 {name=M13 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 410 0 1 {name=l53 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 940 440 0 0 {name=l54 sig_type=std_logic lab=IB}
C {lab_pin.sym} 980 470 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 440 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {32 times the density of M6, leaves about 0.15 V across M4} 1320 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 440 0 0 {name=M14 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 410 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 440 0 0 {name=l58 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1300 470 0 1 {name=l59 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1300 440 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M15 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l61 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -20 660 0 0 {name=l62 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 690 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 660 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {80 times the density of M8, leaves about 0.13 V across M10} 360 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 660 0 0 {name=M16 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 1 {name=l65 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 300 660 0 0 {name=l66 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 340 690 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 660 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 660 0 0 {name=M17 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 660 0 0 {name=l70 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 660 690 0 1 {name=l71 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 660 660 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {10 fF sense} 1000 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 660 0 0 {name=C1 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
C {lab_pin.sym} 960 630 0 0 {name=l73 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 960 690 0 0 {name=l74 sig_type=std_logic lab=CMC}
C {sg13g2_pr/cap_cmim.sym} 1280 660 0 0 {name=C2 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 630 0 0 {name=l75 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1280 690 0 0 {name=l76 sig_type=std_logic lab=CMC}
T {5 fF refresh, charged to VCM - IB while integrating} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=C3 model=cap_cmim w=1.77u l=1.77u m=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l77 sig_type=std_logic lab=RAP}
C {lab_pin.sym} 0 910 0 0 {name=l78 sig_type=std_logic lab=RBP}
C {sg13g2_pr/cap_cmim.sym} 320 880 0 0 {name=C4 model=cap_cmim w=1.77u l=1.77u m=1 spiceprefix=X}
C {lab_pin.sym} 320 850 0 0 {name=l79 sig_type=std_logic lab=RAN}
C {lab_pin.sym} 320 910 0 0 {name=l80 sig_type=std_logic lab=RBN}
C {cells/tgate.sym} 640 880 0 0 {name=XS1}
C {lab_pin.sym} 600 880 0 0 {name=l81 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 680 880 0 1 {name=l82 sig_type=std_logic lab=RAP}
C {lab_pin.sym} 640 850 0 1 {name=l83 sig_type=std_logic lab=PS}
C {lab_pin.sym} 640 910 0 1 {name=l84 sig_type=std_logic lab=PSB}
C {lab_pin.sym} 620 850 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 910 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {cells/tgate.sym} 1280 880 0 0 {name=XS3}
C {lab_pin.sym} 1240 880 0 0 {name=l93 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1320 880 0 1 {name=l94 sig_type=std_logic lab=RAP}
C {lab_pin.sym} 1280 850 0 1 {name=l95 sig_type=std_logic lab=PI}
C {lab_pin.sym} 1280 910 0 1 {name=l96 sig_type=std_logic lab=PIB}
C {lab_pin.sym} 1260 850 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 910 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {cells/tgate.sym} 320 1100 0 0 {name=XS5}
C {lab_pin.sym} 280 1100 0 0 {name=l105 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 360 1100 0 1 {name=l106 sig_type=std_logic lab=RAN}
C {lab_pin.sym} 320 1070 0 1 {name=l107 sig_type=std_logic lab=PS}
C {lab_pin.sym} 320 1130 0 1 {name=l108 sig_type=std_logic lab=PSB}
C {lab_pin.sym} 300 1070 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1130 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {cells/tgate.sym} 960 1100 0 0 {name=XS7}
C {lab_pin.sym} 920 1100 0 0 {name=l117 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1000 1100 0 1 {name=l118 sig_type=std_logic lab=RAN}
C {lab_pin.sym} 960 1070 0 1 {name=l119 sig_type=std_logic lab=PI}
C {lab_pin.sym} 960 1130 0 1 {name=l120 sig_type=std_logic lab=PIB}
C {lab_pin.sym} 940 1070 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 1130 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {CMC and IB sit near 0.25 V, where these pmos barely conduct. Each is as wide as its nmos, so that its gate edge balances the nmos charge rather than outweighing it.} 0 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l129 sig_type=std_logic lab=CMC}
C {lab_pin.sym} -20 1320 0 0 {name=l130 sig_type=std_logic lab=PS}
C {lab_pin.sym} 20 1350 0 1 {name=l131 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 20 1320 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l133 sig_type=std_logic lab=CMC}
C {lab_pin.sym} -20 1540 0 0 {name=l134 sig_type=std_logic lab=PSB}
C {lab_pin.sym} 20 1570 0 1 {name=l135 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 20 1540 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1320 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1290 0 1 {name=l137 sig_type=std_logic lab=IB}
C {lab_pin.sym} 300 1320 0 0 {name=l138 sig_type=std_logic lab=PI}
C {lab_pin.sym} 340 1350 0 1 {name=l139 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 340 1320 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1540 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1510 0 1 {name=l141 sig_type=std_logic lab=IB}
C {lab_pin.sym} 300 1540 0 0 {name=l142 sig_type=std_logic lab=PIB}
C {lab_pin.sym} 340 1570 0 1 {name=l143 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 340 1540 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1320 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1290 0 1 {name=l145 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 620 1320 0 0 {name=l146 sig_type=std_logic lab=PS}
C {lab_pin.sym} 660 1350 0 1 {name=l147 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 660 1320 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1540 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1510 0 1 {name=l149 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 620 1540 0 0 {name=l150 sig_type=std_logic lab=PSB}
C {lab_pin.sym} 660 1570 0 1 {name=l151 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 660 1540 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1320 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1290 0 1 {name=l153 sig_type=std_logic lab=IB}
C {lab_pin.sym} 940 1320 0 0 {name=l154 sig_type=std_logic lab=PI}
C {lab_pin.sym} 980 1350 0 1 {name=l155 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 980 1320 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1540 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1510 0 1 {name=l157 sig_type=std_logic lab=IB}
C {lab_pin.sym} 940 1540 0 0 {name=l158 sig_type=std_logic lab=PIB}
C {lab_pin.sym} 980 1570 0 1 {name=l159 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 980 1540 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {ipin.sym} 1800 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} 1800 -380 0 0 {name=p2 lab=INN}
C {opin.sym} 1800 -360 0 0 {name=p3 lab=OUTP}
C {opin.sym} 1800 -340 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 1800 -320 0 0 {name=p5 lab=VCM}
C {iopin.sym} 1800 -300 0 0 {name=p6 lab=IB}
C {ipin.sym} 1800 -280 0 0 {name=p7 lab=PS}
C {ipin.sym} 1800 -260 0 0 {name=p8 lab=PSB}
C {ipin.sym} 1800 -240 0 0 {name=p9 lab=PI}
C {ipin.sym} 1800 -220 0 0 {name=p10 lab=PIB}
C {iopin.sym} 1800 -200 0 0 {name=p11 lab=VDD}
C {iopin.sym} 1800 -180 0 0 {name=p12 lab=VSS}
