v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lv followers, 1 uA each
W/L of 8 puts X at 0.33 V at slow
and leaves the sinks 0.11 V
at the low output peak} 720 -85 0 0 0.2 0.2 {}
T {sinks at low density, 16 fingers
at VBL, so they stay saturated
with LS near 0.13 V} 720 80 0 0 0.2 0.2 {}
N 20 -160 20 -90 {lab=VDD}
N 20 -30 20 70 {lab=LSP}
N 20 130 20 200 {lab=VSS}
N -100 -60 -20 -60 {lab=OUTP}
N -100 100 -20 100 {lab=VBL}
N 20 20 140 20 {lab=LSP}
N 20 -60 80 -60 {lab=VSS}
N 20 100 80 100 {lab=VSS}
N 520 -160 520 -90 {lab=VDD}
N 520 -30 520 70 {lab=LSN}
N 520 130 520 200 {lab=VSS}
N 400 -60 480 -60 {lab=OUTN}
N 400 100 480 100 {lab=VBL}
N 520 20 640 20 {lab=LSN}
N 520 -60 580 -60 {lab=VSS}
N 520 100 580 100 {lab=VSS}
N -100 -160 520 -160 {lab=VDD}
N -100 200 520 200 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M3 l=8u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -60 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 100 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=M4 l=8u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -60 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 100 0 0 {name=l5 sig_type=std_logic lab=VBL}
C {iopin.sym} -100 -160 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 200 0 1 {name=p2 lab=VSS}
C {ipin.sym} -100 -60 0 0 {name=p3 lab=OUTP}
C {ipin.sym} 400 -60 0 0 {name=p4 lab=OUTN}
C {opin.sym} 140 20 0 0 {name=p5 lab=LSP}
C {opin.sym} 640 20 0 0 {name=p6 lab=LSN}
C {ipin.sym} -100 100 0 0 {name=p7 lab=VBL}
