* resistive pseudo_res whose open hold switch leaks: 2.5 GOhm halves and 100 GOhm from the midpoint to LS
.subckt pseudo_res A B LS VDD VSS PR_BIASP PR_BIASN SETTLE
ra A M 2.5g
rb M B 2.5g
rhold M LS 100g
.ends
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1
rds d s 1meg
.ends
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1
rds d s 1meg
.ends
.param vdd=1.2
