* stand-in hp_bias for the code deck: pr_biasp falls 1 mV for each of its 12 + code units
.subckt hp_bias VDD VSS IB_HP EN TRIM0 TRIM1 TRIM2 TRIM3 PR_BIASP PR_BIASN
bp PR_BIASP VSS v = v(VDD) - 1m*(12 + (v(TRIM0) + 2*v(TRIM1) + 4*v(TRIM2) + 8*v(TRIM3))/v(VDD))
rn PR_BIASN VSS 1meg
.ends
* 1 uS from source to drain on the source-gate voltage
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1
gsd s d s g 1u
.ends
.param vdd=1.2
