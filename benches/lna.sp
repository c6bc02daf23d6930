lna gain and upper edge with integrator 1's switched input
.include $ROOT/spice/lna.sp
.option itl1=100000
.param amp=0.2m freq=5k

* supply, vcml and bias currents
vdd vdd 0 {vdd}
vvcml vcml_src 0 0.38
rvcml vcml_src vcml 1k
vvcm vcm 0 0.6
xmref iref iref vdd vdd sg13_lv_pmos w=8u l=4u ng=1
iref iref 0 1u
xmlna ib_lna iref vdd vdd sg13_lv_pmos w=8u l=4u ng=1
xmhpref irefhp irefhp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
irefhp irefhp 0 0.1u
xmhp ib_hp irefhp vdd vdd sg13_lv_pmos w=1u l=10u ng=1

* electrodes, inp 50 mV above inn
vinp sp 0 dc 0.05 ac 0.5 sin(0.05 {amp/2} {freq})
vinn sn 0 dc 0 ac -0.5 sin(0 {-amp/2} {freq})
rsp sp ep 10k
cep ep inp 1n
rep ep inp 100meg
rsn sn en 10k
cen en inn 1n
ren en inn 100meg

* trim code 8
xhp vdd 0 ib_hp vdd vcml 0 0 0 vdd biasp biasn hp_bias

* lna driving integrator 1's input switches
xlna vdd 0 inp inn outp outn vcml ib_lna 0 biasp biasn lna
xs1p outp ap p1 p1b vdd 0 tgate
xs2p ap acm p2 p2b vdd 0 tgate
xcsp ap vcm cap_cmim w=2.85u l=2.85u m=1
xs1n outn an p1 p1b vdd 0 tgate
xs2n an acm p2 p2b vdd 0 tgate
xcsn an vcm cap_cmim w=2.85u l=2.85u m=1

* equivalent 25 MOhm per side, removed for the transient
rload outp outn 50meg

* loop gain injection and forward current of one element
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0
vifa ifa vcml 0.15
xif ifa vcml vdd 0 biasp biasn pseudo_res

* clocks, 3.2 MHz non-overlapping
vp1 p1s 0 pulse(0 {vdd} 2n 1n 1n 150n 312.5n)
vp1b p1bs 0 pulse({vdd} 0 2n 1n 1n 150n 312.5n)
vp2 p2s 0 pulse(0 {vdd} 158.25n 1n 1n 150n 312.5n)
vp2b p2bs 0 pulse({vdd} 0 158.25n 1n 1n 150n 312.5n)
rp1 p1s p1 100
rp1b p1bs p1b 100
rp2 p2s p2 100
rp2b p2bs p2b 100

.nodeset v(xlna.xp)=0.38 v(xlna.xn)=0.38
.nodeset v(outp)=0.38 v(outn)=0.38 v(ap)=0.38 v(an)=0.38 v(acm)=0.38
.nodeset v(xlna.mp1)=0.38 v(xlna.mp2)=0.38 v(xlna.mn1)=0.38 v(xlna.mn2)=0.38
.nodeset v(xlna.xrp1.m)=0.38 v(xlna.xrp1.s)=0.8 v(xlna.xrp1.t)=0.38 v(xlna.xrp1.g)=0.27
.nodeset v(xlna.xrp2.m)=0.38 v(xlna.xrp2.s)=0.8 v(xlna.xrp2.t)=0.38 v(xlna.xrp2.g)=0.27
.nodeset v(xlna.xrp3.m)=0.38 v(xlna.xrp3.s)=0.8 v(xlna.xrp3.t)=0.38 v(xlna.xrp3.g)=0.27
.nodeset v(xlna.xrn1.m)=0.38 v(xlna.xrn1.s)=0.8 v(xlna.xrn1.t)=0.38 v(xlna.xrn1.g)=0.27
.nodeset v(xlna.xrn2.m)=0.38 v(xlna.xrn2.s)=0.8 v(xlna.xrn2.t)=0.38 v(xlna.xrn2.g)=0.27
.nodeset v(xlna.xrn3.m)=0.38 v(xlna.xrn3.s)=0.8 v(xlna.xrn3.t)=0.38 v(xlna.xrn3.g)=0.27
.nodeset v(xlna.xota.tail)=0.9 v(xlna.xota.f1)=0.2 v(xlna.xota.f2)=0.2 v(xlna.xota.t1)=0.9 v(xlna.xota.t2)=0.9
.nodeset v(xlna.xota.cms)=0.64 v(xlna.xota.cmx)=0.64 v(xlna.xota.ct1)=0.83 v(xlna.xota.ct2)=0.83
.nodeset v(biasp)=0.95 v(biasn)=0.45 v(xhp.vpr)=0.27

