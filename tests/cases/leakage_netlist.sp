* stand-in extracted netlist
.subckt lna_caps INP INN XP XN OUTP OUTN VSS
c1 XP INP 5p
.ends
.subckt pseudo_res A B VDD VSS PR_BIASP PR_BIASN
X0 m g A m sg13_lv_pmos w=0.3u l=2u
.ends
