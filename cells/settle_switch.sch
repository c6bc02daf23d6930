v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nmos alone, both sides sit at the x level
(0.3 to 0.45 V), and a pmos gate at vdd
would tunnel 0.4 pA into x} 140 -40 0 0 0.2 0.2 {}
N 20 -30 20 -80 {lab=A}
N -100 -80 20 -80 {lab=A}
N 20 30 20 80 {lab=B}
N -100 80 20 80 {lab=B}
N -100 0 -20 0 {lab=SETTLE}
N 20 0 100 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} -100 -80 0 1 {name=p1 lab=A}
C {iopin.sym} -100 80 0 1 {name=p2 lab=B}
C {ipin.sym} -100 0 0 0 {name=p3 lab=SETTLE}
C {iopin.sym} 100 0 0 0 {name=p4 lab=VSS}
