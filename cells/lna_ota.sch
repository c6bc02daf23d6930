v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ib_lna diode, 1 uA} 60 -10 0 0 0.2 0.2 {}
T {1 uA into the pmos reference} 60 150 0 0 0.2 0.2 {}
T {pmos reference, 1 uA, weak inversion for tail headroom} 60 310 0 0 0.2 0.2 {}
T {1 uA into the vcp diode} 60 470 0 0 0.2 0.2 {}
T {narrow long diode leaves 0.15 V on the top sources} 60 630 0 0 0.2 0.2 {}
T {1 uA into the vcn diode} 60 790 0 0 0.2 0.2 {}
T {narrow long diode leaves 0.15 V on the sinks} 60 950 0 0 0.2 0.2 {}
T {tail 16 uA, weak inversion for 0.1 V at slow} 60 1110 0 0 0.2 0.2 {}
T {thick oxide pair, no gate current; weak inversion for gm and flicker} 460 -10 0 0 0.2 0.2 {}
T {matched to M9} 460 150 0 0 0.2 0.2 {}
T {fixed sink 7 uA; long and wide for low gds at 0.2 V} 460 310 0 0 0.2 0.2 {}
T {matched to M11} 460 470 0 0 0.2 0.2 {}
T {cmfb sink 4 uA, 4x the vcml half} 460 630 0 0 0.2 0.2 {}
T {matched to M13} 460 790 0 0 0.2 0.2 {}
T {nmos cascode 3 uA, long for gain at 0.18 V} 460 950 0 0 0.2 0.2 {}
T {matched to M15} 460 1110 0 0 0.2 0.2 {}
T {pmos cascode 3 uA, short for a fast top node} 860 -10 0 0 0.2 0.2 {}
T {matched to M17} 860 150 0 0 0.2 0.2 {}
T {top source 3 uA} 860 310 0 0 0.2 0.2 {}
T {matched to M19} 860 470 0 0 0.2 0.2 {}
T {1 uA into the sink reference} 860 630 0 0 0.2 0.2 {}
T {sinks follow the pmos reference, so the cmfb share tracks over corners} 860 790 0 0 0.2 0.2 {}
T {cmfb tails 1 uA} 860 950 0 0 0.2 0.2 {}
T {matched to M24} 860 1110 0 0 0.2 0.2 {}
T {cmfb pair 0.5 uA per side; sense pins are tied to the outputs one level up, so a probe can open the cm loop} 1260 -10 0 0 0.2 0.2 {}
T {vcml half} 1260 150 0 0 0.2 0.2 {}
T {matched to M26} 1260 310 0 0 0.2 0.2 {}
T {matched to M27} 1260 470 0 0 0.2 0.2 {}
T {vcml side sets the sinks, so a high output raises the sink current} 1260 630 0 0 0.2 0.2 {}
T {dump diode, keeps the pair drains equal} 1260 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=8u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=M2 l=8u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M3 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 290 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=M4 l=8u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=VCP}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M5 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l17 sig_type=std_logic lab=VCP}
C {lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 610 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M6 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l21 sig_type=std_logic lab=VCN}
C {lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 770 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=M7 l=4u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l25 sig_type=std_logic lab=VCN}
C {lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 990 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=M8 l=4u w=256u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 1120 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 1090 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1120 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M9 l=0.5u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l33 sig_type=std_logic lab=F1}
C {lab_pin.sym} 380 0 0 0 {name=l34 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 -30 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 0 0 1 {name=l36 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 160 0 0 {name=M10 l=0.5u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l37 sig_type=std_logic lab=F2}
C {lab_pin.sym} 380 160 0 0 {name=l38 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 130 0 1 {name=l39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 160 0 1 {name=l40 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 320 0 0 {name=M11 l=8u w=112u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l41 sig_type=std_logic lab=F1}
C {lab_pin.sym} 380 320 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 350 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 320 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 480 0 0 {name=M12 l=8u w=112u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l45 sig_type=std_logic lab=F2}
C {lab_pin.sym} 380 480 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 510 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 480 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 640 0 0 {name=M13 l=8u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l49 sig_type=std_logic lab=F1}
C {lab_pin.sym} 380 640 0 0 {name=l50 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 420 670 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 640 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=M14 l=8u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l53 sig_type=std_logic lab=F2}
C {lab_pin.sym} 380 800 0 0 {name=l54 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 420 830 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 960 0 0 {name=M15 l=8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l57 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 960 0 0 {name=l58 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 420 990 0 1 {name=l59 sig_type=std_logic lab=F1}
C {lab_pin.sym} 420 960 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1120 0 0 {name=M16 l=8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1090 0 1 {name=l61 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 1120 0 0 {name=l62 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 420 1150 0 1 {name=l63 sig_type=std_logic lab=F2}
C {lab_pin.sym} 420 1120 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M17 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l65 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 780 0 0 0 {name=l66 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 820 -30 0 1 {name=l67 sig_type=std_logic lab=T1}
C {lab_pin.sym} 820 0 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=M18 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=l69 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 780 160 0 0 {name=l70 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 820 130 0 1 {name=l71 sig_type=std_logic lab=T2}
C {lab_pin.sym} 820 160 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=M19 l=4u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 350 0 1 {name=l73 sig_type=std_logic lab=T1}
C {lab_pin.sym} 780 320 0 0 {name=l74 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 290 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 320 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 480 0 0 {name=M20 l=4u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 510 0 1 {name=l77 sig_type=std_logic lab=T2}
C {lab_pin.sym} 780 480 0 0 {name=l78 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 450 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 480 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 640 0 0 {name=M21 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l81 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 780 640 0 0 {name=l82 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 610 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 640 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=M22 l=8u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l85 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 780 800 0 0 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 830 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 960 0 0 {name=M24 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 990 0 1 {name=l89 sig_type=std_logic lab=CT1}
C {lab_pin.sym} 780 960 0 0 {name=l90 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 930 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 960 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1120 0 0 {name=M25 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1150 0 1 {name=l93 sig_type=std_logic lab=CT2}
C {lab_pin.sym} 780 1120 0 0 {name=l94 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 1090 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1120 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M26 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l97 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 1180 0 0 0 {name=l98 sig_type=std_logic lab=SENSEP}
C {lab_pin.sym} 1220 -30 0 1 {name=l99 sig_type=std_logic lab=CT1}
C {lab_pin.sym} 1220 0 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 160 0 0 {name=M27 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l101 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1180 160 0 0 {name=l102 sig_type=std_logic lab=VCML}
C {lab_pin.sym} 1220 130 0 1 {name=l103 sig_type=std_logic lab=CT1}
C {lab_pin.sym} 1220 160 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 320 0 0 {name=M28 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 350 0 1 {name=l105 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 1180 320 0 0 {name=l106 sig_type=std_logic lab=SENSEN}
C {lab_pin.sym} 1220 290 0 1 {name=l107 sig_type=std_logic lab=CT2}
C {lab_pin.sym} 1220 320 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=M29 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 510 0 1 {name=l109 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1180 480 0 0 {name=l110 sig_type=std_logic lab=VCML}
C {lab_pin.sym} 1220 450 0 1 {name=l111 sig_type=std_logic lab=CT2}
C {lab_pin.sym} 1220 480 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 640 0 0 {name=M30 l=8u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l113 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1180 640 0 0 {name=l114 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1220 670 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 640 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=M31 l=8u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l117 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 1180 800 0 0 {name=l118 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 1220 830 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -320 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 -300 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=SENSEP}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=SENSEN}
C {ipin.sym} -300 -240 0 0 {name=p9 lab=VCML}
C {ipin.sym} -300 -220 0 0 {name=p10 lab=IB}
