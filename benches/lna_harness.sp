* supply, output common mode and the one bias current
vdd vdd 0 {vdd}
vcm cm_source 0 0.6
rcm cm_source cm 100
ibias ibias 0 1u

* the channel's own bias levels
xbias vdd 0 ibias vdd ib_lna ib_hp ib_int1 ib_int2 bias_gen

* electrodes from the sources sp and sn, inp 50 mV above inn
rsp sp ep 10k
cep ep inp 1n
rep ep inp 100meg
rsn sn en 10k
cen en inn 1n
ren en inn 100meg

* trim code 8 unless a deck alters the bits
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}
xhp vdd 0 ib_hp vdd t0 t1 t2 t3 biasp biasn hp_bias

vsettle settle 0 0

.option itl1=100000
