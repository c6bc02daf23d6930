hp_bias element source current against the trim code

.param b0=0 b1=0 b2=0 b3=0
vsupply vdd 0 {vdd}
iib vdd ib 100n
ven en 0 {vdd}
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
xdut vdd 0 ib en t0 t1 t2 t3 biasp biasn hp_bias

* the 2-finger element source of pseudo_res, drain held at its operating level
xsource s biasp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
vs s 0 0.835

.control
op
let current = i(vs)
set code0 = "$&current"

alterparam b0=1
alterparam b1=1
alterparam b2=1
reset
op
let current = i(vs)
set code7 = "$&current"

alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
reset
op
let current = i(vs)
set code8 = "$&current"

alterparam b0=1
alterparam b1=1
alterparam b2=1
reset
op
let current = i(vs)
set code15 = "$&current"

let code0_na = 1e9*$code0
let code8_na = 1e9*$code8
let ratio_15_0 = $code15/$code0
let step_7_8_pct = 100*($code8/$code7 - 1)
echo code0_na = $&code0_na
echo code8_na = $&code8_na
echo ratio_15_0 = $&ratio_15_0
echo step_7_8_pct = $&step_7_8_pct
quit
.endc
.end
