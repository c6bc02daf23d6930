lna loop gain and phase margins by a loop-breaking probe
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

* electrodes, inp 50 mV above inn
vinp sp 0 dc 0.05
vinn sn 0 dc 0
rsp sp ep 10k
cep ep inp 1n
rep ep inp 100meg
rsn sn en 10k
cen en inn 1n
ren en inn 100meg

* trim code 8
xhp vdd 0 ib_hp vdd vcml 0 0 0 vdd biasp biasn hp_bias
vsettle settle 0 0

* the lna from its cells as in spice/lna.sp, opened between the ota outputs and the rest;
* the cmfb sense pins stay on the load side, so the common-mode loop passes the probe too
xota vdd 0 xp xn oap oan outp outn vcml ib_lna lna_ota
xcaps inp inn xp xn outp outn 0 lna_caps

* pseudo-resistors, three balanced elements per side
xrp1 xp mp1 vdd 0 biasp biasn pseudo_res
xrp2 mp1 mp2 vdd 0 biasp biasn pseudo_res
xrp3 mp2 outn vdd 0 biasp biasn pseudo_res
xrn1 xn mn1 vdd 0 biasp biasn pseudo_res
xrn2 mn1 mn2 vdd 0 biasp biasn pseudo_res
xrn3 mn2 outp vdd 0 biasp biasn pseudo_res

* settle switches across cf
xsp xp outn settle 0 settle_switch
xsn xn outp settle 0 settle_switch

* output load, sets the upper edge and the cmfb margin
xclp outp 0 cap_cmim w=100u l=100u m=1
xcln outn 0 cap_cmim w=100u l=100u m=1
xcld outp outn cap_cmim w=73u l=73u m=1

* estimated wire loads
cwxp xp 0 5f
cwxn xn 0 5f
cwxop xp outn 0.3f
cwxon xn outp 0.3f
cwop outp 0 10f
cwon outn 0 10f
cwmp1 mp1 0 1f
cwmp2 mp2 0 1f
cwmn1 mn1 0 1f
cwmn2 mn2 0 1f

* probes, voltage in series and current into the load side
vpp outp oap dc 0 ac 1
vpn outn oan dc 0 ac -1
ipp 0 outp dc 0 ac 0
ipn 0 outn dc 0 ac 0

* integrator 1 as its equivalent 25 MOhm per side
rload outp outn 50meg

.nodeset v(xp)=0.38 v(xn)=0.38 v(outp)=0.38 v(outn)=0.38 v(oap)=0.38 v(oan)=0.38
.nodeset v(mp1)=0.38 v(mp2)=0.38 v(mn1)=0.38 v(mn2)=0.38
.nodeset v(xrp1.m)=0.38 v(xrp1.s)=0.8 v(xrp1.t)=0.38 v(xrp1.g)=0.27
.nodeset v(xrp2.m)=0.38 v(xrp2.s)=0.8 v(xrp2.t)=0.38 v(xrp2.g)=0.27
.nodeset v(xrp3.m)=0.38 v(xrp3.s)=0.8 v(xrp3.t)=0.38 v(xrp3.g)=0.27
.nodeset v(xrn1.m)=0.38 v(xrn1.s)=0.8 v(xrn1.t)=0.38 v(xrn1.g)=0.27
.nodeset v(xrn2.m)=0.38 v(xrn2.s)=0.8 v(xrn2.t)=0.38 v(xrn2.g)=0.27
.nodeset v(xrn3.m)=0.38 v(xrn3.s)=0.8 v(xrn3.t)=0.38 v(xrn3.g)=0.27
.nodeset v(xota.tail)=0.9 v(xota.f1)=0.2 v(xota.f2)=0.2 v(xota.t1)=0.9 v(xota.t2)=0.9
.nodeset v(xota.cms)=0.64 v(xota.cmx)=0.64 v(xota.ct1)=0.83 v(xota.ct2)=0.83
.nodeset v(biasp)=0.95 v(biasn)=0.45 v(xhp.vpr)=0.27

.control
save v(outp) v(outn) v(xp) v(xn) v(vcml) v(vdd) i(vpp) i(vpn)
op
set vdd_value = "$&v(vdd)"
let xguard = 1000*max(abs(v(xp)-v(vcml)), abs(v(xn)-v(vcml)))
echo "lna_x_guard_mv = $&xguard"
if xguard < 5
  let guard_ok = 1
end

* differential loop
ac dec 20 10 100meg
let vd = (v(outp)-v(outn))/2
let id = (i(vpp)-i(vpn))/2
alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @ipp[acmag]=1
alter @ipn[acmag]=-1
ac dec 20 10 100meg
let vd = (v(outp)-v(outn))/2
let id = (i(vpp)-i(vpn))/2
let t = -1/(1-1/(2*(ac1.id*vd-ac1.vd*id)+ac1.vd+id))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac loop_1k find tmag at=1k
meas ac f_unity when tmag=1 fall=last
meas ac ph_unity find tph when tmag=1 fall=last
let pm = 180 + ph_unity + 0*op1.guard_ok
echo "lna_loop_gain_1k = $&loop_1k"
echo "lna_unity_hz = $&f_unity"
echo "lna_pm_deg = $&pm"

* common-mode loop, cmfb included
alter @ipp[acmag]=0
alter @ipn[acmag]=0
alter @vpp[acmag]=1
alter @vpn[acmag]=1
ac dec 20 10 100meg
let vc = (v(outp)+v(outn))/2
let ic = (i(vpp)+i(vpn))/2
alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @ipp[acmag]=1
alter @ipn[acmag]=1
ac dec 20 10 100meg
let vc = (v(outp)+v(outn))/2
let ic = (i(vpp)+i(vpn))/2
let t = -1/(1-1/(2*(ac3.ic*vc-ac3.vc*ic)+ac3.vc+ic))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac f_unity_cm when tmag=1 fall=last
meas ac ph_unity_cm find tph when tmag=1 fall=last
let pm_cm = 180 + ph_unity_cm
echo "lna_cm_unity_hz = $&f_unity_cm"
echo "lna_cm_pm_deg = $&pm_cm"

* settle state, x shorted to its feedback output
alter vsettle dc=$vdd_value
op
alter @ipp[acmag]=0
alter @ipn[acmag]=0
alter @vpp[acmag]=1
alter @vpn[acmag]=-1
ac dec 20 10 100meg
let vd = (v(outp)-v(outn))/2
let id = (i(vpp)-i(vpn))/2
alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @ipp[acmag]=1
alter @ipn[acmag]=-1
ac dec 20 10 100meg
let vd = (v(outp)-v(outn))/2
let id = (i(vpp)-i(vpn))/2
let t = -1/(1-1/(2*(ac5.id*vd-ac5.vd*id)+ac5.vd+id))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac f_unity_settle when tmag=1 fall=last
meas ac ph_unity_settle find tph when tmag=1 fall=last
let pm_settle = 180 + ph_unity_settle
echo "settle_unity_hz = $&f_unity_settle"
echo "settle_pm_deg = $&pm_settle"
.endc
.end
