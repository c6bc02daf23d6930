bias_gen currents and start-up

* supply ramp over 10 us from a discharged state
vdd vdd 0 pwl(0 0 10u {vdd})
ven en_source 0 pwl(0 0 10u {vdd} 40u {vdd} 40.01u 0 50u 0 50.01u {vdd})
ren en_source en 1k

* 1 uA sink of the shared bias block
vsink sink_supply 0 1.2
iref sink_supply sink_gate 1u
xsinkd sink_gate sink_gate 0 0 sg13_lv_nmos w=1u l=10u
xsink sink_source sink_gate 0 0 sg13_lv_nmos w=1u l=10u
vcascode sink_cascode 0 0.8
xcascode sink_drain sink_cascode sink_source 0 sg13_lv_nmos w=1u l=1u
vibias ibias sink_drain 0

xdut vdd 0 ibias en ib_lna ib_hp ib_int1 ib_int2 bias_gen

* receiving diodes
vlna ib_lna lna_load 0
xlna lna_load lna_load 0 0 sg13_lv_nmos w=2u l=2u
vhp ib_hp hp_load 0
xhp hp_load hp_load 0 0 sg13_lv_nmos w=1u l=4u
vint1 ib_int1 int1_load 0
xint1 int1_load int1_load 0 0 sg13_lv_nmos w=2u l=2u
vint2 ib_int2 int2_load 0
xint2 int2_load int2_load 0 0 sg13_lv_nmos w=2u l=2u

.control
save i(vibias) i(vdd) i(vlna) i(vhp) i(vint1) i(vint2) v(ibias)
tran 20n 70u

meas tran lna avg i(vlna) from=30u to=35u
meas tran hp avg i(vhp) from=30u to=35u
meas tran int1 avg i(vint1) from=30u to=35u
meas tran int2 avg i(vint2) from=30u to=35u
meas tran reference avg i(vibias) from=30u to=35u
meas tran idd avg i(vdd) from=30u to=35u
meas tran off_lna max i(vlna) from=45u to=50u
meas tran again avg i(vlna) from=65u to=70u
let settled = 0.9 * lna
meas tran start when i(vlna)=$&settled rise=1

let ibias_ua = reference * 1e6
let ib_lna_ua = lna * 1e6
let ib_hp_ua = hp * 1e6
let ib_int1_ua = int1 * 1e6
let ib_int2_ua = int2 * 1e6
let idd_ua = -idd * 1e6
let own_ua = idd_ua - ib_lna_ua - ib_hp_ua - ib_int1_ua - ib_int2_ua
let off_na = off_lna * 1e9
let again_ua = again * 1e6
let start_us = start * 1e6
echo ibias_ua = $&ibias_ua
echo ib_lna_ua = $&ib_lna_ua
echo ib_hp_ua = $&ib_hp_ua
echo ib_int1_ua = $&ib_int1_ua
echo ib_int2_ua = $&ib_int2_ua
echo idd_ua = $&idd_ua
echo own_ua = $&own_ua
echo disabled_ib_lna_na = $&off_na
echo reenabled_ib_lna_ua = $&again_ua
echo startup_us = $&start_us
quit
.endc
.end