.control
save v(outp) v(outn) v(sp) v(sn) v(xlna.xp) v(xlna.xn) v(vcml) i(vifa)
save @n.xlna.xota.xm9.nsg13_hv_pmos[ige] @n.xlna.xsp.xm1.nsg13_lv_nmos[igd] @n.xlna.xsp.xm1.nsg13_lv_nmos[ijd]
save @n.xlna.xrp1.xm1.nsg13_lv_pmos[igd] @n.xlna.xrp1.xm1.nsg13_lv_pmos[ijd]
save @n.xlna.xrp1.xm3.nsg13_hv_pmos[ige] @n.xlna.xrp1.xm1.nsg13_lv_pmos[igs] @n.xlna.xrp1.xm2.nsg13_lv_pmos[igs]
op
let i_f = abs(i(vifa))
let leak_x = abs(@n.xlna.xota.xm9.nsg13_hv_pmos[ige]) + abs(@n.xlna.xsp.xm1.nsg13_lv_nmos[igd]) + abs(@n.xlna.xsp.xm1.nsg13_lv_nmos[ijd]) + abs(@n.xlna.xrp1.xm1.nsg13_lv_pmos[igd]) + abs(@n.xlna.xrp1.xm1.nsg13_lv_pmos[ijd])
let leak_mid = abs(@n.xlna.xrp1.xm3.nsg13_hv_pmos[ige]) + abs(@n.xlna.xrp1.xm1.nsg13_lv_pmos[igs]) + abs(@n.xlna.xrp1.xm2.nsg13_lv_pmos[igs])
let ig_over_if = leak_x/i_f
let mid_over_if = leak_mid/i_f
let i_f_pa = 1e12*i_f
echo "if_pa = $&i_f_pa"
echo "ig_over_if = $&ig_over_if"
echo "mid_leak_over_if = $&mid_over_if"
let xguard = 1000*max(abs(v(xlna.xp)-v(vcml)), abs(v(xlna.xn)-v(vcml)))
echo "x_guard_mv = $&xguard"
if xguard < 5
  let guard_ok = 1
else
  echo "error: X is more than 5 mV from VCML at the operating point"
  quit
end

ac dec 20 10 100k
let g = db(v(outp)-v(outn))
meas ac peak_db max g
let gl = g - peak_db + 3
meas ac edge_hz when gl=0 fall=last
meas ac gac5k find g at=5k
set gain_ac = "$&peak_db"
set f_high = "$&edge_hz"
set gain_5k = "$&gac5k"
let aota = abs((v(outp)-v(outn))/(v(xlna.xp)-v(xlna.xn)))
meas ac a1k find aota at=1k
meas ac a10 find aota at=10

alter @vinp[acmag]=0
alter @vinn[acmag]=0
alter @iinjp[acmag]=1u
alter @iinjn[acmag]=-1u
ac dec 20 10 100k
let beta = abs((v(xlna.xp)-v(xlna.xn))/(v(outp)-v(outn)))
meas ac b1k find beta at=1k
meas ac b5k find beta at=5k
let loop_gain = ac1.a1k*b1k
let loop_gain_dc = ac1.a10*b5k
echo "loop_gain = $&loop_gain"
echo "loop_gain_dc = $&loop_gain_dc"

alter rload 1e15
tran 100n 0.35m
let vda = v(outp)-v(outn)
let vin = v(sp)-v(sn)
let ws = sin(2*pi*5k*time)
let wc = cos(2*pi*5k*time)
let vas = vda*ws
let vac = vda*wc
let vis = vin*ws
let vic = vin*wc
meas tran sa integ vas from=0.15m to=0.35m
meas tran ca integ vac from=0.15m to=0.35m
meas tran si integ vis from=0.15m to=0.35m
meas tran ci integ vic from=0.15m to=0.35m
let gtran = 10*log10((sa^2+ca^2)/(si^2+ci^2))
let load_error = gtran - $gain_5k
echo "tran_gain_db = $&gtran"
echo "load_error_db = $&load_error"
if abs(load_error) < 0.1
  let load_ok = 1
end

let gain = $gain_ac + 0*op1.guard_ok*load_ok
echo "gain_db = $&gain"
echo "f_high_hz = $f_high"
.endc
.end
