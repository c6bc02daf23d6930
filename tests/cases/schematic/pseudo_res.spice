** stand-in schematic netlist
.subckt pseudo_res A B VDD VSS PR_BIASP PR_BIASN
XM1 A G M M sg13_lv_pmos w=0.3u l=2u ng=1 m=1
.ends
