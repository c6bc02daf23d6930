v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ib_hp diode, 20 units of 5 nA} 60 -10 0 0 0.2 0.2 {}
T {offset of 12 units} 60 150 0 0 0.2 0.2 {}
T {always on, matches the trim switches' drop} 60 950 0 0 0.2 0.2 {}
T {static trim switches} 460 310 0 0 0.2 0.2 {}
T {en switch} 460 470 0 0 0.2 0.2 {}
T {pr_biasp diode, 100 fingers like the 2 nA element sources; short so it settles within 30 us} 460 630 0 0 0.2 0.2 {}
T {off when en is low} 460 790 0 0 0.2 0.2 {}
T {full dac current into the pr_biasn diode} 460 950 0 0 0.2 0.2 {}
T {pr_biasn diode, 100 fingers like the 1 nA element sinks; no capacitor on it} 460 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=10u w=20u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IB_HP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB_HP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=M2 l=10u w=12u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=D12}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=IB_HP}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=M3 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=D0}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=IB_HP}
C {lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=M4 l=10u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=IB_HP}
C {lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=M5 l=10u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l17 sig_type=std_logic lab=D2}
C {lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=IB_HP}
C {lab_pin.sym} 20 670 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M6 l=10u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l21 sig_type=std_logic lab=D3}
C {lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=IB_HP}
C {lab_pin.sym} 20 830 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l25 sig_type=std_logic lab=DAC}
C {lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 990 0 1 {name=l27 sig_type=std_logic lab=D12}
C {lab_pin.sym} 20 960 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l29 sig_type=std_logic lab=DAC}
C {lab_pin.sym} -20 1120 0 0 {name=l30 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 20 1150 0 1 {name=l31 sig_type=std_logic lab=D0}
C {lab_pin.sym} 20 1120 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l33 sig_type=std_logic lab=DAC}
C {lab_pin.sym} 380 0 0 0 {name=l34 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 420 30 0 1 {name=l35 sig_type=std_logic lab=D1}
C {lab_pin.sym} 420 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l37 sig_type=std_logic lab=DAC}
C {lab_pin.sym} 380 160 0 0 {name=l38 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 420 190 0 1 {name=l39 sig_type=std_logic lab=D2}
C {lab_pin.sym} 420 160 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l41 sig_type=std_logic lab=DAC}
C {lab_pin.sym} 380 320 0 0 {name=l42 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 420 350 0 1 {name=l43 sig_type=std_logic lab=D3}
C {lab_pin.sym} 420 320 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l45 sig_type=std_logic lab=PR_BIASP}
C {lab_pin.sym} 380 480 0 0 {name=l46 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 510 0 1 {name=l47 sig_type=std_logic lab=DAC}
C {lab_pin.sym} 420 480 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 640 0 0 {name=M13 l=2u w=100u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l49 sig_type=std_logic lab=PR_BIASP}
C {lab_pin.sym} 380 640 0 0 {name=l50 sig_type=std_logic lab=PR_BIASP}
C {lab_pin.sym} 420 610 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 640 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 1 {name=l53 sig_type=std_logic lab=PR_BIASP}
C {lab_pin.sym} 380 800 0 0 {name=l54 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 770 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 800 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 960 0 0 {name=M15 l=2u w=100u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 990 0 1 {name=l57 sig_type=std_logic lab=PR_BIASN}
C {lab_pin.sym} 380 960 0 0 {name=l58 sig_type=std_logic lab=PR_BIASP}
C {lab_pin.sym} 420 930 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 960 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1120 0 0 {name=M16 l=2u w=100u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1090 0 1 {name=l61 sig_type=std_logic lab=PR_BIASN}
C {lab_pin.sym} 380 1120 0 0 {name=l62 sig_type=std_logic lab=PR_BIASN}
C {lab_pin.sym} 420 1150 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1120 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=IB_HP}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=EN}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=TRIM0}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=TRIM1}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=TRIM2}
C {ipin.sym} -300 -240 0 0 {name=p9 lab=TRIM3}
C {opin.sym} -300 -220 0 0 {name=p10 lab=PR_BIASP}
C {opin.sym} -300 -200 0 0 {name=p11 lab=PR_BIASN}
