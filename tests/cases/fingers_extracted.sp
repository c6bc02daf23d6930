* four fingers of one diode in both orientations, a single device and a shorted dummy
.subckt cell A B VSS
X0 A A B B sg13_lv_pmos ad=57f pd=0.68u as=0.1p ps=1.28u w=0.3u l=2u pre_layout=0
X1 B A A B sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=2u pre_layout=0
X2 A A B B sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=2u pre_layout=0
X3 B A A B sg13_lv_pmos ad=0.1p pd=1.28u as=57f ps=0.68u w=0.3u l=2u pre_layout=0
X4 B A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X5 VSS VSS VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
Cw0 A B 1f
.ends cell
