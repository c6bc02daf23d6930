pseudo-resistor bias settling after EN at trim code 0
.include $ROOT/spice/lna.sp
.include $ROOT/benches/lna.ns

* supply, output common mode, the one bias current and EN through its driver's resistance
vdd vdd 0 {vdd}
vcm cm_source 0 0.6
rcm cm_source cm 100
ibias ibias 0 1u
ven en_source 0 dc 0 pwl(0 0 5u 0 5.001u {vdd})
ren en_source en 1k

xbias vdd 0 ibias en ib_lna ib_hp ib_int1 ib_int2 bias_gen
xhp vdd 0 ib_hp en 0 0 0 0 biasp biasn hp_bias

* electrodes, settle held high as the sequencer does for 80 us after EN
vinp sp 0 dc 0.05
vinn sn 0 dc 0
rsp sp ep 10k
cep ep inp 1n
rep ep inp 100meg
rsn sn en_electrode 10k
cen en_electrode inn 1n
ren_electrode en_electrode inn 100meg
vsettle settle 0 {vdd}
xlna vdd 0 inp inn outp outn outp outn cm ib_lna settle biasp biasn lna
rload outp outn 50meg
.option itl1=100000

.control
save v(biasn) v(biasp) v(xlna.xrp1.g) v(xlna.xrp2.g) v(xlna.xrp3.g) v(xlna.xrp4.g) v(xlna.xrp5.g) v(xlna.xrn1.g) v(xlna.xrn2.g) v(xlna.xrn3.g) v(xlna.xrn4.g) v(xlna.xrn5.g) v(en)
save v(xlna.xp) v(xlna.lsn) v(vdd)

* final values from an operating point with EN high, then the transient from EN low
op
let supply = v(vdd)
alter ven dc = $&supply
op
let f0 = v(biasn)
let f1 = v(xlna.xrp1.g)
let f2 = v(xlna.xrp2.g)
let f3 = v(xlna.xrp3.g)
let f4 = v(xlna.xrp4.g)
let f5 = v(xlna.xrp5.g)
let f6 = v(xlna.xrn1.g)
let f7 = v(xlna.xrn2.g)
let f8 = v(xlna.xrn3.g)
let f9 = v(xlna.xrn4.g)
let f10 = v(xlna.xrn5.g)
set f0 = "$&f0"
set f1 = "$&f1"
set f2 = "$&f2"
set f3 = "$&f3"
set f4 = "$&f4"
set f5 = "$&f5"
set f6 = "$&f6"
set f7 = "$&f7"
set f8 = "$&f8"
set f9 = "$&f9"
set f10 = "$&f10"
echo "biasn_final_v = $f0"
echo "gate_final_v = $f1"
alter ven dc = 0
tran 20n 65u
let e0 = abs(v(biasn) - $f0)
let e1 = abs(v(xlna.xrp1.g) - $f1)
let e2 = abs(v(xlna.xrp2.g) - $f2)
let e3 = abs(v(xlna.xrp3.g) - $f3)
let e4 = abs(v(xlna.xrp4.g) - $f4)
let e5 = abs(v(xlna.xrp5.g) - $f5)
let e6 = abs(v(xlna.xrn1.g) - $f6)
let e7 = abs(v(xlna.xrn2.g) - $f7)
let e8 = abs(v(xlna.xrn3.g) - $f8)
let e9 = abs(v(xlna.xrn4.g) - $f9)
let e10 = abs(v(xlna.xrn5.g) - $f10)
let worst = e0
let worst = (worst > e1)*worst + (worst <= e1)*e1
let worst = (worst > e2)*worst + (worst <= e2)*e2
let worst = (worst > e3)*worst + (worst <= e3)*e3
let worst = (worst > e4)*worst + (worst <= e4)*e4
let worst = (worst > e5)*worst + (worst <= e5)*e5
let worst = (worst > e6)*worst + (worst <= e6)*e6
let worst = (worst > e7)*worst + (worst <= e7)*e7
let worst = (worst > e8)*worst + (worst <= e8)*e8
let worst = (worst > e9)*worst + (worst <= e9)*e9
let worst = (worst > e10)*worst + (worst <= e10)*e10
meas tran t_in when worst=0.01 fall=last
meas tran end_error max worst from=55u to=65u
meas tran biasn_in when e0=0.01 fall=last
let settle_us = 1e6*(t_in - 5u)
let biasn_us = 1e6*(biasn_in - 5u)
let end_mv = 1000*end_error
echo "bias_settle_us = $&settle_us"
echo "biasn_settle_us = $&biasn_us"
echo "end_error_mv = $&end_mv"
.endc
.end
