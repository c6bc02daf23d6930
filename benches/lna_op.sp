lna operating point and x guard at code 8
.include $ROOT/spice/lna.sp
.include $ROOT/benches/lna_harness.sp
.include $ROOT/benches/lna.ns

* electrodes, inp 50 mV above inn
vinp sp 0 dc 0.05
vinn sn 0 dc 0

* integrator 1 as its equivalent 25 MOhm per side
xlna vdd 0 inp inn outp outn outp outn cm ib_lna settle biasp biasn lna
rload outp outn 50meg

* newton hands over to gmin stepping after 500 iterations, so that a stalled operating point costs seconds
.option itl1=500

* the guard is printed even after a fallback to a transient operating point, because that is what it catches
.control
save v(xlna.xp) v(xlna.xn) v(xlna.lsp) v(xlna.lsn)
op
let xguard = 1000*max(abs(v(xlna.xp)-v(xlna.lsn)), abs(v(xlna.xn)-v(xlna.lsp)))
echo "xp_v = $&v(xlna.xp)"
echo "xn_v = $&v(xlna.xn)"
echo "x_guard_mv = $&xguard"
.endc
.end
