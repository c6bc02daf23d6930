v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -440 -520 0 0 0.3 0.3 {}
T {input pair and folding} 460 -520 0 0 0.3 0.3 {}
T {outn branch} 860 -520 0 0 0.3 0.3 {}
T {outp branch} 1160 -520 0 0 0.3 0.3 {}
T {cmfb, nmos pairs at the output level} 1460 -520 0 0 0.3 0.3 {}
T {ib diode, 0.5 uA a finger} -470 450 0 0 0.15 0.15 {}
T {0.5 uA} -260 450 0 0 0.15 0.15 {}
T {reference, 0.125 uA a finger} -300 -480 0 0 0.15 0.15 {}
T {one finger, 0.5 uA} -130 -480 0 0 0.15 0.15 {}
T {vbn diode at the sink density} -150 450 0 0 0.15 0.15 {}
T {0.5 uA} 20 -480 0 0 0.15 0.15 {}
T {narrow long diode puts f1 and f2 near 0.2 V} 0 470 0 0 0.15 0.15 {}
T {self-cascode: 0.15 V across the top sources} 150 -480 0 0 0.15 0.15 {}
T {cascode density} 240 -280 0 0 0.15 0.15 {}
T {0.5 uA} 180 450 0 0 0.15 0.15 {}
T {0.5 uA} 330 -480 0 0 0.15 0.15 {}
T {low density, so the follower sinks need 0.11 V} 300 470 0 0 0.15 0.15 {}
T {tail 16 uA, 128 fingers: 0.1 V at slow} 640 -390 0 0 0.15 0.15 {}
T {thick oxide, no gate current; weak inversion for gm and flicker} 400 -140 0 0 0.15 0.15 {}
T {top 1.5 uA, low density for 0.11 V} 840 -480 0 0 0.15 0.15 {}
T {cmfb share 1 uA} 1040 -390 0 0 0.15 0.15 {}
T {pmos cascode 2.5 uA, short for a fast top node} 940 -110 0 0 0.15 0.15 {}
T {nmos cascode, long for gain} 940 190 0 0 0.15 0.15 {}
T {sink 10.5 uA, long and strong for low noise and gds} 940 380 0 0 0.15 0.15 {}
T {matched to the outn branch} 1240 -110 0 0 0.15 0.15 {}
T {matched} 1240 190 0 0 0.15 0.15 {}
T {matched} 1240 380 0 0 0.15 0.15 {}
T {cmfb tails 0.5 uA} 1590 380 0 0 0.15 0.15 {}
T {lv nmos pairs; inputs at 0.6 V leave 0.3 V on the tails} 1460 140 0 0 0.15 0.15 {}
T {cms diode, mirrored 1:2 into the top} 1800 -480 0 0 0.15 0.15 {}
T {dump diode, keeps the pair drains equal} 1620 -480 0 0 0.15 0.15 {}
N -420 -430 1950 -430 {lab=VDD}
N -420 430 1950 430 {lab=VSS}
N -380 400 -380 430 {lab=VSS}
N -420 370 -420 320 {lab=IB}
N -420 320 -380 320 {lab=IB}
N -380 320 -380 340 {lab=IB}
N -230 -430 -230 -400 {lab=VDD}
N -230 -340 -230 340 {lab=VBP}
N -270 -370 -270 -320 {lab=VBP}
N -270 -320 -230 -320 {lab=VBP}
N -230 400 -230 430 {lab=VSS}
N -80 -430 -80 -400 {lab=VDD}
N -80 -340 -80 340 {lab=VBN}
N -120 370 -120 320 {lab=VBN}
N -120 320 -80 320 {lab=VBN}
N -80 400 -80 430 {lab=VSS}
N 70 -430 70 -400 {lab=VDD}
N 70 -340 70 340 {lab=VCN}
N 30 370 30 320 {lab=VCN}
N 30 320 70 320 {lab=VCN}
N 70 400 70 430 {lab=VSS}
N 220 -430 220 -400 {lab=VDD}
N 220 -340 220 -290 {lab=VCPA}
N 220 -230 220 340 {lab=VCP}
N 180 -260 180 -200 {lab=VCP}
N 180 -200 220 -200 {lab=VCP}
N 220 400 220 430 {lab=VSS}
N 370 -430 370 -400 {lab=VDD}
N 370 -340 370 340 {lab=VBL}
N 330 370 330 320 {lab=VBL}
N 330 320 370 320 {lab=VBL}
N 370 400 370 430 {lab=VSS}
N 620 -430 620 -400 {lab=VDD}
N 620 -340 620 -260 {lab=TAIL}
N 520 -260 720 -260 {lab=TAIL}
N 520 -260 520 -230 {lab=TAIL}
N 720 -260 720 -230 {lab=TAIL}
N 520 -170 520 290 {lab=F1}
N 520 290 920 290 {lab=F1}
N 720 -170 720 310 {lab=F2}
N 720 310 1220 310 {lab=F2}
N 920 -430 920 -400 {lab=VDD}
N 1020 -430 1020 -400 {lab=VDD}
N 920 -340 920 -130 {lab=T1}
N 1020 -340 1020 -300 {lab=T1}
N 1020 -300 920 -300 {lab=T1}
N 920 -70 920 50 {lab=OUTN}
N 920 50 920 170 {lab=OUTN}
N 920 230 920 340 {lab=F1}
N 920 400 920 430 {lab=VSS}
N 1220 -430 1220 -400 {lab=VDD}
N 1320 -430 1320 -400 {lab=VDD}
N 1220 -340 1220 -130 {lab=T2}
N 1320 -340 1320 -300 {lab=T2}
N 1320 -300 1220 -300 {lab=T2}
N 1220 -70 1220 50 {lab=OUTP}
N 1220 50 1220 170 {lab=OUTP}
N 1220 230 1220 340 {lab=F2}
N 1220 400 1220 430 {lab=VSS}
N 1500 230 1500 260 {lab=CTA}
N 1500 260 1640 260 {lab=CTA}
N 1640 260 1640 230 {lab=CTA}
N 1570 340 1570 260 {lab=CTA}
N 1570 400 1570 430 {lab=VSS}
N 1780 230 1780 260 {lab=CTB}
N 1780 260 1920 260 {lab=CTB}
N 1920 260 1920 230 {lab=CTB}
N 1850 340 1850 260 {lab=CTB}
N 1850 400 1850 430 {lab=VSS}
N 1500 170 1500 100 {lab=CMX}
N 1500 100 1780 100 {lab=CMX}
N 1780 100 1780 170 {lab=CMX}
N 1720 -430 1720 -400 {lab=VDD}
N 1720 -340 1720 100 {lab=CMX}
N 1680 -370 1680 -320 {lab=CMX}
N 1680 -320 1720 -320 {lab=CMX}
N 1640 170 1640 120 {lab=CMS}
N 1640 120 1920 120 {lab=CMS}
N 1920 120 1920 170 {lab=CMS}
N 1870 -430 1870 -400 {lab=VDD}
N 1870 -340 1870 120 {lab=CMS}
N 1830 -370 1830 -320 {lab=CMS}
N 1830 -320 1870 -320 {lab=CMS}
C {lab_pin.sym} -420 -430 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 430 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 370 0 0 {name=M1 l=8u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 320 0 1 {name=l3 sig_type=std_logic lab=IB}
C {lab_pin.sym} -380 370 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -370 0 0 {name=M3 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 -370 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 370 0 0 {name=M2 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -270 370 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} -230 370 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -230 0 0 1 {name=l8 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -370 0 0 {name=M4 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -370 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -80 -370 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 370 0 0 {name=M5 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 370 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 0 0 1 {name=l12 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 -370 0 0 {name=M6 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 30 -370 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 70 -370 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 370 0 0 {name=M7 l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 70 370 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 70 0 0 1 {name=l16 sig_type=std_logic lab=VCN}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -370 0 0 {name=M9 l=4u w=1.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -370 0 0 {name=l17 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 220 -370 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -310 0 1 {name=l19 sig_type=std_logic lab=VCPA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -260 0 0 {name=M10 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -260 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 370 0 0 {name=M8 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 370 0 0 {name=l21 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 370 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l23 sig_type=std_logic lab=VCP}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -370 0 0 {name=M32 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 330 -370 0 0 {name=l24 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 370 -370 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 370 0 0 {name=M33 l=8u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 370 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 0 0 1 {name=l27 sig_type=std_logic lab=VBL}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -370 0 0 {name=M11 l=2u w=512u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -370 0 0 {name=l28 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 -370 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -260 0 1 {name=l30 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=M12 l=0.5u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=l31 sig_type=std_logic lab=INP}
C {lab_pin.sym} 520 -200 0 1 {name=l32 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=M13 l=0.5u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -200 0 0 {name=l33 sig_type=std_logic lab=INN}
C {lab_pin.sym} 720 -200 0 1 {name=l34 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 520 100 0 0 {name=l35 sig_type=std_logic lab=F1}
C {lab_pin.sym} 720 100 0 1 {name=l36 sig_type=std_logic lab=F2}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -370 0 0 {name=M20 l=2u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -370 0 0 {name=l37 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 -370 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -370 0 0 {name=M22 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -370 0 0 {name=l39 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1020 -370 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -300 0 1 {name=l41 sig_type=std_logic lab=T1}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M18 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l42 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 920 -100 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 50 0 1 {name=l44 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=M16 l=8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l45 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 920 200 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 370 0 0 {name=M14 l=8u w=168u ng=21 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 370 0 0 {name=l47 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 370 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -370 0 0 {name=M21 l=2u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -370 0 0 {name=l49 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 -370 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -370 0 0 {name=M23 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -370 0 0 {name=l51 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1320 -370 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -300 0 1 {name=l53 sig_type=std_logic lab=T2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M19 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l54 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1220 -100 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 50 0 1 {name=l56 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M17 l=8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l57 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1220 200 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 370 0 0 {name=M15 l=8u w=168u ng=21 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 370 0 0 {name=l59 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 370 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 200 0 0 {name=M26 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 200 0 0 {name=l61 sig_type=std_logic lab=SENSEP}
C {lab_pin.sym} 1500 200 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 200 0 0 {name=M27 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 200 0 0 {name=l63 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1640 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 370 0 0 {name=M24 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1530 370 0 0 {name=l65 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1570 370 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1570 300 0 1 {name=l67 sig_type=std_logic lab=CTA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=M28 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 200 0 0 {name=l68 sig_type=std_logic lab=SENSEN}
C {lab_pin.sym} 1780 200 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=M29 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 200 0 0 {name=l70 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1920 200 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1830 370 0 0 {name=M25 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1810 370 0 0 {name=l72 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1850 370 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1850 300 0 1 {name=l74 sig_type=std_logic lab=CTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -370 0 0 {name=M31 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -370 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 0 0 1 {name=l76 sig_type=std_logic lab=CMX}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -370 0 0 {name=M30 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 -370 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 0 0 1 {name=l78 sig_type=std_logic lab=CMS}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -360 0 0 {name=p3 lab=INP}
C {ipin.sym} -700 -340 0 0 {name=p4 lab=INN}
C {opin.sym} -700 -320 0 0 {name=p5 lab=OUTP}
C {opin.sym} -700 -300 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -700 -280 0 0 {name=p7 lab=SENSEP}
C {ipin.sym} -700 -260 0 0 {name=p8 lab=SENSEN}
C {ipin.sym} -700 -240 0 0 {name=p9 lab=VCM}
C {ipin.sym} -700 -220 0 0 {name=p10 lab=IB}
C {opin.sym} -700 -200 0 0 {name=p11 lab=VBL}
