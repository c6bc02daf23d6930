lna loop gain and phase margins by a loop-breaking probe
.include $ROOT/spice/lna.sp
.include $ROOT/benches/lna_harness.sp
.include $ROOT/benches/lna.ns

* electrodes, inp 50 mV above inn
vinp sp 0 dc 0.05
vinn sn 0 dc 0

* the lna opened between its ota outputs and the rest; the cmfb senses the load side, so the common-mode loop passes the probe too
xlna vdd 0 inp inn oap oan outp outn cm ib_lna settle biasp biasn lna

* probes, voltage in series and current into the load side
* the series voltage is a current source across 1 ohm, because zero-volt sources there stall the operating point
rpp outp oap 1
rpn outn oan 1
ivp oap outp dc 0 ac 1
ivn oan outn dc 0 ac -1
ipp 0 outp dc 0 ac 0
ipn 0 outn dc 0 ac 0

* integrator 1 as its equivalent 25 MOhm per side
rload outp outn 50meg

.control
save v(outp) v(outn) v(oap) v(oan) v(xlna.xp) v(xlna.xn) v(xlna.lsp) v(xlna.lsn) v(vdd)
op
set vdd_value = "$&v(vdd)"
let xguard = 1000*max(abs(v(xlna.xp)-v(xlna.lsn)), abs(v(xlna.xn)-v(xlna.lsp)))
echo "lna_x_guard_mv = $&xguard"
if xguard < 5
  let guard_ok = 1
end

* probe currents from the load side into the ota side, less the injected source
* differential loop
ac dec 20 10 100meg
let vd = (v(outp)-v(outn))/2
let id = ((v(outp)-v(oap)-1)-(v(outn)-v(oan)+1))/2
alter @ivp[acmag]=0
alter @ivn[acmag]=0
alter @ipp[acmag]=1
alter @ipn[acmag]=-1
ac dec 20 10 100meg
let vd = (v(outp)-v(outn))/2
let id = ((v(outp)-v(oap))-(v(outn)-v(oan)))/2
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
alter @ivp[acmag]=1
alter @ivn[acmag]=1
ac dec 20 10 100meg
let vc = (v(outp)+v(outn))/2
let ic = ((v(outp)-v(oap)-1)+(v(outn)-v(oan)-1))/2
alter @ivp[acmag]=0
alter @ivn[acmag]=0
alter @ipp[acmag]=1
alter @ipn[acmag]=1
ac dec 20 10 100meg
let vc = (v(outp)+v(outn))/2
let ic = ((v(outp)-v(oap))+(v(outn)-v(oan)))/2
let t = -1/(1-1/(2*(ac3.ic*vc-ac3.vc*ic)+ac3.vc+ic))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac f_unity_cm when tmag=1 fall=last
meas ac ph_unity_cm find tph when tmag=1 fall=last
let pm_cm = 180 + ph_unity_cm
echo "lna_cm_unity_hz = $&f_unity_cm"
echo "lna_cm_pm_deg = $&pm_cm"

* settle state, each x tied to the opposite follower
alter vsettle dc=$vdd_value
op
alter @ipp[acmag]=0
alter @ipn[acmag]=0
alter @ivp[acmag]=1
alter @ivn[acmag]=-1
ac dec 20 10 100meg
let vd = (v(outp)-v(outn))/2
let id = ((v(outp)-v(oap)-1)-(v(outn)-v(oan)+1))/2
alter @ivp[acmag]=0
alter @ivn[acmag]=0
alter @ipp[acmag]=1
alter @ipn[acmag]=-1
ac dec 20 10 100meg
let vd = (v(outp)-v(outn))/2
let id = ((v(outp)-v(oap))-(v(outn)-v(oan)))/2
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
