v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lv followers, 1 uA each; W/L of 8 puts X at 0.33 V at slow and leaves the sinks 0.11 V at the low output peak} -60 -170 0 0 0.15 0.15 {}
T {sinks at low density, 16 fingers at VBL, so they stay saturated with LS near 0.13 V} -60 180 0 0 0.15 0.15 {}
N -100 -130 400 -130 {lab=VDD}
N -100 160 400 160 {lab=VSS}
N 20 -130 20 -30 {lab=VDD}
N 20 30 20 50 {lab=LSP}
N 20 50 20 70 {lab=LSP}
N 20 130 20 160 {lab=VSS}
N 320 -130 320 -30 {lab=VDD}
N 320 30 320 50 {lab=LSN}
N 320 50 320 70 {lab=LSN}
N 320 130 320 160 {lab=VSS}
C {lab_pin.sym} -100 -130 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 160 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l5 sig_type=std_logic lab=LSP}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M3 l=8u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 20 100 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 320 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 50 0 1 {name=l10 sig_type=std_logic lab=LSN}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M4 l=8u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l11 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 320 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=OUTN}
C {opin.sym} -400 -120 0 0 {name=p5 lab=LSP}
C {opin.sym} -400 -100 0 0 {name=p6 lab=LSN}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=VBL}
