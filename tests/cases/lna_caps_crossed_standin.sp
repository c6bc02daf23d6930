* ideal lna_caps for the ratio deck with each feedback unit on the wrong output: 5.2 pF in, 50 fF back
.subckt lna_caps INP INN XP XN OUTP OUTN VSS
cinp XP INP 5.2p
cinn XN INN 5.2p
cfp XP OUTP 50f
cfn XN OUTN 50f
.ends
