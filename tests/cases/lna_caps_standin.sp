* ideal lna_caps for the ratio deck: 5.2 pF in, 50 fF back, 10 fF crossed to the wrong output
.subckt lna_caps INP INN XP XN OUTP OUTN VSS
cinp XP INP 5.2p
cinn XN INN 5.2p
cfp XP OUTN 50f
cfn XN OUTP 50f
cxp XP OUTP 10f
cxn XN OUTN 10f
.ends
