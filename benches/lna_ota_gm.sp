lna_ota input pair transconductance with the outputs held at vcm

vsupply vdd 0 {vdd}
iib vdd ib 1u
vcm vcm 0 0.6

* inputs at the x level, driven differentially
vinp inp 0 dc 0.35 ac 0.5
vinn inn 0 dc 0.35 ac -0.5

* outputs and their sense pins held at vcm, so the cmfb rests at balance
voutp outp 0 0.6
voutn outn 0 0.6
xdut vdd 0 inp inn outp outn outp outn vcm ib vbl lna_ota

.control
op
let supply_ua = -1e6 * i(vsupply)
echo supply_ua = $&supply_ua
ac lin 1 10 10
let gm_p = 2e6 * mag(i(voutn))
let gm_n = 2e6 * mag(i(voutp))
echo gm_side_us = $&gm_p
echo gm_side_us = $&gm_n
quit
.endc
.end
