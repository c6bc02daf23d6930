lna_caps input over feedback capacitance

* x held at ac ground, inputs and then outputs driven differentially
* the real part keeps the sign, so feedback to the wrong output reads negative
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac -0.5
vxp xp 0 0
vxn xn 0 0
voutp outp 0 dc 0 ac 0
voutn outn 0 dc 0 ac 0
xdut inp inn xp xn outp outn 0 lna_caps

.control
ac lin 1 1k 1k
let input_p = i(vxp)
let input_n = i(vxn)
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @voutn[acmag] = 0.5
alter @voutp[acmag] = 0.5
alter @voutp[acphase] = 180
ac lin 1 1k 1k
let ratio_p = real(ac1.input_p / i(vxp))
let ratio_n = real(ac1.input_n / i(vxn))
echo ratio = $&ratio_p
echo ratio = $&ratio_n
quit
.endc
.end
