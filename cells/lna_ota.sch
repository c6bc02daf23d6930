v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ib diode, 0.5 uA a finger} -2450 15 0 0 0.2 0.2 {}
T {reference, 0.125 uA a finger} -2090 -535 0 0 0.2 0.2 {}
T {0.5 uA} -2090 15 0 0 0.2 0.2 {}
T {0.5 uA, sized as M3} -1730 -535 0 0 0.2 0.2 {}
T {vbn diode at the sink density} -1730 15 0 0 0.2 0.2 {}
T {0.5 uA} -1370 -535 0 0 0.2 0.2 {}
T {narrow long diode puts
f1 and f2 near 0.2 V} -1370 15 0 0 0.2 0.2 {}
T {0.5 uA} -1010 -535 0 0 0.2 0.2 {}
T {low density, so the
follower sinks need 0.11 V} -1010 15 0 0 0.2 0.2 {}
T {self-cascode, 0.15 V
across the top sources} -650 -535 0 0 0.2 0.2 {}
T {cascode density} -650 -345 0 0 0.2 0.2 {}
T {0.5 uA} -650 15 0 0 0.2 0.2 {}
T {top 1.5 uA, low density
for 0.11 V} 150 -535 0 0 0.2 0.2 {}
T {cmfb share 1 uA} -190 -535 0 0 0.2 0.2 {}
T {pmos cascode 2.5 uA,
short for a fast top node} 150 -345 0 0 0.2 0.2 {}
T {nmos cascode, long for gain} 150 -165 0 0 0.2 0.2 {}
T {sink 10.5 uA, long and strong
for low noise and gds} 150 15 0 0 0.2 0.2 {}
T {tail 16 uA in 128 fingers
0.1 V at slow} 850 -535 0 0 0.2 0.2 {}
T {thick oxide, no gate current
weak inversion for gm
and flicker} 640 -260 0 0 0.2 0.2 {}
T {matched} 1500 -535 0 0 0.2 0.2 {}
T {matched} 1840 -535 0 0 0.2 0.2 {}
T {matched to
the outn branch} 1500 -345 0 0 0.2 0.2 {}
T {matched} 1500 -165 0 0 0.2 0.2 {}
T {matched} 1500 15 0 0 0.2 0.2 {}
T {dump diode, keeps
the pair drains equal} 2250 -535 0 0 0.2 0.2 {}
T {cms diode, mirrored
1:2 into the top} 2710 -535 0 0 0.2 0.2 {}
T {lv nmos pairs, inputs at 0.6 V
leave 0.3 V on the tails} 2200 -360 0 0 0.2 0.2 {}
T {cmfb tails 0.5 uA} 2370 15 0 0 0.2 0.2 {}
T {matched} 3060 15 0 0 0.2 0.2 {}
T {bias} -2660 -740 0 0 0.3 0.3 {}
T {outn branch} -400 -740 0 0 0.3 0.3 {}
T {input pair and folding} 500 -740 0 0 0.3 0.3 {}
T {outp branch} 1300 -740 0 0 0.3 0.3 {}
T {cmfb, nmos pairs at the output level} 2000 -740 0 0 0.3 0.3 {}
N -2720 -60 -2580 -60 {lab=IB}
N -2580 -60 -2580 0 {lab=IB}
N -2620 30 -2620 -30 {lab=IB}
N -2620 -30 -2580 -30 {lab=IB}
N -2620 30 -2620 100 {lab=IB}
N -2620 100 -820 100 {lab=IB}
N -2580 60 -2580 140 {lab=VSS}
N -2580 30 -2520 30 {lab=VSS}
N -2220 -640 -2220 -550 {lab=VDD}
N -2220 -520 -2160 -520 {lab=VDD}
N -2220 60 -2220 140 {lab=VSS}
N -2220 30 -2160 30 {lab=VSS}
N -2220 -490 -2220 0 {lab=VBP}
N -2260 -520 -2260 -460 {lab=VBP}
N -2260 -460 -2220 -460 {lab=VBP}
N -2260 -520 -2260 -600 {lab=VBP}
N -2260 -600 -1180 -600 {lab=VBP}
N -2260 30 -2260 100 {lab=IB}
N -1860 -640 -1860 -550 {lab=VDD}
N -1860 -520 -1800 -520 {lab=VDD}
N -1860 60 -1860 140 {lab=VSS}
N -1860 30 -1800 30 {lab=VSS}
N -1860 -490 -1860 0 {lab=VBN}
N -1900 -520 -1900 -600 {lab=VBP}
N -1900 30 -1900 -30 {lab=VBN}
N -1900 -30 -1860 -30 {lab=VBN}
N -1500 -640 -1500 -550 {lab=VDD}
N -1500 -520 -1440 -520 {lab=VDD}
N -1500 60 -1500 140 {lab=VSS}
N -1500 30 -1440 30 {lab=VSS}
N -1500 -490 -1500 0 {lab=VCN}
N -1540 -520 -1540 -600 {lab=VBP}
N -1540 30 -1540 -30 {lab=VCN}
N -1540 -30 -1500 -30 {lab=VCN}
N -1140 -640 -1140 -550 {lab=VDD}
N -1140 -520 -1080 -520 {lab=VDD}
N -1140 60 -1140 140 {lab=VSS}
N -1140 30 -1080 30 {lab=VSS}
N -1140 -490 -1140 0 {lab=VBL}
N -1180 -520 -1180 -600 {lab=VBP}
N -1180 30 -1180 -30 {lab=VBL}
N -1180 -30 -1140 -30 {lab=VBL}
N -1140 -250 -1040 -250 {lab=VBL}
N -780 -640 -780 -550 {lab=VDD}
N -780 -520 -720 -520 {lab=VDD}
N -780 -330 -720 -330 {lab=VDD}
N -780 60 -780 140 {lab=VSS}
N -780 30 -720 30 {lab=VSS}
N -780 -490 -780 -360 {lab=VCPA}
N -780 -300 -780 0 {lab=VCP}
N -820 -520 -820 -330 {lab=VCP}
N -820 -330 -820 -260 {lab=VCP}
N -820 -260 -780 -260 {lab=VCP}
N -820 30 -820 100 {lab=IB}
N 20 -640 20 -550 {lab=VDD}
N 20 -520 80 -520 {lab=VDD}
N -320 -640 -320 -550 {lab=VDD}
N -320 -520 -260 -520 {lab=VDD}
N 20 -330 80 -330 {lab=VDD}
N 20 -150 80 -150 {lab=VSS}
N 20 60 20 140 {lab=VSS}
N 20 30 80 30 {lab=VSS}
N 20 -490 20 -360 {lab=T1}
N -320 -490 -320 -450 {lab=T1}
N -320 -450 20 -450 {lab=T1}
N 20 -300 20 -180 {lab=OUTN}
N 20 -240 -100 -240 {lab=OUTN}
N 20 -120 20 0 {lab=F1}
N 720 -640 720 -550 {lab=VDD}
N 720 -520 780 -520 {lab=VDD}
N 720 -490 720 -420 {lab=TAIL}
N 620 -360 620 -420 {lab=TAIL}
N 620 -420 820 -420 {lab=TAIL}
N 820 -420 820 -360 {lab=TAIL}
N 720 -420 720 -330 {lab=TAIL}
N 620 -330 820 -330 {lab=TAIL}
N 500 -330 580 -330 {lab=INP}
N 860 -330 940 -330 {lab=INN}
N 620 -300 620 -60 {lab=F1}
N 620 -60 20 -60 {lab=F1}
N 1380 -640 1380 -550 {lab=VDD}
N 1380 -520 1320 -520 {lab=VDD}
N 1720 -640 1720 -550 {lab=VDD}
N 1720 -520 1660 -520 {lab=VDD}
N 1380 -330 1320 -330 {lab=VDD}
N 1380 -150 1320 -150 {lab=VSS}
N 1380 30 1320 30 {lab=VSS}
N 1380 60 1380 140 {lab=VSS}
N 1380 -490 1380 -360 {lab=T2}
N 1720 -490 1720 -450 {lab=T2}
N 1720 -450 1380 -450 {lab=T2}
N 1380 -300 1380 -180 {lab=OUTP}
N 1380 -240 1500 -240 {lab=OUTP}
N 1380 -120 1380 0 {lab=F2}
N 820 -300 820 -60 {lab=F2}
N 820 -60 1380 -60 {lab=F2}
N 2120 -640 2120 -550 {lab=VDD}
N 2120 -520 2180 -520 {lab=VDD}
N 2580 -640 2580 -550 {lab=VDD}
N 2580 -520 2640 -520 {lab=VDD}
N 2120 -150 2180 -150 {lab=VSS}
N 2400 -150 2460 -150 {lab=VSS}
N 2780 -150 2840 -150 {lab=VSS}
N 3120 -150 3180 -150 {lab=VSS}
N 2120 -490 2120 -290 {lab=CMX}
N 2120 -290 2120 -180 {lab=CMX}
N 2120 -290 3120 -290 {lab=CMX}
N 3120 -290 3120 -180 {lab=CMX}
N 2080 -520 2080 -460 {lab=CMX}
N 2080 -460 2120 -460 {lab=CMX}
N 2400 -180 2400 -250 {lab=CMS}
N 2400 -250 2780 -250 {lab=CMS}
N 2780 -250 2780 -180 {lab=CMS}
N 2580 -490 2580 -250 {lab=CMS}
N 2540 -520 2540 -460 {lab=CMS}
N 2540 -460 2580 -460 {lab=CMS}
N 2240 60 2240 140 {lab=VSS}
N 2240 30 2300 30 {lab=VSS}
N 2930 60 2930 140 {lab=VSS}
N 2930 30 2990 30 {lab=VSS}
N 2120 -120 2120 -80 {lab=CTA}
N 2120 -80 2400 -80 {lab=CTA}
N 2400 -80 2400 -120 {lab=CTA}
N 2240 -80 2240 0 {lab=CTA}
N 2780 -120 2780 -80 {lab=CTB}
N 2780 -80 3120 -80 {lab=CTB}
N 3120 -80 3120 -120 {lab=CTB}
N 2930 -80 2930 0 {lab=CTB}
N 2020 -150 2080 -150 {lab=SENSEP}
N 2680 -150 2740 -150 {lab=VCM}
N 3020 -150 3080 -150 {lab=SENSEN}
N -2720 -640 2580 -640 {lab=VDD}
N -2720 140 2930 140 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -2600 30 0 0 {name=M1 l=8u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -2520 30 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -2240 -520 0 0 {name=M3 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2160 -520 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -2240 30 0 0 {name=M2 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -2160 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -2220 -250 0 1 {name=l4 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} -1880 -520 0 0 {name=M4 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1800 -520 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -1880 30 0 0 {name=M5 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1800 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1860 -250 0 1 {name=l7 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} -1520 -520 0 0 {name=M6 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1440 -520 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -1520 30 0 0 {name=M7 l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1440 30 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1500 -250 0 1 {name=l10 sig_type=std_logic lab=VCN}
C {sg13g2_pr/sg13_lv_pmos.sym} -1160 -520 0 0 {name=M32 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 -520 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -1160 30 0 0 {name=M33 l=8u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 30 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -520 0 0 {name=M9 l=4u w=1.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 -520 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -330 0 0 {name=M10 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 -330 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 30 0 0 {name=M8 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -720 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 -425 0 1 {name=l16 sig_type=std_logic lab=VCPA}
C {lab_pin.sym} -780 -150 0 1 {name=l17 sig_type=std_logic lab=VCP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -520 0 0 {name=M20 l=2u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -520 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -520 0 0 {name=M22 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -520 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -330 0 0 {name=M18 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -330 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=M16 l=8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -150 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 30 0 0 {name=M14 l=8u w=168u ng=21 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -410 0 1 {name=l23 sig_type=std_logic lab=T1}
C {lab_pin.sym} -20 -520 0 0 {name=l24 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -360 -520 0 0 {name=l25 sig_type=std_logic lab=CMS}
C {lab_pin.sym} -20 -330 0 0 {name=l26 sig_type=std_logic lab=VCP}
C {lab_pin.sym} -20 -150 0 0 {name=l27 sig_type=std_logic lab=VCN}
C {lab_pin.sym} -20 30 0 0 {name=l28 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -520 0 0 {name=M11 l=2u w=512u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -520 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -520 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -330 0 0 {name=M12 l=0.5u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -330 0 1 {name=M13 l=0.5u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -455 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 300 -60 0 1 {name=l32 sig_type=std_logic lab=F1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -520 0 1 {name=M21 l=2u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -520 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -520 0 1 {name=M23 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -520 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -330 0 1 {name=M19 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -150 0 1 {name=M17 l=8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -150 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 30 0 1 {name=M15 l=8u w=168u ng=21 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 -410 0 0 {name=l38 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1100 -60 0 1 {name=l39 sig_type=std_logic lab=F2}
C {lab_pin.sym} 1420 -520 0 1 {name=l40 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1760 -520 0 1 {name=l41 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1420 -330 0 1 {name=l42 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1420 -150 0 1 {name=l43 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1420 30 0 1 {name=l44 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -520 0 0 {name=M31 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -520 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -520 0 0 {name=M30 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2640 -520 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -150 0 0 {name=M26 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -150 0 0 {name=M27 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -150 0 0 {name=M29 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -150 0 0 {name=M28 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -150 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 -150 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2840 -150 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 -150 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -380 0 1 {name=l51 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 2580 -380 0 1 {name=l52 sig_type=std_logic lab=CMS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 30 0 0 {name=M24 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 30 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2910 30 0 0 {name=M25 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2990 30 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 -40 0 1 {name=l55 sig_type=std_logic lab=CTA}
C {lab_pin.sym} 2930 -40 0 1 {name=l56 sig_type=std_logic lab=CTB}
C {lab_pin.sym} 2200 30 0 0 {name=l57 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2890 30 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2360 -150 0 0 {name=l59 sig_type=std_logic lab=VCM}
C {iopin.sym} -2720 -640 0 1 {name=p1 lab=VDD}
C {iopin.sym} -2720 140 0 1 {name=p2 lab=VSS}
C {ipin.sym} 500 -330 0 0 {name=p3 lab=INP}
C {ipin.sym} 940 -330 0 1 {name=p4 lab=INN}
C {opin.sym} 1500 -240 0 0 {name=p5 lab=OUTP}
C {opin.sym} -100 -240 0 1 {name=p6 lab=OUTN}
C {ipin.sym} 2020 -150 0 0 {name=p7 lab=SENSEP}
C {ipin.sym} 3020 -150 0 0 {name=p8 lab=SENSEN}
C {ipin.sym} 2680 -150 0 0 {name=p9 lab=VCM}
C {ipin.sym} -2720 -60 0 0 {name=p10 lab=IB}
C {opin.sym} -1040 -250 0 0 {name=p11 lab=VBL}
