v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {drives one nand input of the p2 side} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 0 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 30 0 1 {name=l8 sig_type=std_logic lab=clkb}
T {twice the nmos for equal edges} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1A l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=P1B}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 20 300 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 330 0 1 {name=l12 sig_type=std_logic lab=upper1}
T {wide, so the long device alone sets the delay} 540 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l13 sig_type=std_logic lab=upper1}
C {lab_pin.sym} 280 300 0 0 {name=l14 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 300 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 330 0 1 {name=l16 sig_type=std_logic lab=lower1}
T {wide, so the long device alone sets the delay} 240 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN1C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l17 sig_type=std_logic lab=lower1}
C {lab_pin.sym} 580 300 0 0 {name=l18 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 620 300 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 330 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {long, so P1 rises 2 ns after P2D falls at fast} -60 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MP1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 300 0 0 {name=l22 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 920 300 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 330 0 1 {name=l24 sig_type=std_logic lab=P1B}
T {drives P1B up sharply, the edge that opens the switches} 840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l26 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 300 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 330 0 1 {name=l28 sig_type=std_logic lab=P1B}
T {small, only holds P1B while EN is low} 1140 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MP1C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 300 0 0 {name=l30 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1520 300 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 330 0 1 {name=l32 sig_type=std_logic lab=P1B}
T {small, CLK is already low when it turns on} 1440 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l33 sig_type=std_logic lab=P1}
C {lab_pin.sym} -20 500 0 0 {name=l34 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 20 500 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 530 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {drives 10 switch gates and 10 fF in about 0.2 ns} -60 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 500 0 0 {name=l38 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 320 500 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 530 0 1 {name=l40 sig_type=std_logic lab=P1}
T {twice the nmos for equal edges} 240 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MN3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l41 sig_type=std_logic lab=late1}
C {lab_pin.sym} 580 500 0 0 {name=l42 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 620 500 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 530 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {long against CL1, so P1D falls 1 ns after P1 at fast} 540 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 500 0 0 {name=l46 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 920 500 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 530 0 1 {name=l48 sig_type=std_logic lab=late1}
T {short, so P1D rises right after P1} 840 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l49 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 1180 500 0 0 {name=l50 sig_type=std_logic lab=late1}
C {lab_pin.sym} 1220 500 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 530 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {drives 10 switch gates, 10 fF and the other nand} 1140 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 500 0 0 {name=l54 sig_type=std_logic lab=late1}
C {lab_pin.sym} 1520 500 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 530 0 1 {name=l56 sig_type=std_logic lab=P1DB}
T {twice the nmos for equal edges} 1440 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l57 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 1780 500 0 0 {name=l58 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 1820 500 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 530 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {drives 10 switch gates and 10 fF in about 0.3 ns} 1740 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 500 0 0 {name=l62 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 2120 500 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 530 0 1 {name=l64 sig_type=std_logic lab=P1D}
T {twice the nmos for equal edges} 2040 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN6A l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l65 sig_type=std_logic lab=P2B}
C {lab_pin.sym} -20 800 0 0 {name=l66 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 20 800 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 830 0 1 {name=l68 sig_type=std_logic lab=upper2}
T {wide, so the long device alone sets the delay} 540 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MN6B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l69 sig_type=std_logic lab=upper2}
C {lab_pin.sym} 280 800 0 0 {name=l70 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 800 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 830 0 1 {name=l72 sig_type=std_logic lab=lower2}
T {wide, so the long device alone sets the delay} 240 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MN6C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l73 sig_type=std_logic lab=lower2}
C {lab_pin.sym} 580 800 0 0 {name=l74 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 800 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 830 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {long, so P2 rises 2 ns after P1D falls at fast} -60 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MP6A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 800 0 0 {name=l78 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 920 800 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 830 0 1 {name=l80 sig_type=std_logic lab=P2B}
T {drives P2B up sharply, the edge that opens the switches} 840 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MP6B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 800 0 0 {name=l82 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 800 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 830 0 1 {name=l84 sig_type=std_logic lab=P2B}
T {small, only holds P2B while EN is low} 1140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MP6C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 800 0 0 {name=l86 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 1520 800 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 830 0 1 {name=l88 sig_type=std_logic lab=P2B}
T {small, CLK is already high when it turns on} 1440 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l89 sig_type=std_logic lab=P2}
C {lab_pin.sym} -20 1000 0 0 {name=l90 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 20 1000 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1030 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {drives 10 switch gates and 10 fF in about 0.2 ns} -60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1000 0 0 {name=l94 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 320 1000 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1030 0 1 {name=l96 sig_type=std_logic lab=P2}
T {twice the nmos for equal edges} 240 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MN8 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l97 sig_type=std_logic lab=late2}
C {lab_pin.sym} 580 1000 0 0 {name=l98 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 620 1000 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1030 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {long against CL2, so P2D falls 1 ns after P2 at fast} 540 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MP8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 1000 0 0 {name=l102 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 920 1000 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1030 0 1 {name=l104 sig_type=std_logic lab=late2}
T {short, so P2D rises right after P2} 840 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l105 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1180 1000 0 0 {name=l106 sig_type=std_logic lab=late2}
C {lab_pin.sym} 1220 1000 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1030 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {drives 10 switch gates, 10 fF and the other nand} 1140 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1000 0 0 {name=l110 sig_type=std_logic lab=late2}
C {lab_pin.sym} 1520 1000 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1030 0 1 {name=l112 sig_type=std_logic lab=P2DB}
T {twice the nmos for equal edges} 1440 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l113 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1780 1000 0 0 {name=l114 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1820 1000 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1030 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {drives 10 switch gates and 10 fF in about 0.3 ns} 1740 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 1000 0 0 {name=l118 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 2120 1000 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1030 0 1 {name=l120 sig_type=std_logic lab=P2D}
T {twice the nmos for equal edges} 2040 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 560 0 0 {name=CL1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 750 530 0 0 {name=l121 sig_type=std_logic lab=late1}
C {lab_pin.sym} 750 590 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {holds late1 near VDD when P1B couples through MN3} 690 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 1060 0 0 {name=CL2 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 750 1030 0 0 {name=l123 sig_type=std_logic lab=late2}
C {lab_pin.sym} 750 1090 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {holds late2 near VDD when P2B couples through MN8} 690 1110 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=CLK}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=EN}
C {opin.sym} -300 -220 0 0 {name=p5 lab=P1}
C {opin.sym} -300 -200 0 0 {name=p6 lab=P1B}
C {opin.sym} -300 -180 0 0 {name=p7 lab=P1D}
C {opin.sym} -300 -160 0 0 {name=p8 lab=P1DB}
C {opin.sym} -300 -140 0 0 {name=p9 lab=P2}
C {opin.sym} -300 -120 0 0 {name=p10 lab=P2B}
C {opin.sym} -300 -100 0 0 {name=p11 lab=P2D}
C {opin.sym} -300 -80 0 0 {name=p12 lab=P2DB}
