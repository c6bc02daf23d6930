pseudo_res element resistance at code 8

* bias of hp_bias at code 8: 100 nA into each diode
vsupply vdd 0 {vdd}
xdiodep biasp biasp vdd vdd sg13_lv_pmos w=100u l=2u ng=100
ibiasp biasp 0 100n
xdioden biasn biasn 0 0 sg13_hv_nmos w=100u l=2u ng=100
ibiasn vdd biasn 100n

* both sides at the x level, a stepped by 2 mV across it
va a 0 0.35
vb b 0 0.35
* midpoint hold open, its ls side at the x level
vls ls 0 0.35
xdut a b ls vdd 0 biasp biasn 0 pseudo_res

.control
dc va 0.349 0.351 0.002
let current = -i(va)
let r_gohm = 0.002 / (current[1] - current[0]) / 1e9
let string_gohm = 5 * r_gohm
echo r_gohm = $&r_gohm
echo string_gohm = $&string_gohm
quit
.endc
.end
