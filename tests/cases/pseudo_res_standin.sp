* resistive pseudo_res for the resistance deck: 5 GOhm from a to b, diodes as plain resistors
.subckt pseudo_res A B LS VDD VSS PR_BIASP PR_BIASN SETTLE
rab A B 5g
.ends
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1
rds d s 1meg
.ends
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1
rds d s 1meg
.ends
.param vdd=1.2
