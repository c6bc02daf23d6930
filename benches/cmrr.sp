lna common-mode rejection at 1 kHz
.include $ROOT/spice/lna.sp
.include $ROOT/benches/lna_harness.sp
.include $ROOT/benches/lna.ns

* electrodes, inp 50 mV above inn
vinp sp 0 dc 0.05 ac 0.5
vinn sn 0 dc 0 ac -0.5

* trim code 8, integrator 1 as its equivalent 25 MOhm per side
xlna vdd 0 inp inn outp outn outp outn cm ib_lna settle biasp biasn lna
rload outp outn 50meg

.control
save v(outp) v(outn) v(xlna.xp) v(xlna.xn) v(xlna.lsp) v(xlna.lsn)
op
let xguard = 1000*max(abs(v(xlna.xp)-v(xlna.lsn)), abs(v(xlna.xn)-v(xlna.lsp)))
echo "x_guard_mv = $&xguard"
if xguard < 5
  let guard_ok = 1
end

ac lin 1 1k 1k
let dm = abs(v(outp)-v(outn))
alter @vinn[acmag]=0.5
ac lin 1 1k 1k
let cm = abs(v(outp)-v(outn))
let cmrr = 20*log10(ac1.dm/(2*cm)) + 0*op1.guard_ok
let dm_db = 20*log10(ac1.dm)
echo "dm_gain_db = $&dm_db"
echo "cmrr_db = $&cmrr"
.endc
.end
