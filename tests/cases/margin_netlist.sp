* lna_ota and level_shift as the extracted leaves give them, with renamed, merged and reversed devices
.subckt lna_ota VDD VSS INP INN OUTP OUTN SENSEP SENSEN VCM IB VBL
X0 tail vbp VDD VDD sg13_lv_pmos w=0.000512 l=2u ng=128
X1 f2 vbn VSS VSS sg13_hv_nmos w=0.000168 l=8u ng=21
X5 VSS IB IB VSS sg13_hv_nmos w=1.6e-05 l=8u ng=2
X7 f2 vcn OUTP VSS sg13_hv_nmos w=3.2e-05 l=8u ng=4
X8 f1 INP tail tail sg13_hv_pmos w=0.0004 l=0.5u ng=40
X10 VSS vbn f1 VSS sg13_hv_nmos w=0.000168 l=8u ng=21
X12 tail INN f2 tail sg13_hv_pmos w=0.0004 l=0.5u ng=40
X16 vcp vcp vcpa VDD sg13_lv_pmos w=4e-06 l=0.5u ng=1
X21 VDD cms t2 VDD sg13_lv_pmos w=3.2e-05 l=2u ng=8
X22 VDD vbp t1 VDD sg13_lv_pmos w=4.8e-05 l=2u ng=12
X25 VDD vbp vbp VDD sg13_lv_pmos w=1.6e-05 l=2u ng=4
X26 cmx SENSEP cta VSS sg13_lv_nmos w=2e-06 l=1u ng=1
X31 vcn vbp VDD VDD sg13_lv_pmos w=1.6e-05 l=2u ng=4
X32 VBL VBL VSS VSS sg13_hv_nmos w=6.4e-05 l=8u ng=8
X39 t2 vbp VDD VDD sg13_lv_pmos w=4.8e-05 l=2u ng=12
X47 VDD cmx cmx VDD sg13_lv_pmos w=1.6e-05 l=2u ng=4
X52 cmx SENSEN ctb VSS sg13_lv_nmos w=2e-06 l=1u ng=1
X56 t1 cms VDD VDD sg13_lv_pmos w=3.2e-05 l=2u ng=8
X69 t2 vcp OUTP VDD sg13_lv_pmos w=2e-05 l=0.5u ng=2
X73 VDD vbp VBL VDD sg13_lv_pmos w=1.6e-05 l=2u ng=4
X136 VDD cms cms VDD sg13_lv_pmos w=1.6e-05 l=2u ng=4
X153 vbp IB VSS VSS sg13_hv_nmos w=8e-06 l=8u ng=1
X156 OUTN vcp t1 VDD sg13_lv_pmos w=2e-05 l=0.5u ng=2
X163 VDD vbp vbn VDD sg13_lv_pmos w=1.6e-05 l=2u ng=4
X187 cms VCM cta VSS sg13_lv_nmos w=2e-06 l=1u ng=1
X191 vcpa vcp VDD VDD sg13_lv_pmos w=1.7e-06 l=4u ng=1
X215 cms VCM ctb VSS sg13_lv_nmos w=2e-06 l=1u ng=1
X224 f1 vcn OUTN VSS sg13_hv_nmos w=3.2e-05 l=8u ng=4
X257 vcp IB VSS VSS sg13_hv_nmos w=8e-06 l=8u ng=1
X273 ctb vbn VSS VSS sg13_hv_nmos w=8e-06 l=8u ng=1
X280 vcn vcn VSS VSS sg13_hv_nmos w=6e-07 l=6u ng=1
X288 cta vbn VSS VSS sg13_hv_nmos w=8e-06 l=8u ng=1
X314 vbn vbn VSS VSS sg13_hv_nmos w=8e-06 l=8u ng=1
.ends lna_ota
.subckt level_shift VDD VSS OUTP OUTN LSP LSN VBL
X0 VSS VBL LSP VSS sg13_hv_nmos w=0.000128 l=8u ng=16
X1 VSS VBL LSN VSS sg13_hv_nmos w=0.000128 l=8u ng=16
X13 VDD OUTN
+ LSN VSS sg13_lv_nmos w=8e-06 l=1u ng=1
X21 VDD OUTP LSP VSS sg13_lv_nmos w=8e-06 l=1u ng=1
.ends level_shift
