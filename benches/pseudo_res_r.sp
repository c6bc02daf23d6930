pseudo_res string resistance at code 8

* bias of hp_bias at code 8: 100 nA into each diode
vsupply vdd 0 {vdd}
xdiodep biasp biasp vdd vdd sg13_lv_pmos w=100u l=2u ng=100
ibiasp biasp 0 100n
xdioden biasn biasn 0 0 sg13_hv_nmos w=100u l=2u ng=100
ibiasn vdd biasn 100n

* five elements from x to the follower output as in the lna, every midpoint hold open on that output
va x 0 0.35
vls ls 0 0.35
xr1 x m1 ls vdd 0 biasp biasn 0 pseudo_res
xr2 m1 m2 ls vdd 0 biasp biasn 0 pseudo_res
xr3 m2 m3 ls vdd 0 biasp biasn 0 pseudo_res
xr4 m3 m4 ls vdd 0 biasp biasn 0 pseudo_res
xr5 m4 ls ls vdd 0 biasp biasn 0 pseudo_res

* x stepped by 2 mV across the x level
.control
dc va 0.349 0.351 0.002
let current = -i(va)
let string_gohm = 0.002 / (current[1] - current[0]) / 1e9
let r_gohm = string_gohm / 5
echo string_gohm = $&string_gohm
echo r_gohm = $&r_gohm
quit
.endc
.end
