v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ib_hp diode,
20 units of 5 nA} 150 180 0 0 0.2 0.2 {}
T {offset of 12 units} 550 185 0 0 0.2 0.2 {}
T {always on, matches
the trim switches' drop} 550 -35 0 0 0.2 0.2 {}
T {dac bit 0, 1 unit} 950 185 0 0 0.2 0.2 {}
T {dac bit 1, 2 units} 1350 185 0 0 0.2 0.2 {}
T {dac bit 2, 4 units} 1750 185 0 0 0.2 0.2 {}
T {dac bit 3, 8 units} 2150 185 0 0 0.2 0.2 {}
T {static trim switches, thick oxide:
thin ones leak nA when off at fast} 780 -205 0 0 0.2 0.2 {}
T {en switch} 2550 -185 0 0 0.2 0.2 {}
T {pr_biasp diode, 100 fingers like
the 2 nA element sources, short
so it settles within 30 us} 2550 -375 0 0 0.2 0.2 {}
T {pulls pr_biasp to vdd,
so the mirrors are off
when en is low} 3000 -375 0 0 0.2 0.2 {}
T {full dac current into
the pr_biasn diode} 3400 -375 0 0 0.2 0.2 {}
T {pr_biasn diode, 100 fingers like
the 1 nA element sinks
no capacitor on it} 3400 165 0 0 0.2 0.2 {}
N -100 100 20 100 {lab=IB_HP}
N 20 100 20 170 {lab=IB_HP}
N -20 200 -20 140 {lab=IB_HP}
N -20 140 20 140 {lab=IB_HP}
N 20 230 20 300 {lab=VSS}
N 20 200 80 200 {lab=VSS}
N -20 200 -20 270 {lab=IB_HP}
N -20 270 1980 270 {lab=IB_HP}
N 380 200 380 270 {lab=IB_HP}
N 420 230 420 300 {lab=VSS}
N 420 200 480 200 {lab=VSS}
N 420 10 420 170 {lab=D12}
N 340 -20 380 -20 {lab=VDD}
N 420 -20 480 -20 {lab=VSS}
N 420 -120 420 -50 {lab=DAC}
N 780 200 780 270 {lab=IB_HP}
N 820 230 820 300 {lab=VSS}
N 820 200 880 200 {lab=VSS}
N 820 10 820 170 {lab=D0}
N 740 -20 780 -20 {lab=TRIM0}
N 820 -20 880 -20 {lab=VSS}
N 820 -120 820 -50 {lab=DAC}
N 1180 200 1180 270 {lab=IB_HP}
N 1220 230 1220 300 {lab=VSS}
N 1220 200 1280 200 {lab=VSS}
N 1220 10 1220 170 {lab=D1}
N 1140 -20 1180 -20 {lab=TRIM1}
N 1220 -20 1280 -20 {lab=VSS}
N 1220 -120 1220 -50 {lab=DAC}
N 1580 200 1580 270 {lab=IB_HP}
N 1620 230 1620 300 {lab=VSS}
N 1620 200 1680 200 {lab=VSS}
N 1620 10 1620 170 {lab=D2}
N 1540 -20 1580 -20 {lab=TRIM2}
N 1620 -20 1680 -20 {lab=VSS}
N 1620 -120 1620 -50 {lab=DAC}
N 1980 200 1980 270 {lab=IB_HP}
N 2020 230 2020 300 {lab=VSS}
N 2020 200 2080 200 {lab=VSS}
N 2020 10 2020 170 {lab=D3}
N 1940 -20 1980 -20 {lab=TRIM3}
N 2020 -20 2080 -20 {lab=VSS}
N 2020 -120 2020 -50 {lab=DAC}
N 420 -120 2420 -120 {lab=DAC}
N 2420 -140 2420 -120 {lab=DAC}
N 2300 -170 2380 -170 {lab=EN}
N 2420 -170 2480 -170 {lab=VSS}
N 2420 -420 2420 -380 {lab=VDD}
N 2420 -320 2420 -200 {lab=PR_BIASP}
N 2380 -350 2380 -290 {lab=PR_BIASP}
N 2380 -290 2420 -290 {lab=PR_BIASP}
N 2420 -350 2480 -350 {lab=VDD}
N 2870 -420 2870 -380 {lab=VDD}
N 2870 -320 2870 -250 {lab=PR_BIASP}
N 2770 -350 2830 -350 {lab=EN}
N 2870 -350 2930 -350 {lab=VDD}
N 2420 -250 3170 -250 {lab=PR_BIASP}
N 3170 -250 3170 -350 {lab=PR_BIASP}
N 3170 -350 3230 -350 {lab=PR_BIASP}
N 3090 -250 3090 -200 {lab=PR_BIASP}
N 3270 -420 3270 -380 {lab=VDD}
N 3270 -350 3330 -350 {lab=VDD}
N 3270 -320 3270 170 {lab=PR_BIASN}
N 3230 200 3230 140 {lab=PR_BIASN}
N 3230 140 3270 140 {lab=PR_BIASN}
N 3270 230 3270 300 {lab=VSS}
N 3270 200 3330 200 {lab=VSS}
N 3270 0 3350 0 {lab=PR_BIASN}
N -100 -420 3270 -420 {lab=VDD}
N -100 300 3270 300 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M1 l=10u w=20u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M2 l=10u w=12u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 200 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -20 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l3 sig_type=std_logic lab=D12}
C {lab_pin.sym} 340 -20 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -20 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M3 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -20 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l7 sig_type=std_logic lab=D0}
C {lab_pin.sym} 880 -20 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M4 l=10u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -20 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l10 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1280 -20 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=M5 l=10u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -20 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 90 0 1 {name=l13 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1680 -20 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=M6 l=10u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 200 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -20 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 90 0 1 {name=l16 sig_type=std_logic lab=D3}
C {lab_pin.sym} 2080 -20 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 -120 0 1 {name=l18 sig_type=std_logic lab=DAC}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -170 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 -170 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -350 0 0 {name=M13 l=2u w=100u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -350 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 -350 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 -350 0 0 {name=l21 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2930 -350 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -350 0 0 {name=M15 l=2u w=100u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3330 -350 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 200 0 0 {name=M16 l=2u w=100u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3330 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {iopin.sym} -100 -420 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -100 100 0 0 {name=p3 lab=IB_HP}
C {ipin.sym} 2300 -170 0 0 {name=p4 lab=EN}
C {ipin.sym} 740 -20 0 0 {name=p6 lab=TRIM0}
C {ipin.sym} 1140 -20 0 0 {name=p7 lab=TRIM1}
C {ipin.sym} 1540 -20 0 0 {name=p8 lab=TRIM2}
C {ipin.sym} 1940 -20 0 0 {name=p9 lab=TRIM3}
C {opin.sym} 3090 -200 0 0 {name=p10 lab=PR_BIASP}
C {opin.sym} 3350 0 0 0 {name=p11 lab=PR_BIASN}
