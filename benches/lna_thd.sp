lna distortion with a 2 mV-peak 1 kHz electrode tone
.include $ROOT/spice/lna.sp
.option itl1=100000

* supply, vcml and bias currents
vdd vdd 0 {vdd}
vvcml vcml_src 0 0.38
rvcml vcml_src vcml 1k
xmref iref iref vdd vdd sg13_lv_pmos w=8u l=4u ng=1
iref iref 0 1u
xmlna ib_lna iref vdd vdd sg13_lv_pmos w=8u l=4u ng=1
xmhpref irefhp irefhp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
irefhp irefhp 0 0.1u
xmhp ib_hp irefhp vdd vdd sg13_lv_pmos w=1u l=10u ng=1

* electrodes, 2 mV peak differential
vinp sp 0 dc 0.05 sin(0.05 1m 1k)
vinn sn 0 dc 0 sin(0 -1m 1k)
rsp sp ep 10k
cep ep inp 1n
rep ep inp 100meg
rsn sn en 10k
cen en inn 1n
ren en inn 100meg

* trim code 8, integrator 1 as its equivalent 25 MOhm per side
xhp vdd 0 ib_hp vdd vcml 0 0 0 vdd biasp biasn hp_bias
xlna vdd 0 inp inn outp outn vcml ib_lna 0 biasp biasn lna
rload outp outn 50meg

.nodeset v(xlna.xp)=0.38 v(xlna.xn)=0.38 v(outp)=0.38 v(outn)=0.38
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
save v(outp) v(outn) v(xlna.xp) v(xlna.xn) v(vcml)
op
let xguard = 1000*max(abs(v(xlna.xp)-v(vcml)), abs(v(xlna.xn)-v(vcml)))
echo "x_guard_mv = $&xguard"

* settle through the high-pass, then 8 periods for the spectrum
tran 2u 12m 4m 2u
linearize v(outp) v(outn)
let vout = v(outp)-v(outn)
* no spectrum file when x is off, so the post script fails
if op1.xguard < 5
  wrdata lna_thd.txt vout
end
.endc
.end
